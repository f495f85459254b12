v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_lvt.sch: mid-rail transmission gate, LVT devices} -400 -320 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=ENB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN W=4.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {2 kohm at 0.9 V and ss cold, where the kit devices are off} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MP W=12.0 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {LVT minimum length} 600 50 0 0 0.2 0.2 {}
