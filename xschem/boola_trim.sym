v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 -120 200 120 200 {}
L 4 -120 -200 -120 200 {}
L 4 120 -200 120 200 {}
T {@symname} -60 -240 0 0 0.3 0.3 {}
T {@name} -60 -218 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=VDDA dir=inout}
L 4 -140 -180 -120 -180 {}
T {VDDA} -115 -186 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VSSA dir=inout}
L 4 -140 -160 -120 -160 {}
T {VSSA} -115 -166 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=IIN dir=inout}
L 4 -140 -140 -120 -140 {}
T {IIN} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VBN dir=inout}
L 4 -140 -120 -120 -120 {}
T {VBN} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VCN dir=inout}
L 4 -140 -100 -120 -100 {}
T {VCN} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VBP dir=inout}
L 4 -140 -80 -120 -80 {}
T {VBP} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VCP dir=inout}
L 4 -140 -60 -120 -60 {}
T {VCP} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=T0 dir=in}
L 4 -140 -40 -120 -40 {}
T {T0} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=T1 dir=in}
L 4 -140 -20 -120 -20 {}
T {T1} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=T2 dir=in}
L 4 -140 0 -120 0 {}
T {T2} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=T3 dir=in}
L 4 -140 20 -120 20 {}
T {T3} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=T4 dir=in}
L 4 -140 40 -120 40 {}
T {T4} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=T5 dir=in}
L 4 -140 60 -120 60 {}
T {T5} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=TB0 dir=in}
L 4 -140 80 -120 80 {}
T {TB0} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=TB1 dir=in}
L 4 -140 100 -120 100 {}
T {TB1} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=TB2 dir=in}
L 4 -140 120 -120 120 {}
T {TB2} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=TB3 dir=in}
L 4 -140 140 -120 140 {}
T {TB3} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=TB4 dir=in}
L 4 -140 160 -120 160 {}
T {TB4} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=TB5 dir=in}
L 4 -140 180 -120 180 {}
T {TB5} -115 174 0 0 0.2 0.2 {}
