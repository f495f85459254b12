v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* dolstep.sym  Dolstep macro, for the block diagram
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -110 120 -110 120 110 -120 110 -120 -110 {}
L 4 0 -130 0 -110 {}
T {VDD} 0 -105 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
L 4 0 110 0 130 {}
T {VSS} 0 93 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 4 -140 -70 -120 -70 {}
T {CLK} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=CLK dir=in}
L 4 -140 -50 -120 -50 {}
T {PD} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=PD dir=in}
L 4 -140 -30 -120 -30 {}
T {VINP} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VINP dir=in}
L 4 -140 -10 -120 -10 {}
T {VINN} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=VINN dir=in}
L 4 -140 10 -120 10 {}
T {VREFP} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VREFP dir=in}
L 4 -140 30 -120 30 {}
T {VREFN} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VREFN dir=in}
L 4 -140 50 -120 50 {}
T {VCM} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VCM dir=in}
L 4 -140 70 -120 70 {}
T {IBIAS} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=IBIAS dir=in}
L 4 120 -10 140 -10 {}
T {BIT} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=BIT dir=out}
L 4 120 10 140 10 {}
T {VALID} 115 4 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VALID dir=out}
T {@symname} 0 -20 0 0 0.35 0.35 {hcenter=true}
T {@name} 125 -125 0 0 0.2 0.2 {}
