v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen.sch: non-overlapping two-phase clock from kit cells} -400 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=PH1D}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=PH2}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=PH2D}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=STROBE}
T {Each phase waits for the delayed copy of the other to fall, so the gap} -400 -80 0 0 0.25 0.25 {}
T {covers the bottom-plate switches as well. EN low holds both phases low.} -400 -55 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 0 0 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=CLKB}
T {drives one gate} -40 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=xenb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=ENB}
T {static} 160 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 0 200 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 160 0 0 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} -60 200 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} -60 240 0 0 {name=l7 lab=PH2D}
C {devices/lab_pin.sym} 60 200 0 1 {name=l8 lab=P1}
T {phase one request} -40 250 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 200 200 0 0 {name=xph1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 200 0 0 {name=l9 lab=P1}
C {devices/lab_pin.sym} 240 200 0 1 {name=l10 lab=PH1}
T {about 0.2 pF of switch gates} 160 250 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 200 0 0 {name=xd1a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 200 0 0 {name=l11 lab=P1}
C {devices/lab_pin.sym} 440 200 0 1 {name=l12 lab=P1A}
T {delay, first half} 360 250 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 200 0 0 {name=xd1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 200 0 0 {name=l13 lab=P1A}
C {devices/lab_pin.sym} 640 200 0 1 {name=l14 lab=P1B}
T {delay, second half} 560 250 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 800 200 0 0 {name=xph1d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 200 0 0 {name=l15 lab=P1B}
C {devices/lab_pin.sym} 840 200 0 1 {name=l16 lab=PH1D}
T {input switches and feedback} 760 250 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 0 400 0 0 {name=xp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 360 0 0 {name=l17 lab=CLK}
C {devices/lab_pin.sym} -60 400 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} -60 440 0 0 {name=l19 lab=PH1D}
C {devices/lab_pin.sym} 60 400 0 1 {name=l20 lab=P2}
T {phase two request} -40 450 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 200 400 0 0 {name=xph2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 400 0 0 {name=l21 lab=P2}
C {devices/lab_pin.sym} 240 400 0 1 {name=l22 lab=PH2}
T {about 0.2 pF of switch gates} 160 450 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 400 0 0 {name=xd2a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 400 0 0 {name=l23 lab=P2}
C {devices/lab_pin.sym} 440 400 0 1 {name=l24 lab=P2A}
T {delay, first half} 360 450 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 400 0 0 {name=xd2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 400 0 0 {name=l25 lab=P2A}
C {devices/lab_pin.sym} 640 400 0 1 {name=l26 lab=P2B}
T {delay, second half} 560 450 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 800 400 0 0 {name=xph2d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 400 0 0 {name=l27 lab=P2B}
C {devices/lab_pin.sym} 840 400 0 1 {name=l28 lab=PH2D}
T {sampling switches and the first controller} 760 450 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 200 600 0 0 {name=xstb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 600 0 0 {name=l29 lab=P2}
C {devices/lab_pin.sym} 240 600 0 1 {name=l30 lab=STROBE}
T {quantizer fallback strobe at the start of phase two} 160 650 0 0 0.2 0.2 {}
