v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 200 120 200 {}
L 4 -120 -140 -120 200 {}
L 4 120 -140 120 200 {}
T {@symname} -60 -180 0 0 0.3 0.3 {}
T {@name} -60 -158 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VDDA dir=inout}
L 4 -140 -120 -120 -120 {}
T {VDDA} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VSSA dir=inout}
L 4 -140 -100 -120 -100 {}
T {VSSA} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=ZP dir=in}
L 4 -140 -80 -120 -80 {}
T {ZP} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ZN dir=in}
L 4 -140 -60 -120 -60 {}
T {ZN} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ICTRL dir=in}
L 4 -140 -40 -120 -40 {}
T {ICTRL} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBN dir=in}
L 4 -140 -20 -120 -20 {}
T {VBN} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VCN dir=in}
L 4 -140 0 -120 0 {}
T {VCN} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBP dir=in}
L 4 -140 20 -120 20 {}
T {VBP} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VCP dir=in}
L 4 -140 40 -120 40 {}
T {VCP} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=OUT dir=out}
L 4 -140 60 -120 60 {}
T {OUT} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=XP dir=out}
L 4 -140 80 -120 80 {}
T {XP} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=XPG dir=in}
L 4 -140 100 -120 100 {}
T {XPG} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=XN dir=out}
L 4 -140 120 -120 120 {}
T {XN} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=XNG dir=in}
L 4 -140 140 -120 140 {}
T {XNG} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=RANGEH dir=in}
L 4 -140 160 -120 160 {}
T {RANGEH} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=RANGEB dir=in}
L 4 -140 180 -120 180 {}
T {RANGEB} -115 174 0 0 0.2 0.2 {}
