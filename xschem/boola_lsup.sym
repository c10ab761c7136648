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
B 5 -142.5 -42.5 -137.5 -37.5 {name=VDDD dir=inout}
L 4 -140 -40 -120 -40 {}
T {VDDD} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VSSD dir=inout}
L 4 -140 -20 -120 -20 {}
T {VSSD} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDDA dir=inout}
L 4 -140 0 -120 0 {}
T {VDDA} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSSA dir=inout}
L 4 -140 20 -120 20 {}
T {VSSA} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IN dir=in}
L 4 -140 40 -120 40 {}
T {IN} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=OUT dir=out}
L 4 120 -40 140 -40 {}
T {OUT} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTB dir=out}
L 4 120 -20 140 -20 {}
T {OUTB} 115 -26 0 1 0.2 0.2 {}
