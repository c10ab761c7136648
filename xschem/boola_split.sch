v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -280 0 0 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -400 -260 0 0 {name=p_SG lab=SG}
C {devices/ipin.sym} -400 -240 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -400 -220 0 0 {name=p_VCN lab=VCN}
C {devices/ipin.sym} -400 -200 0 0 {name=p_VBP lab=VBP}
C {devices/ipin.sym} -400 -180 0 0 {name=p_VCP lab=VCP}
C {devices/iopin.sym} -400 -160 0 0 {name=p_ZP lab=ZP}
C {devices/iopin.sym} -400 -140 0 0 {name=p_ZN lab=ZN}
T {Quarter copies of M_S and the I_P, I_N pair} -400 -360 0 0 0.4 0.4 {}
T {Copy 1, I_N into ZN} -20 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MK1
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {M_S copy device, I_S/4} 50 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 0 0 0 {name=MK1C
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
C {devices/lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l6 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {cascode, as on M_S} 390 -12 0 0 0.2 0.2 {}
T {Copy 2 into node Y} -20 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MK2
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
C {devices/lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 20 190 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 220 0 0 {name=l11 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {M_S copy device, I_S/4} 50 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 220 0 0 {name=MK2C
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
C {devices/lab_pin.sym} 360 250 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 360 190 0 1 {name=l14 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 320 220 0 0 {name=l15 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 220 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {cascode, as on M_S} 390 208 0 0 0.2 0.2 {}
T {80 uA sink from Y, same units as I_B0} -20 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MR1C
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 470 0 1 {name=l18 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l19 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 440 0 0 {name=MR1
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
C {devices/lab_pin.sym} 360 410 0 1 {name=l21 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 360 470 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 440 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 440 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 440 0 0 {name=MR2C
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
C {devices/lab_pin.sym} 700 410 0 1 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 470 0 1 {name=l26 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 660 440 0 0 {name=l27 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 440 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 440 0 0 {name=MR2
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
C {devices/lab_pin.sym} 1040 410 0 1 {name=l29 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 440 0 0 {name=MR3C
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
C {devices/lab_pin.sym} 1380 410 0 1 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l34 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l35 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 1410 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 440 0 0 {name=MR3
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
C {devices/lab_pin.sym} 1720 410 0 1 {name=l37 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1750 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MR4C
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 690 0 1 {name=l42 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} -20 660 0 0 {name=l43 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 660 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 660 0 0 {name=MR4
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
C {devices/lab_pin.sym} 360 630 0 1 {name=l45 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 360 690 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 660 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 660 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 660 0 0 {name=MR5C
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
C {devices/lab_pin.sym} 700 630 0 1 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 690 0 1 {name=l50 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 660 660 0 0 {name=l51 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 660 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 660 0 0 {name=MR5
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
C {devices/lab_pin.sym} 1040 630 0 1 {name=l53 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 660 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 660 0 0 {name=MR6C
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
C {devices/lab_pin.sym} 1380 630 0 1 {name=l57 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l58 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l59 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 1410 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 660 0 0 {name=MR6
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
C {devices/lab_pin.sym} 1720 630 0 1 {name=l61 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1750 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MR7C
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
C {devices/lab_pin.sym} 20 850 0 1 {name=l65 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 910 0 1 {name=l66 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} -20 880 0 0 {name=l67 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 880 0 0 {name=MR7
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
C {devices/lab_pin.sym} 360 850 0 1 {name=l69 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} 360 910 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 880 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 880 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 880 0 0 {name=MR8C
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
C {devices/lab_pin.sym} 700 850 0 1 {name=l73 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 910 0 1 {name=l74 sig_type=std_logic lab=R8}
C {devices/lab_pin.sym} 660 880 0 0 {name=l75 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 880 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 880 0 0 {name=MR8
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
C {devices/lab_pin.sym} 1040 850 0 1 {name=l77 sig_type=std_logic lab=R8}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 880 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 868 0 0 0.2 0.2 {}
T {PMOS 1:1 mirror, Y to ZP} -20 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MM1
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
C {devices/lab_pin.sym} 20 1130 0 1 {name=l81 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l83 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {4x copy area, offset budget} 50 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 1100 0 0 {name=MM1C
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
C {devices/lab_pin.sym} 360 1130 0 1 {name=l85 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l86 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l87 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {low-voltage cascode diode} 390 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 1100 0 0 {name=MM2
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
C {devices/lab_pin.sym} 700 1130 0 1 {name=l89 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l91 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {4x copy area, offset budget} 730 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 1100 0 0 {name=MM2C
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
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l93 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l94 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l95 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {cascode} 1070 1088 0 0 0.2 0.2 {}
T {Wire loads} -20 1230 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1320 0 0 {name=CWY m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l97 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l98 sig_type=std_logic lab=VSSA}
T {wire load estimate} 50 1308 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 1320 0 0 {name=CWZP m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l99 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {wire load estimate} 390 1308 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1320 0 0 {name=CWZN m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 1290 0 1 {name=l101 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 680 1350 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {wire load estimate} 730 1308 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 1320 0 0 {name=CWSG m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l103 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1070 1308 0 0 0.2 0.2 {}
T {Supply ripple replica} -20 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=CRP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l106 sig_type=std_logic lab=ZN}
T {about 100 fF, the ground load of Y} 90 1528 0 0 0.2 0.2 {}
T {Node Y must follow VDDA, so its ground capacitance draws a ripple current that M2 copies into I_P.
CRP puts the same current into I_N, and the difference cancels.} -20 1620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 1320 0 0 {name=CWK1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 1290 0 1 {name=l107 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1360 1350 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1410 1308 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1320 0 0 {name=CWK2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l109 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l110 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1750 1308 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 1320 0 0 {name=CWM1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2040 1290 0 1 {name=l111 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2040 1350 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {wire load estimate} 2090 1308 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 1320 0 0 {name=CWM2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2380 1290 0 1 {name=l113 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2380 1350 0 1 {name=l114 sig_type=std_logic lab=VSSA}
T {wire load estimate} 2430 1308 0 0 0.2 0.2 {}
