v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch: preamp and StrongARM comparator} -400 -320 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=EN_PRA}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=EN_LTC}
C {devices/ipin.sym} -400 20 0 0 {name=p7 lab=VB}
C {devices/opin.sym} -400 40 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -400 60 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MENPN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=ENPB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=EN_PRA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {minimum, drives one switch gate} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MENPP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 1 {name=l5 lab=ENPB}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=EN_PRA}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {twice the NMOS for equal edges} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MTAIL W=6 L=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l9 lab=CS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=VB}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=VDD}
T {three times the VB_PRE diode, long L} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MEQN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 lab=PRP}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 lab=ENPB}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 lab=PRN}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 lab=VSS}
T {equalizer, clears the last decision} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=MEQP W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l17 lab=PRP}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 lab=EN_PRA}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l19 lab=PRN}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 lab=VDD}
T {equalizer, clears the last decision} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=MINP1 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l21 lab=PRN}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l23 lab=CS}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 lab=VDD}
T {two per side give 16 um2} 2280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 220 0 0 {name=MINP2 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l25 lab=PRN}
C {devices/lab_pin.sym} 180 220 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 220 190 0 1 {name=l27 lab=CS}
C {devices/lab_pin.sym} 220 220 0 1 {name=l28 lab=VDD}
T {two per side give 16 um2} 180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 220 0 0 {name=MINN1 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 250 0 1 {name=l29 lab=PRP}
C {devices/lab_pin.sym} 600 220 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 640 190 0 1 {name=l31 lab=CS}
C {devices/lab_pin.sym} 640 220 0 1 {name=l32 lab=VDD}
T {two per side give 16 um2} 600 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=MINN2 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l33 lab=PRP}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l35 lab=CS}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l36 lab=VDD}
T {two per side give 16 um2} 1020 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=MLDN W=2 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l37 lab=PRN}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l38 lab=PRN}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l40 lab=VSS}
T {diode load, 4 um2 for matching, CM 0.84 V} 1440 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 220 0 0 {name=MLDP W=2 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l41 lab=PRP}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l42 lab=PRP}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l44 lab=VSS}
T {diode load, 4 um2 for matching, CM 0.84 V} 1860 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=MXN W=1 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l45 lab=PRN}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l46 lab=PRP}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l48 lab=VSS}
T {half the diode, raises the gain} 2280 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MXP W=1 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l49 lab=PRP}
C {devices/lab_pin.sym} 180 440 0 0 {name=l50 lab=PRN}
C {devices/lab_pin.sym} 220 470 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 440 0 1 {name=l52 lab=VSS}
T {half the diode, raises the gain} 180 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MLT W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 1 {name=l53 lab=LTAIL}
C {devices/lab_pin.sym} 600 440 0 0 {name=l54 lab=EN_LTC}
C {devices/lab_pin.sym} 640 470 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 640 440 0 1 {name=l56 lab=VSS}
T {latch tail, sets regeneration speed} 600 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 440 0 0 {name=MLIP W=6 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l57 lab=XP}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 lab=PRP}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l59 lab=LTAIL}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l60 lab=VSS}
T {LVT input, 1.8 um2 keeps latch offset low} 1020 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 440 0 0 {name=MLIN W=6 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 410 0 1 {name=l61 lab=XN}
C {devices/lab_pin.sym} 1440 440 0 0 {name=l62 lab=PRN}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l63 lab=LTAIL}
C {devices/lab_pin.sym} 1480 440 0 1 {name=l64 lab=VSS}
T {LVT input, 1.8 um2 keeps latch offset low} 1440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 440 0 0 {name=MLCNP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 410 0 1 {name=l65 lab=LP}
C {devices/lab_pin.sym} 1860 440 0 0 {name=l66 lab=LN}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l67 lab=XP}
C {devices/lab_pin.sym} 1900 440 0 1 {name=l68 lab=VSS}
T {cross pair, regeneration} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 440 0 0 {name=MLCNN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 410 0 1 {name=l69 lab=LN}
C {devices/lab_pin.sym} 2280 440 0 0 {name=l70 lab=LP}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l71 lab=XN}
C {devices/lab_pin.sym} 2320 440 0 1 {name=l72 lab=VSS}
T {cross pair, regeneration} 2280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=MLCPP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l73 lab=LP}
C {devices/lab_pin.sym} 180 660 0 0 {name=l74 lab=LN}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 220 660 0 1 {name=l76 lab=VDD}
T {cross pair, regeneration} 180 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 660 0 0 {name=MLCPN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 1 {name=l77 lab=LN}
C {devices/lab_pin.sym} 600 660 0 0 {name=l78 lab=LP}
C {devices/lab_pin.sym} 640 630 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 640 660 0 1 {name=l80 lab=VDD}
T {cross pair, regeneration} 600 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MRLP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l81 lab=LP}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l82 lab=EN_LTC}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l84 lab=VDD}
T {precharge, sets the reset time} 1020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 660 0 0 {name=MRLN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l85 lab=LN}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l86 lab=EN_LTC}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l88 lab=VDD}
T {precharge, sets the reset time} 1440 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 660 0 0 {name=MRXP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 690 0 1 {name=l89 lab=XP}
C {devices/lab_pin.sym} 1860 660 0 0 {name=l90 lab=EN_LTC}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1900 660 0 1 {name=l92 lab=VDD}
T {precharge, clears the tail nodes} 1860 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 660 0 0 {name=MRXN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 690 0 1 {name=l93 lab=XN}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l94 lab=EN_LTC}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2320 660 0 1 {name=l96 lab=VDD}
T {precharge, clears the tail nodes} 2280 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MBNP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 180 880 0 0 {name=l98 lab=LP}
C {devices/lab_pin.sym} 220 910 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 220 880 0 1 {name=l100 lab=VSS}
T {drives 15 fF of logic} 180 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 880 0 0 {name=MBPP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 910 0 1 {name=l101 lab=OUTP}
C {devices/lab_pin.sym} 600 880 0 0 {name=l102 lab=LP}
C {devices/lab_pin.sym} 640 850 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 640 880 0 1 {name=l104 lab=VDD}
T {drives 15 fF of logic} 600 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MBNN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l105 lab=OUTN}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l106 lab=LN}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l108 lab=VSS}
T {drives 15 fF of logic} 1020 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 880 0 0 {name=MBPN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 910 0 1 {name=l109 lab=OUTN}
C {devices/lab_pin.sym} 1440 880 0 0 {name=l110 lab=LN}
C {devices/lab_pin.sym} 1480 850 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1480 880 0 1 {name=l112 lab=VDD}
T {drives 15 fF of logic} 1440 930 0 0 0.2 0.2 {}
