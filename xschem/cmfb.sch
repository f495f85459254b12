v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch: switched-capacitor common-mode feedback} -400 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VBREF}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=PH1}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=PH2}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=RST}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=VBN_CM}
T {PH1 connects the refresh capacitors to the outputs, PH2 recharges them} -400 -120 0 0 0.25 0.25 {}
T {to VCM - VBREF. Run PH1 in the idle phase of the OTA.} -400 -95 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PH1B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PH1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {minimum inverter} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=PH1B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=PH1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {twice the nfet for equal edges} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=PH2B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=PH2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {minimum inverter} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=PH2B}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=PH2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {twice the nfet for equal edges} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MIRN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=RSTB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {minimum inverter} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MIRP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 lab=RSTB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=RST}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
T {twice the nfet for equal edges} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MCPN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=RPA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=PH2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {LVT, mid-rail node} -20 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MCPP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l29 lab=RPA}
C {devices/lab_pin.sym} 180 300 0 0 {name=l30 lab=PH2B}
C {devices/lab_pin.sym} 220 270 0 1 {name=l31 lab=VCM}
C {devices/lab_pin.sym} 220 300 0 1 {name=l32 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 180 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MBPN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l33 lab=RPB}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=PH2}
C {devices/lab_pin.sym} 420 330 0 1 {name=l35 lab=VBREF}
C {devices/lab_pin.sym} 420 300 0 1 {name=l36 lab=VSS}
T {minimum, small injection} 380 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MBPP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l37 lab=RPB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l38 lab=PH2B}
C {devices/lab_pin.sym} 620 270 0 1 {name=l39 lab=VBREF}
C {devices/lab_pin.sym} 620 300 0 1 {name=l40 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 580 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MOPN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=RPA}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=PH1}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {minimum, loads the output least} 780 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MOPP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l45 lab=RPA}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=PH1B}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l47 lab=OUTP}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l48 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 980 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MGPN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=RPB}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=PH1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l51 lab=VBN_CM}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l52 lab=VSS}
T {minimum, small injection} 1180 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MGPP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l53 lab=RPB}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l54 lab=PH1B}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l55 lab=VBN_CM}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l56 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 1380 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MCNN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l57 lab=RNA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l58 lab=PH2}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l59 lab=VCM}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l60 lab=VSS}
T {LVT, mid-rail node} 1580 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MCNP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l61 lab=RNA}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l62 lab=PH2B}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l63 lab=VCM}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l64 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 1780 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MBNN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=RNB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=PH2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=VBREF}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
T {minimum, small injection} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MBNP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l69 lab=RNB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l70 lab=PH2B}
C {devices/lab_pin.sym} 220 570 0 1 {name=l71 lab=VBREF}
C {devices/lab_pin.sym} 220 600 0 1 {name=l72 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MONN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l73 lab=RNA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l74 lab=PH1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l76 lab=VSS}
T {minimum, loads the output least} 380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MONP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l77 lab=RNA}
C {devices/lab_pin.sym} 580 600 0 0 {name=l78 lab=PH1B}
C {devices/lab_pin.sym} 620 570 0 1 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 620 600 0 1 {name=l80 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 580 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MGNN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l81 lab=RNB}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=PH1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l83 lab=VBN_CM}
C {devices/lab_pin.sym} 820 600 0 1 {name=l84 lab=VSS}
T {minimum, small injection} 780 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MGNP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l85 lab=RNB}
C {devices/lab_pin.sym} 980 600 0 0 {name=l86 lab=PH1B}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l87 lab=VBN_CM}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l88 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 980 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MRN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l89 lab=VBN_CM}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 lab=RST}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l91 lab=VBREF}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l92 lab=VSS}
T {preset from the replica in reset} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MRP W=0.42 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l93 lab=VBN_CM}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l94 lab=RSTB}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l95 lab=VBREF}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l96 lab=VDD}
T {LVT, conducts at mid-rail at ss cold} 1380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CSP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l98 lab=VBN_CM}
T {50 fF sense, ten times the sink gates} -20 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CSN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l100 lab=VBN_CM}
T {50 fF sense, ten times the sink gates} 180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CRP model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=l101 lab=RPA}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l102 lab=RPB}
T {25 fF refresh, a third per cycle} 380 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CRN model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l103 lab=RNA}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l104 lab=RNB}
T {25 fF refresh, a third per cycle} 580 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CWB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l105 lab=VBN_CM}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l106 lab=VSS}
T {estimated wire load, 9 fF} 780 1045 0 0 0.2 0.2 {}
