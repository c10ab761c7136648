v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 120 -90 120 90 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 -108 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VDDA dir=inout}
L 4 -140 -70 -120 -70 {}
T {VDDA} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=VSSA dir=inout}
L 4 -140 -50 -120 -50 {}
T {VSSA} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=OUTC dir=inout}
L 4 -140 -30 -120 -30 {}
T {OUTC} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=IOUT dir=inout}
L 4 -140 -10 -120 -10 {}
T {IOUT} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=RCAL dir=inout}
L 4 -140 10 -120 10 {}
T {RCAL} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VCAL dir=inout}
L 4 -140 30 -120 30 {}
T {VCAL} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=CAL dir=in}
L 4 -140 50 -120 50 {}
T {CAL} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=CALB dir=in}
L 4 -140 70 -120 70 {}
T {CALB} -115 64 0 0 0.2 0.2 {}
