v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -280 0 0 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -400 -260 0 0 {name=p_IREF lab=IREF}
C {devices/opin.sym} -400 -240 0 0 {name=p_VBN lab=VBN}
C {devices/opin.sym} -400 -220 0 0 {name=p_VCN lab=VCN}
C {devices/opin.sym} -400 -200 0 0 {name=p_VBP lab=VBP}
C {devices/opin.sym} -400 -180 0 0 {name=p_VCP lab=VCP}
C {devices/opin.sym} -400 -160 0 0 {name=p_VREF lab=VREF}
C {devices/opin.sym} -400 -140 0 0 {name=p_VTIG lab=VTIG}
C {devices/opin.sym} -400 -120 0 0 {name=p_VCAL lab=VCAL}
T {Bias lines, VREF, VTIG and VCAL from IREF} -400 -360 0 0 0.4 0.4 {}
T {IREF input stack and the sinks into the PMOS lines} -20 -130 0 0 0.3 0.3 {}
N 20 -30 20 -50 {lab=IREF}
N -120 -50 20 -50 {lab=IREF}
N -200 -50 -120 -50 {lab=IREF}
N -200 -50 -200 -30 {lab=IREF}
N -120 -50 -120 150 {lab=IREF}
N -120 150 -40 150 {lab=IREF}
N -40 150 260 150 {lab=IREF}
N 260 150 560 150 {lab=IREF}
N -40 90 -40 150 {lab=IREF}
N -40 90 -20 90 {lab=IREF}
N 260 90 260 150 {lab=IREF}
N 260 90 280 90 {lab=IREF}
N 560 90 560 150 {lab=IREF}
N 560 90 580 90 {lab=IREF}
N 20 30 20 45 {lab=NI}
N 20 45 20 60 {lab=NI}
N 320 30 320 45 {lab=N1}
N 320 45 320 60 {lab=N1}
N 620 30 620 45 {lab=N2}
N 620 45 620 60 {lab=N2}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_wire.sym} 20 45 0 0 {name=l2 sig_type=std_logic lab=NI}
C {devices/lab_wire.sym} 320 45 0 0 {name=l15 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 620 45 0 0 {name=l23 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNIC
W=4
L=1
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {unit cascode, as VBN stack} 50 -42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 90 0 0 {name=MNI
W=4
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
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=VSSA}
T {unit, takes IREF 10 uA} 50 118 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 0 0 0 {name=CWI m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -200 30 0 0 {name=l14 sig_type=std_logic lab=VSSA}
T {wire load estimate} -360 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MN1C
W=4
L=1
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {unit cascode} 350 -42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 90 0 0 {name=MN1
W=4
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
C {devices/lab_pin.sym} 320 90 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 120 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {unit, 10 uA for VBP} 350 118 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN2C
W=4
L=1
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l26 sig_type=std_logic lab=VSSA}
T {unit cascode} 650 -42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 90 0 0 {name=MN2
W=4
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
C {devices/lab_pin.sym} 620 90 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 120 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {unit, 10 uA for VCP} 650 118 0 0 0.2 0.2 {}
T {PMOS lines} -20 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 440 0 0 {name=MPBC
W=8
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 410 0 1 {name=l32 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l33 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 440 0 1 {name=l34 sig_type=std_logic lab=VDDA}
T {unit cascode, VBP stack} 50 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 440 0 0 {name=MPB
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 1 {name=l35 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 360 410 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 440 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 360 440 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {unit, VBP diode side} 390 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 440 0 0 {name=MPC
W=2
L=2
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
C {devices/lab_pin.sym} 700 470 0 1 {name=l39 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 700 410 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 660 440 0 0 {name=l41 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 700 440 0 1 {name=l42 sig_type=std_logic lab=VDDA}
T {VCP diode, W/4 of unit} 730 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 440 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l44 sig_type=std_logic lab=VBP}
T {VBP held to VDDA} 1110 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 440 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 410 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1360 470 0 1 {name=l46 sig_type=std_logic lab=VCP}
T {VCP held to VDDA} 1450 428 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 440 0 0 {name=CWBP m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l47 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {wire load estimate} 1750 428 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 660 0 0 {name=CWCP m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 630 0 1 {name=l49 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 0 690 0 1 {name=l50 sig_type=std_logic lab=VDDA}
T {wire load estimate} 50 648 0 0 0.2 0.2 {}
T {PMOS units into the NMOS lines} -20 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MP1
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l51 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 880 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 880 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {unit, 10 uA for VBN} 50 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 880 0 0 {name=MP1C
W=8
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
C {devices/lab_pin.sym} 360 910 0 1 {name=l55 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 850 0 1 {name=l56 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 320 880 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 880 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {unit cascode} 390 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 880 0 0 {name=MP2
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 700 910 0 1 {name=l59 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 700 850 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 660 880 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 880 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {unit, 10 uA for VCN} 730 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 880 0 0 {name=MP2C
W=8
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
C {devices/lab_pin.sym} 1040 910 0 1 {name=l63 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l64 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1040 880 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {unit cascode} 1070 868 0 0 0.2 0.2 {}
T {NMOS lines} -20 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MNBC
W=4
L=1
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l67 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l68 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l69 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {unit cascode, VBN stack} 50 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 1100 0 0 {name=MNB
W=4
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
C {devices/lab_pin.sym} 360 1070 0 1 {name=l71 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 360 1130 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l74 sig_type=std_logic lab=VSSA}
T {unit, VBN diode side} 390 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 1100 0 0 {name=MNC
W=1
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
C {devices/lab_pin.sym} 700 1070 0 1 {name=l75 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l77 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l78 sig_type=std_logic lab=VSSA}
T {VCN diode, W/4 of unit} 730 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1100 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l79 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {VBN held to VSSA} 1110 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1100 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l81 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1360 1130 0 1 {name=l82 sig_type=std_logic lab=VSSA}
T {VCN held to VSSA} 1450 1088 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1100 0 0 {name=CWBN m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l83 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1750 1088 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1320 0 0 {name=CWCN m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l85 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l86 sig_type=std_logic lab=VSSA}
T {wire load estimate} 50 1308 0 0 0.2 0.2 {}
T {VREF, 10 uA into 165 kOhm} -20 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1540 0 0 {name=MP3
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l87 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l89 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l90 sig_type=std_logic lab=VDDA}
T {unit, 10 uA for VREF} 50 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 1540 0 0 {name=MP3C
W=8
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
C {devices/lab_pin.sym} 360 1570 0 1 {name=l91 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 360 1510 0 1 {name=l92 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 320 1540 0 0 {name=l93 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 1540 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {unit cascode} 390 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 1540 0 0 {name=RR1
W=0.35
L=54.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 1510 0 1 {name=l95 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l96 sig_type=std_logic lab=RR12}
C {devices/lab_pin.sym} 660 1540 0 0 {name=l97 sig_type=std_logic lab=VSSA}
T {55 kOhm segment} 730 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1540 0 0 {name=RR2
W=0.35
L=54.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 1510 0 1 {name=l98 sig_type=std_logic lab=RR12}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l99 sig_type=std_logic lab=RR23}
C {devices/lab_pin.sym} 1000 1540 0 0 {name=l100 sig_type=std_logic lab=VSSA}
T {55 kOhm segment} 1070 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1540 0 0 {name=RR3
W=0.35
L=54.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 1510 0 1 {name=l101 sig_type=std_logic lab=RR23}
C {devices/lab_pin.sym} 1360 1570 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1340 1540 0 0 {name=l103 sig_type=std_logic lab=VSSA}
T {55 kOhm segment} 1410 1528 0 0 0.2 0.2 {}
T {VREF decoupling} -20 1670 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CR1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l104 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l105 sig_type=std_logic lab=VSSA}
T {pole near 300 kHz} 90 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1760 0 0 {name=CR2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1730 0 1 {name=l106 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l107 sig_type=std_logic lab=VSSA}
T {pole near 300 kHz} 430 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1760 0 0 {name=CR3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1730 0 1 {name=l108 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 1790 0 1 {name=l109 sig_type=std_logic lab=VSSA}
T {pole near 300 kHz} 770 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1760 0 0 {name=CR4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l110 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1020 1790 0 1 {name=l111 sig_type=std_logic lab=VSSA}
T {pole near 300 kHz} 1110 1748 0 0 0.2 0.2 {}
T {VTIG replica, 20 uA} -20 1870 0 0 0.3 0.3 {}
N 20 1920 20 1950 {lab=VDDA}
N 20 1920 220 1920 {lab=VDDA}
N 220 1920 220 1950 {lab=VDDA}
N 20 2010 20 2040 {lab=VF}
N -40 2040 20 2040 {lab=VF}
N -40 1980 -40 2040 {lab=VF}
N -40 1980 -20 1980 {lab=VF}
N 20 2040 20 2070 {lab=VF}
N 20 2040 100 2040 {lab=VF}
N 100 2040 160 2040 {lab=VF}
N 160 1980 160 2040 {lab=VF}
N 160 1980 180 1980 {lab=VF}
N 20 2130 20 2160 {lab=N3}
N 220 2010 220 2060 {lab=VTIG}
N 220 2060 360 2060 {lab=VTIG}
N 360 2060 420 2060 {lab=VTIG}
N 420 2060 420 2070 {lab=VTIG}
N 360 2060 360 2100 {lab=VTIG}
N 360 2100 380 2100 {lab=VTIG}
N 420 2060 560 2060 {lab=VTIG}
N 560 2060 560 2070 {lab=VTIG}
N 560 2060 660 2060 {lab=VTIG}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l112 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 100 2040 0 0 {name=l124 sig_type=std_logic lab=VF}
C {devices/lab_wire.sym} 20 2160 0 0 {name=l125 sig_type=std_logic lab=N3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1980 0 0 {name=MPF[3:0]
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l113 sig_type=std_logic lab=VDDA}
T {four units at 10 uA: half the unit's Vdsat} -310 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MN3C
W=4
L=1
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
C {devices/lab_pin.sym} -20 2100 0 0 {name=l114 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l115 sig_type=std_logic lab=VSSA}
T {unit cascode} -160 2088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2190 0 0 {name=MN3
W=4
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
C {devices/lab_pin.sym} -20 2190 0 0 {name=l116 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l117 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l118 sig_type=std_logic lab=VSSA}
T {unit, 10 uA for VF} -180 2178 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1980 0 0 {name=MP4[7:0]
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 1980 0 1 {name=l119 sig_type=std_logic lab=VDDA}
T {eight units on VF: 20 uA, L of the VBP unit} 250 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2100 0 0 {name=MNT
W=0.42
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
C {devices/lab_pin.sym} 420 2100 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l121 sig_type=std_logic lab=VSSA}
T {TI replica, L of TI} 450 2148 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2100 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 2130 0 1 {name=l122 sig_type=std_logic lab=VSSA}
T {VTIG decoupling} 590 2148 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 2060 0 1 {name=l123 sig_type=std_logic lab=VTIG}
T {VCAL divider, 49 kOhm Thevenin} -20 2410 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 2500 0 0 {name=RC1
W=0.35
L=48.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l126 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l127 sig_type=std_logic lab=RC12}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l128 sig_type=std_logic lab=VSSA}
T {49 kOhm segment} 50 2488 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 2500 0 0 {name=RC2
W=0.35
L=48.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 2470 0 1 {name=l129 sig_type=std_logic lab=RC12}
C {devices/lab_pin.sym} 340 2530 0 1 {name=l130 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l131 sig_type=std_logic lab=VSSA}
T {49 kOhm segment} 390 2488 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 2500 0 0 {name=RC3
W=0.35
L=48.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 2470 0 1 {name=l132 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 680 2530 0 1 {name=l133 sig_type=std_logic lab=RC34}
C {devices/lab_pin.sym} 660 2500 0 0 {name=l134 sig_type=std_logic lab=VSSA}
T {49 kOhm segment} 730 2488 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 2500 0 0 {name=RC4
W=0.35
L=48.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 2470 0 1 {name=l135 sig_type=std_logic lab=RC34}
C {devices/lab_pin.sym} 1020 2530 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 2500 0 0 {name=l137 sig_type=std_logic lab=VSSA}
T {49 kOhm segment} 1070 2488 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 2500 0 0 {name=CCA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2470 0 1 {name=l138 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 1360 2530 0 1 {name=l139 sig_type=std_logic lab=VSSA}
T {VCAL decoupling} 1450 2488 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2500 0 0 {name=CCB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2470 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1700 2530 0 1 {name=l141 sig_type=std_logic lab=VCAL}
T {keeps VCAL at VDDA/2 in AC} 1790 2488 0 0 0.2 0.2 {}
T {Start-up} 2180 -150 0 0 0.3 0.3 {}
T {needs nothing from the IREF pin: SU stays high until VBN is up} 2180 -120 0 0 0.2 0.2 {}
N 2320 60 2320 100 {lab=SU}
N 2320 60 2460 60 {lab=SU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -30 0 0 {name=MSUP[7:0]
W=1
L=20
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
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l142 sig_type=std_logic lab=VDDA,SUP[6:0]}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l143 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l144 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l145 sig_type=std_logic lab=SUP[6:0],SU}
T {always on, eight 1/20 in series: under 1 uA} 2420 -42 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 60 0 0 {name=l146 sig_type=std_logic lab=SU}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 130 0 0 {name=MSUS
W=1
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
C {devices/lab_pin.sym} 2280 130 0 0 {name=l147 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l148 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l149 sig_type=std_logic lab=VSSA}
T {quarter unit on VBN, sinks 2.5 uA when running} 2350 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 60 0 0 {name=MSUI
W=1
L=1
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
C {devices/lab_pin.sym} 2500 30 0 1 {name=l150 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2500 60 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2500 90 0 1 {name=l152 sig_type=std_logic lab=VCN}
T {follower into the VCN diode, about 10 uA} 2560 118 0 0 0.2 0.2 {}
