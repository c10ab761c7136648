v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Splitter: quarter copies of M_S and the I_P, I_N pair} -460 -560 0 0 0.6 0.6 {}
T {Branch currents at tt, 3.3 V, zero input: I_S / 4 = 41 uA in each copy, I_P = I_N = 41 uA} -460 -500 0 0 0.3 0.3 {}
T {I_N = I_S / 4 = I_B - I_in / 4} -460 -440 0 0 0.25 0.25 {}
T {I_P = 80 uA - I_S / 4 = I_B + I_in / 4} 300 -440 0 0 0.25 0.25 {}

T {Copy 1, I_N into ZN} -360 -400 0 0 0.25 0.25 {}
T {Copy 2 into node Y} -160 -400 0 0 0.25 0.25 {}
T {M_S copy device, W/L 16, a quarter
of M_S and equal to one of its stacks} -620 -320 0 0 0.2 0.2 {}
T {cascode, as on M_S, same V_SD} -620 -220 0 0 0.2 0.2 {}

T {PMOS 1:1 mirror, Y to ZP} 280 -400 0 0 0.25 0.25 {}
T {W/L 16, 4x copy area, offset budget} 640 -310 0 0 0.2 0.2 {}
T {cascode} 640 -210 0 0 0.2 0.2 {}
T {low-voltage cascode diode: Y sits
one V_GS below VDDA, M1 a V_DS,sat} 120 -160 0 0 0.2 0.2 {}

T {80 uA sink from Y, same units as I_B0} 130 -90 0 0 0.25 0.25 {}
T {unit cascode, W/L kept} 220 -50 0 0 0.2 0.2 {}
T {unit W/L, 4x area for match} 220 50 0 0 0.2 0.2 {}

T {Supply ripple replica} -620 -170 0 0 0.25 0.25 {}
T {7 x 7 um, about 100 fF,
the ground load of Y} -620 -40 0 0 0.2 0.2 {}
T {Node Y must follow VDDA, so its ground capacitance draws a ripple current that M2 copies into I_P.
CRP puts the same current into I_N, and the difference cancels.} -460 230 0 0 0.2 0.2 {}

N -400 -360 -320 -360 {lab=SG}
N -320 -360 -120 -360 {lab=SG}
N -320 -360 -320 -300 {lab=SG}
N -120 -360 -120 -300 {lab=SG}
N -280 -270 -280 -250 {lab=K1}
N -280 -250 -280 -230 {lab=K1}
N -80 -270 -80 -250 {lab=K2}
N -80 -250 -80 -230 {lab=K2}
N -280 -170 -280 -60 {lab=ZN}
N -380 -60 -280 -60 {lab=ZN}
N -380 -70 -380 -60 {lab=ZN}
N -280 -60 -280 0 {lab=ZN}

N -80 -170 -80 -120 {lab=Y}
N -80 -120 100 -120 {lab=Y}
N 100 -120 280 -120 {lab=Y}
N 280 -120 400 -120 {lab=Y}
N 100 -120 100 -60 {lab=Y}
N 280 -170 280 -120 {lab=Y}
N 400 -120 400 -300 {lab=Y}
N 320 -300 400 -300 {lab=Y}
N 400 -300 480 -300 {lab=Y}
N 100 0 100 20 {lab=R[8:1]}
N 100 20 100 40 {lab=R[8:1]}

N 280 -270 280 -250 {lab=M1}
N 280 -250 280 -230 {lab=M1}
N 520 -270 520 -250 {lab=M2}
N 520 -250 520 -230 {lab=M2}
N 520 -170 520 0 {lab=ZP}

C {devices/iopin.sym} -440 -400 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -440 -380 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -560 -400 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -560 -380 0 0 {name=p4 lab=VCN}
C {devices/ipin.sym} -560 -360 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -560 -340 0 0 {name=p6 lab=VCP}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=SG}
C {devices/iopin.sym} 520 0 1 0 {name=p8 lab=ZP}
C {devices/iopin.sym} -280 0 1 0 {name=p9 lab=ZN}

C {devices/lab_wire.sym} -280 -250 0 0 {name=l1 sig_type=std_logic lab=K1}
C {devices/lab_wire.sym} -80 -250 0 0 {name=l2 sig_type=std_logic lab=K2}
C {devices/lab_wire.sym} 190 -120 0 0 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_wire.sym} 100 20 0 1 {name=l4 sig_type=std_logic lab=R[8:1]}
C {devices/lab_wire.sym} 280 -250 0 0 {name=l5 sig_type=std_logic lab=M1}
C {devices/lab_wire.sym} 520 -250 0 1 {name=l6 sig_type=std_logic lab=M2}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -300 0 0 {name=MK1
W=40
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -200 0 0 {name=MK1C
W=64
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l12 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -300 0 0 {name=MK2
W=40
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -200 0 0 {name=MK2C
W=64
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l16 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l17 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -100 0 0 {name=CRP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l18 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -30 0 0 {name=MRC[8:1]
W=8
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
C {devices/lab_pin.sym} 60 -30 0 0 {name=l19 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 70 0 0 {name=MR[8:1]
W=8
L=4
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
C {devices/lab_pin.sym} 60 70 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 100 70 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 100 0 1 {name=l23 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 1 {name=MM1
W=80
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 1 {name=MM1C
W=64
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l26 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=MM2
W=80
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=MM2C
W=64
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l31 sig_type=std_logic lab=VDDA}
