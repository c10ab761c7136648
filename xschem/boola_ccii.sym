v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 120 120 120 {}
L 4 -120 -100 -120 120 {}
L 4 120 -100 120 120 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
T {@name} -60 -118 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDDA dir=inout}
L 4 -140 -80 -120 -80 {}
T {VDDA} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSSA dir=inout}
L 4 -140 -60 -120 -60 {}
T {VSSA} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=IIN dir=inout}
L 4 -140 -40 -120 -40 {}
T {IIN} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SENSE dir=in}
L 4 -140 -20 -120 -20 {}
T {SENSE} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VREF dir=in}
L 4 -140 0 -120 0 {}
T {VREF} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
L 4 -140 20 -120 20 {}
T {VBN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VCN dir=in}
L 4 -140 40 -120 40 {}
T {VCN} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VBP dir=in}
L 4 -140 60 -120 60 {}
T {VBP} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VCP dir=in}
L 4 -140 80 -120 80 {}
T {VCP} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=SG dir=out}
L 4 -140 100 -120 100 {}
T {SG} -115 94 0 0 0.2 0.2 {}
