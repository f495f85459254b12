v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -460 260 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -40 0 0 {name=RFLT W=0.35 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {keeps the ramp off VB} -560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -50 2 0 {name=CFLT model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {with RFLT, about 2 ns} -330 110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -460 -100 0 0 {name=p3 lab=VB}
N -460 -100 -400 -100 {lab=VB}
N -400 -100 -400 -70 {lab=VB}
N -400 -10 -400 20 {lab=vbp_filter}
N -400 20 -300 20 {lab=vbp_filter}
N -300 -20 -300 20 {lab=vbp_filter}
N -300 20 -250 20 {lab=vbp_filter}
N -250 20 -250 -170 {lab=vbp_filter}
N -250 -170 160 -170 {lab=vbp_filter}
N 160 -170 160 -120 {lab=vbp_filter}
N -300 -80 -300 -200 {lab=VDD}
N -420 -40 -440 -40 {lab=VSS}
N -440 -40 -440 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -120 0 0 {name=MPIN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=MNIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min inverter} -230 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 20 0 0 {name=p4 lab=START}
N -160 20 -120 20 {lab=START}
N -120 -120 -120 20 {lab=START}
N -120 20 -120 160 {lab=START}
N -80 -90 -80 20 {lab=start_b}
N -80 20 -80 130 {lab=start_b}
N -80 -150 -80 -200 {lab=VDD}
N -80 -120 -60 -120 {lab=VDD}
N -60 -120 -60 -200 {lab=VDD}
N -80 190 -80 260 {lab=VSS}
N -80 160 -60 160 {lab=VSS}
N -60 160 -60 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPST L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ramp source on the preamp tail bias, always on} 240 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNDIS L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the ramp at VSS until START} 240 205 0 0 0.2 0.2 {}
N -80 20 180 20 {lab=start_b}
N 180 20 180 160 {lab=start_b}
N 160 -120 160 -60 {lab=vbp_filter}
N 160 -60 180 -60 {lab=vbp_filter}
N 220 -90 220 -200 {lab=VDD}
N 220 -60 240 -60 {lab=VDD}
N 240 -60 240 -200 {lab=VDD}
N 220 -30 220 80 {lab=ramp}
N 220 80 220 130 {lab=ramp}
N 220 190 220 260 {lab=VSS}
N 220 160 240 160 {lab=VSS}
N 240 160 240 260 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 110 0 0 {name=CRMP model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
T {ramp cap, sets the hold-off,} 360 150 0 0 0.2 0.2 {}
T {large against its wiring} 360 170 0 0 0.2 0.2 {}
N 220 80 340 80 {lab=ramp}
N 340 140 340 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -120 0 0 {name=MPSQ L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=MNSQ L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {squares the ramp,} 600 60 0 0 0.2 0.2 {}
T {drives one gate input} 600 80 0 0 0.2 0.2 {}
N 540 -120 540 80 {lab=ramp}
N 540 80 540 160 {lab=ramp}
N 580 -90 580 20 {lab=HOLD}
N 580 20 580 130 {lab=HOLD}
N 580 -150 580 -200 {lab=VDD}
N 580 -120 600 -120 {lab=VDD}
N 600 -120 600 -200 {lab=VDD}
N 580 190 580 260 {lab=VSS}
N 580 160 600 160 {lab=VSS}
N 600 160 600 260 {lab=VSS}
N 340 80 540 80 {lab=ramp}
N 580 20 680 20 {lab=HOLD}
C {devices/opin.sym} 680 20 0 0 {name=p5 lab=HOLD}
N -460 -200 -300 -200 {lab=VDD}
N -300 -200 -80 -200 {lab=VDD}
N -80 -200 -60 -200 {lab=VDD}
N -60 -200 220 -200 {lab=VDD}
N 220 -200 240 -200 {lab=VDD}
N 240 -200 580 -200 {lab=VDD}
N 580 -200 600 -200 {lab=VDD}
N -460 260 -440 260 {lab=VSS}
N -440 260 -80 260 {lab=VSS}
N -80 260 -60 260 {lab=VSS}
N -60 260 220 260 {lab=VSS}
N 220 260 240 260 {lab=VSS}
N 240 260 340 260 {lab=VSS}
N 340 260 580 260 {lab=VSS}
N 580 260 600 260 {lab=VSS}
T {settle_timer.sch: latch hold-off from the preamp release} -460 -300 0 0 0.4 0.4 {}
