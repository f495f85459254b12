v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch: preamp and StrongARM comparator} 40 -140 0 0 0.5 0.5 {}
N 710 100 710 70 {}
N 710 70 710 0 {}
N 100 100 670 100 {}
N 710 130 710 180 {}
N 350 180 550 180 {}
N 550 180 660 180 {}
N 660 180 710 180 {}
N 710 180 870 180 {}
N 870 180 1070 180 {}
N 350 230 350 180 {}
N 550 230 550 180 {}
N 870 230 870 180 {}
N 1070 230 1070 180 {}
N 390 260 450 260 {}
N 450 260 510 260 {}
N 910 260 970 260 {}
N 970 260 1030 260 {}
N 100 140 450 140 {}
N 450 140 450 260 {}
N 1120 140 970 140 {}
N 970 140 970 260 {}
N 350 260 300 260 {}
N 550 260 600 260 {}
N 870 260 820 260 {}
N 1070 260 1120 260 {}
N 350 560 350 590 {}
N 350 590 350 800 {}
N 550 560 550 590 {}
N 550 590 550 800 {}
N 870 560 870 590 {}
N 870 590 870 800 {}
N 1070 560 1070 590 {}
N 1070 590 1070 800 {}
N 350 290 350 340 {}
N 350 340 350 470 {}
N 350 470 350 530 {}
N 550 290 550 340 {}
N 550 340 550 480 {}
N 550 480 550 530 {}
N 870 290 870 340 {}
N 870 340 870 480 {}
N 870 480 870 530 {}
N 1070 290 1070 340 {}
N 1070 340 1070 400 {}
N 1070 400 1070 470 {}
N 1070 470 1070 530 {}
N 350 340 510 340 {}
N 510 340 550 340 {}
N 870 340 1030 340 {}
N 1030 340 1070 340 {}
N 390 560 420 560 {}
N 420 560 420 470 {}
N 420 470 350 470 {}
N 1030 560 1000 560 {}
N 1000 560 1000 470 {}
N 1000 470 1070 470 {}
N 590 560 630 560 {}
N 630 560 790 480 {}
N 790 480 870 480 {}
N 830 560 790 560 {}
N 790 560 630 480 {}
N 630 480 550 480 {}
N 1070 400 1320 400 {}
N 1320 400 1600 400 {}
N 1320 450 1320 400 {}
N 1600 450 1600 400 {}
N 1320 510 1320 570 {}
N 1320 570 1500 570 {}
N 1500 570 1600 570 {}
N 1600 570 1600 510 {}
N 1320 480 1370 480 {}
N 1600 480 1550 480 {}
N 1280 480 1240 480 {}
N 1780 400 1780 370 {}
N 1780 370 1780 0 {}
N 1780 560 1780 590 {}
N 1780 590 1780 800 {}
N 1680 330 1720 330 {}
N 1720 330 1720 400 {}
N 1720 400 1720 480 {}
N 1720 480 1720 560 {}
N 1740 400 1720 400 {}
N 1740 560 1720 560 {}
N 1640 480 1720 480 {}
N 1780 430 1780 480 {}
N 1780 480 1780 530 {}
N 1780 480 1870 480 {}
N 2020 120 2020 90 {}
N 2020 90 2020 0 {}
N 2180 120 2180 90 {}
N 2180 90 2180 0 {}
N 2380 120 2380 90 {}
N 2380 90 2380 0 {}
N 2660 120 2660 90 {}
N 2660 90 2660 0 {}
N 2860 120 2860 90 {}
N 2860 90 2860 0 {}
N 3020 120 3020 90 {}
N 3020 90 3020 0 {}
N 2520 660 2520 690 {}
N 2520 690 2520 800 {}
N 2380 150 2380 190 {}
N 2380 190 2380 210 {}
N 2380 210 2380 290 {}
N 2380 350 2380 400 {}
N 2380 400 2380 450 {}
N 2380 510 2380 570 {}
N 2380 570 2480 570 {}
N 2480 570 2520 570 {}
N 2420 120 2420 250 {}
N 2420 250 2420 320 {}
N 2180 150 2180 190 {}
N 2180 190 2340 190 {}
N 2340 190 2380 190 {}
N 2020 150 2020 400 {}
N 2020 400 2260 400 {}
N 2260 400 2380 400 {}
N 2060 120 2130 120 {}
N 2130 120 2140 120 {}
N 2380 320 2330 320 {}
N 2380 480 2430 480 {}
N 2340 480 2300 480 {}
N 2660 150 2660 190 {}
N 2660 190 2660 210 {}
N 2660 210 2660 290 {}
N 2660 350 2660 400 {}
N 2660 400 2660 450 {}
N 2660 510 2660 570 {}
N 2660 570 2520 570 {}
N 2620 120 2620 250 {}
N 2620 250 2620 320 {}
N 2860 150 2860 190 {}
N 2860 190 2700 190 {}
N 2700 190 2660 190 {}
N 3020 150 3020 400 {}
N 3020 400 2780 400 {}
N 2780 400 2660 400 {}
N 2980 120 2970 120 {}
N 2970 120 2900 120 {}
N 2660 320 2710 320 {}
N 2660 480 2610 480 {}
N 2700 480 2740 480 {}
N 2380 210 2460 210 {}
N 2460 210 2580 250 {}
N 2580 250 2620 250 {}
N 2660 210 2580 210 {}
N 2580 210 2460 250 {}
N 2460 250 2420 250 {}
N 2520 630 2520 570 {}
N 2240 660 2480 660 {}
N 3360 330 3360 300 {}
N 3360 300 3360 0 {}
N 3360 470 3360 500 {}
N 3360 500 3360 800 {}
N 3320 330 3300 330 {}
N 3300 330 3300 400 {}
N 3300 400 3300 470 {}
N 3300 470 3320 470 {}
N 3300 400 3260 400 {}
N 3360 360 3360 400 {}
N 3360 400 3360 440 {}
N 3360 400 3480 400 {}
N 3760 330 3760 300 {}
N 3760 300 3760 0 {}
N 3760 470 3760 500 {}
N 3760 500 3760 800 {}
N 3720 330 3700 330 {}
N 3700 330 3700 400 {}
N 3700 400 3700 470 {}
N 3700 470 3720 470 {}
N 3700 400 3660 400 {}
N 3760 360 3760 400 {}
N 3760 400 3760 440 {}
N 3760 400 3880 400 {}
N 40 0 710 0 {}
N 710 0 1780 0 {}
N 1780 0 2020 0 {}
N 2020 0 2180 0 {}
N 2180 0 2380 0 {}
N 2380 0 2660 0 {}
N 2660 0 2860 0 {}
N 2860 0 3020 0 {}
N 3020 0 3360 0 {}
N 3360 0 3760 0 {}
N 40 800 350 800 {}
N 350 800 550 800 {}
N 550 800 870 800 {}
N 870 800 1070 800 {}
N 1070 800 1780 800 {}
N 1780 800 2520 800 {}
N 2520 800 3360 800 {}
N 3360 800 3760 800 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 800 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 140 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 1120 140 2 0 {name=p4 lab=INN}
C {devices/ipin.sym} 1680 330 0 0 {name=p5 lab=EN_PRA}
C {devices/ipin.sym} 2240 660 0 0 {name=p6 lab=EN_LTC}
C {devices/ipin.sym} 100 100 0 0 {name=p7 lab=VB}
C {devices/opin.sym} 3480 400 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} 3880 400 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 690 100 0 0 {name=MTAIL W=6 L=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three times the VB_PRE diode, long L} 720 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 260 0 1 {name=MINP1 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {two per side give 16 um2} 340 294 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 530 260 0 0 {name=MINP2 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {two per side give 16 um2} 560 294 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 890 260 0 1 {name=MINN2 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {two per side give 16 um2} 860 294 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 260 0 0 {name=MINN1 W=16 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {two per side give 16 um2} 1080 294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 370 560 0 1 {name=MLDN W=2 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode load, 4 um2 for matching, CM 0.84 V} 340 594 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 570 560 0 1 {name=MXN W=1 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the diode, raises the gain} 540 594 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 560 0 0 {name=MXP W=1 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the diode, raises the gain} 880 594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 560 0 0 {name=MLDP W=2 L=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode load, 4 um2 for matching, CM 0.84 V} 1080 594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 480 0 0 {name=MEQN W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {LVT equalizer, on at a 0.9 V common mode} 1330 514 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 480 2 0 {name=MEQP W=3.36 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT equalizer, on at a 0.9 V common mode} 1590 435 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MENPP W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS for equal edges} 1790 434 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 560 0 0 {name=MENPN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives ENPB along the shielded lanes} 1790 594 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 120 0 1 {name=MRXP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, clears the tail nodes} 2010 154 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 120 0 0 {name=MRLP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, sets the reset time} 2190 154 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 120 0 1 {name=MLCPP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 2370 70 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 1 {name=MLCNP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 2370 354 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 480 0 0 {name=MLIP W=6 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {LVT input, 1.8 um2 keeps latch offset low} 2335 514 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 120 0 0 {name=MLCPN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 2670 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 320 0 0 {name=MLCNN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 2670 354 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 480 0 1 {name=MLIN W=6 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {LVT input, 1.8 um2 keeps latch offset low} 2705 514 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 120 0 1 {name=MRLN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, sets the reset time} 2850 154 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 120 0 0 {name=MRXN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, clears the tail nodes} 3030 154 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 660 0 0 {name=MLT W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch tail, sets regeneration speed} 2530 694 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 330 0 0 {name=MBPP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 15 fF of logic} 3370 364 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 470 0 0 {name=MBNP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 15 fF of logic} 3370 504 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 330 0 0 {name=MBPN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 15 fF of logic} 3770 364 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 470 0 0 {name=MBNN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 15 fF of logic} 3770 504 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 660 180 0 0 {name=l1 lab=CS}
C {devices/lab_pin.sym} 300 260 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 600 260 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 820 260 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l5 lab=VDD}
C {devices/lab_wire.sym} 510 340 0 0 {name=l6 lab=PRN}
C {devices/lab_wire.sym} 1030 340 0 0 {name=l7 lab=PRP}
C {devices/lab_wire.sym} 1500 570 0 0 {name=l8 lab=PRN}
C {devices/lab_pin.sym} 1370 480 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1550 480 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l11 lab=ENPB}
C {devices/lab_pin.sym} 1870 480 0 1 {name=l12 lab=ENPB}
C {devices/lab_wire.sym} 2130 120 0 0 {name=l13 lab=EN_LTC}
C {devices/lab_wire.sym} 2340 190 0 0 {name=l14 lab=LP}
C {devices/lab_wire.sym} 2260 400 0 0 {name=l15 lab=XP}
C {devices/lab_pin.sym} 2330 320 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 2430 480 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2300 480 0 0 {name=l18 lab=PRP}
C {devices/lab_wire.sym} 2970 120 0 0 {name=l19 lab=EN_LTC}
C {devices/lab_wire.sym} 2700 190 0 0 {name=l20 lab=LN}
C {devices/lab_wire.sym} 2780 400 0 0 {name=l21 lab=XN}
C {devices/lab_pin.sym} 2710 320 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2610 480 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2740 480 0 1 {name=l24 lab=PRN}
C {devices/lab_wire.sym} 2480 570 0 0 {name=l25 lab=LTAIL}
C {devices/lab_pin.sym} 3260 400 0 0 {name=l26 lab=LP}
C {devices/lab_pin.sym} 3660 400 0 0 {name=l27 lab=LN}
