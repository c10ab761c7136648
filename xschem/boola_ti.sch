v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Triode transimpedance pair} -260 -260 0 0 0.5 0.5 {}
T {I_B + I_in/4, 40 uA at zero input} -330 -190 0 0 0.25 0.25 {}
T {I_B - I_in/4} 150 -190 0 0 0.25 0.25 {}
T {four fingers a side, drawn P N N P P N N P
L = 2 as the VTIG replica and the gm pair, so KP cancels
W = 0.75 gives about 5 kOhm a side at the replica's V_OV} -330 110 0 0 0.2 0.2 {}
N -120 -30 -120 -150 {lab=ZP}
N 120 -30 120 -150 {lab=ZN}
N -80 0 80 0 {lab=VTIG}
N 0 -80 0 0 {lab=VTIG}
N -120 30 -120 60 {lab=VSSA}
N -120 60 120 60 {lab=VSSA}
N 120 30 120 60 {lab=VSSA}
N 0 60 0 90 {lab=VSSA}
C {devices/iopin.sym} -120 -150 3 0 {name=p1 lab=ZP}
C {devices/iopin.sym} 120 -150 3 0 {name=p2 lab=ZN}
C {devices/ipin.sym} 0 -80 1 0 {name=p3 lab=VTIG}
C {devices/iopin.sym} 0 90 1 0 {name=p4 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 0 0 1 {name=MTP[3:0]
W=0.75
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=MTN[3:0]
W=0.75
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=VSSA}
