v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch
Bias currents and driver common-mode reference
------------------------------------------------------------} -400 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 240 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 280 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 40 320 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 40 360 0 0 {name=p5 lab=VB_PRE}
C {devices/opin.sym} 40 400 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} 40 440 0 0 {name=p7 lab=VREF_CM}
T {reference diode and sink replica} 340 80 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 230 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 200 2 0 {name=l5 sig_type=std_logic lab=VSS}
T {10 uA reference} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CREF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 2 0 {name=l13 sig_type=std_logic lab=VREF_CM}
C {devices/lab_pin.sym} 1000 230 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {about 0.3 pF, absorbs CMFB preset kicks} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPR L=0.5 W=2.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 2 0 {name=l70 sig_type=std_logic lab=VREF_CM}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l73 sig_type=std_logic lab=VDD}
T {replica of one level-0 source finger} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNR L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l76 sig_type=std_logic lab=VREF_CM}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l78 sig_type=std_logic lab=VREF_CM}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l79 sig_type=std_logic lab=VSS}
T {replica sink diode, level-0 sink over 7} 1540 245 0 0 0.2 0.2 {}
T {driver source bias} 340 340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 2 0 {name=l18 sig_type=std_logic lab=vbp_leg}
C {devices/lab_pin.sym} 420 490 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 460 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 460 2 0 {name=l21 sig_type=std_logic lab=VSS}
T {5 uA, half of the reference} 340 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=MNEN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 2 0 {name=l24 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 490 2 0 {name=l25 sig_type=std_logic lab=vbp_leg}
C {devices/lab_pin.sym} 680 460 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 460 2 0 {name=l27 sig_type=std_logic lab=VSS}
T {enable switch, small drop} 640 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 460 0 0 {name=MPD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 2 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 430 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 460 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 460 2 0 {name=l33 sig_type=std_logic lab=VDD}
T {diode, same finger as the driver sources} 940 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 460 0 0 {name=MPOFF1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 2 0 {name=l36 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1320 430 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 460 0 0 {name=l38 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1320 460 2 0 {name=l39 sig_type=std_logic lab=VDD}
T {min pull-up, sources off in power-down} 1240 505 0 0 0.2 0.2 {}
T {preamp tail bias} 340 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MN2 L=1 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 2 0 {name=l43 sig_type=std_logic lab=pre_leg}
C {devices/lab_pin.sym} 420 750 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 720 0 0 {name=l45 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 720 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {8.5 uA, sets 25 uA in a W=4 L=0.5 tail} 340 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=MNEN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 690 2 0 {name=l49 sig_type=std_logic lab=VB_PRE}
C {devices/lab_pin.sym} 720 750 2 0 {name=l50 sig_type=std_logic lab=pre_leg}
C {devices/lab_pin.sym} 680 720 0 0 {name=l51 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 720 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {enable switch, small drop} 640 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MPD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 2 0 {name=l55 sig_type=std_logic lab=VB_PRE}
C {devices/lab_pin.sym} 1020 690 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 720 0 0 {name=l57 sig_type=std_logic lab=VB_PRE}
C {devices/lab_pin.sym} 1020 720 2 0 {name=l58 sig_type=std_logic lab=VDD}
T {diode, quarter width of the tail} 940 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=MPOFF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 2 0 {name=l61 sig_type=std_logic lab=VB_PRE}
C {devices/lab_pin.sym} 1320 690 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l63 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1320 720 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {min pull-up, tails off in power-down} 1240 765 0 0 0.2 0.2 {}
