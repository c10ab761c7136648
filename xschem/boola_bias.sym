v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 -120 110 120 110 {}
L 4 -120 -110 -120 110 {}
L 4 120 -110 120 110 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} -60 -128 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=VDDA dir=inout}
L 4 -140 -90 -120 -90 {}
T {VDDA} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VSSA dir=inout}
L 4 -140 -70 -120 -70 {}
T {VSSA} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=IREF dir=in}
L 4 -140 -50 -120 -50 {}
T {IREF} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VBN dir=out}
L 4 -140 -30 -120 -30 {}
T {VBN} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=VCN dir=out}
L 4 -140 -10 -120 -10 {}
T {VCN} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VBP dir=out}
L 4 -140 10 -120 10 {}
T {VBP} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VCP dir=out}
L 4 -140 30 -120 30 {}
T {VCP} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VREF dir=out}
L 4 -140 50 -120 50 {}
T {VREF} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=VTIG dir=out}
L 4 -140 70 -120 70 {}
T {VTIG} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=VCAL dir=out}
L 4 -140 90 -120 90 {}
T {VCAL} -115 84 0 0 0.2 0.2 {}
