v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 -78 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSSA dir=inout}
L 4 -140 -40 -120 -40 {}
T {VSSA} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ZP dir=inout}
L 4 -140 -20 -120 -20 {}
T {ZP} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ZN dir=inout}
L 4 -140 0 -120 0 {}
T {ZN} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VTIG dir=in}
L 4 -140 20 -120 20 {}
T {VTIG} -115 14 0 0 0.2 0.2 {}
