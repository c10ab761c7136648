v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6-bit trim DAC} -600 -560 0 0 0.7 0.7 {}
T {I_trim = (code - 32) x 0.5 uA into IIN. Tk high steers bit k into IIN (TBk is its complement), Tk low into the dump.
The sink takes 16 uA out of IIN at every code, so code 32 gives zero. Currents at tt, 3.3 V.} -600 -490 0 0 0.3 0.3 {}

T {bit 5: 32 units, 16 uA} -60 -200 0 0 0.35 0.35 {}
T {bit 4: 16 units, 8 uA} 540 -200 0 0 0.35 0.35 {}
T {bit 3: 8 units, 4 uA} 1140 -200 0 0 0.35 0.35 {}
T {bit 2: 4 units, 2 uA} 1740 -200 0 0 0.35 0.35 {}
T {bit 1: 2 units, 1 uA} 2340 -200 0 0 0.35 0.35 {}
T {bit 0: 1 unit, 0.5 uA} 2940 -200 0 0 0.35 0.35 {}
T {Midscale sink, 16 uA} 3540 -200 0 0 0.35 0.35 {}

T {unit, 0.5 uA: one 4.24 / 20 device,
near the longest L that the 5 V models take,
so that VBP sets a small current with one device} 180 -50 0 0 0.2 0.2 {}
T {cascode, W = 0.5 per unit,
narrow for less well capacitance} 120 150 0 0 0.2 0.2 {}
T {steering pair, W/L = 2 / 0.5:
MSI5 to IIN, well on IIN,
MSD5 to the dump, well on D5} 210 290 0 0 0.2 0.2 {}
T {I_trim} -140 390 0 0 0.3 0.3 {}

T {4 uA} 3960 210 0 0 0.3 0.3 {}
T {reference: 8 units} 4080 -50 0 0 0.2 0.2 {}
T {input cascode, V_DS as the copies} 3960 450 0 0 0.2 0.2 {}
T {4 uA in, L = 4 for match} 3960 630 0 0 0.2 0.2 {}
T {16 uA out of IIN} 3380 380 0 0 0.3 0.3 {}
T {four copies of MNR:
mirror gain 4} 3400 630 0 0 0.2 0.2 {}
T {output cascodes} 3440 450 0 0 0.2 0.2 {}
T {array dummies: the ring around the
unit array and its one inner slot,
biased as units with no current} 4380 -50 0 0 0.2 0.2 {}



N -200 420 -80 420 {lab=IIN}
N -80 420 520 420 {lab=IIN}
N 520 420 1120 420 {lab=IIN}
N 1120 420 1720 420 {lab=IIN}
N 1720 420 2320 420 {lab=IIN}
N 2320 420 2920 420 {lab=IIN}
N 2920 420 3580 420 {lab=IIN}

N 20 -30 20 -70 {lab=32*VDDA}
N 20 30 20 70 {lab=32*S5}
N 20 190 20 260 {lab=D5}
N -80 260 20 260 {lab=D5}
N 20 260 120 260 {lab=D5}
N -80 260 -80 290 {lab=D5}
N 120 260 120 290 {lab=D5}
N -80 350 -80 420 {lab=IIN}
N 120 350 120 380 {lab=VSSA}

N 620 -30 620 -70 {lab=16*VDDA}
N 620 30 620 70 {lab=16*S4}
N 620 190 620 260 {lab=D4}
N 520 260 620 260 {lab=D4}
N 620 260 720 260 {lab=D4}
N 520 260 520 290 {lab=D4}
N 720 260 720 290 {lab=D4}
N 520 350 520 420 {lab=IIN}
N 720 350 720 380 {lab=VSSA}

N 1220 -30 1220 -70 {lab=8*VDDA}
N 1220 30 1220 70 {lab=8*S3}
N 1220 190 1220 260 {lab=D3}
N 1120 260 1220 260 {lab=D3}
N 1220 260 1320 260 {lab=D3}
N 1120 260 1120 290 {lab=D3}
N 1320 260 1320 290 {lab=D3}
N 1120 350 1120 420 {lab=IIN}
N 1320 350 1320 380 {lab=VSSA}

N 1820 -30 1820 -70 {lab=4*VDDA}
N 1820 30 1820 70 {lab=4*S2}
N 1820 190 1820 260 {lab=D2}
N 1720 260 1820 260 {lab=D2}
N 1820 260 1920 260 {lab=D2}
N 1720 260 1720 290 {lab=D2}
N 1920 260 1920 290 {lab=D2}
N 1720 350 1720 420 {lab=IIN}
N 1920 350 1920 380 {lab=VSSA}

N 2420 -30 2420 -70 {lab=2*VDDA}
N 2420 30 2420 70 {lab=2*S1}
N 2420 190 2420 260 {lab=D1}
N 2320 260 2420 260 {lab=D1}
N 2420 260 2520 260 {lab=D1}
N 2320 260 2320 290 {lab=D1}
N 2520 260 2520 290 {lab=D1}
N 2320 350 2320 420 {lab=IIN}
N 2520 350 2520 380 {lab=VSSA}

N 3020 -30 3020 -70 {lab=VDDA}
N 3020 30 3020 70 {lab=S0}
N 3020 190 3020 260 {lab=D0}
N 2920 260 3020 260 {lab=D0}
N 3020 260 3120 260 {lab=D0}
N 2920 260 2920 290 {lab=D0}
N 3120 260 3120 290 {lab=D0}
N 2920 350 2920 420 {lab=IIN}
N 3120 350 3120 380 {lab=VSSA}

N 3580 420 3580 450 {lab=IIN}
N 3580 510 3580 530 {lab=NO[3:0]}
N 3580 530 3580 550 {lab=NO[3:0]}
N 3920 -30 3920 -70 {lab=8*VDDA}
N 3920 30 3920 70 {lab=8*SR}
N 3920 190 3920 300 {lab=NDR}
N 3920 300 3920 450 {lab=NDR}
N 3920 300 3800 300 {lab=NDR}
N 3800 300 3800 580 {lab=NDR}
N 3620 580 3800 580 {lab=NDR}
N 3800 580 3880 580 {lab=NDR}
N 3920 510 3920 530 {lab=NR}
N 3920 530 3920 550 {lab=NR}

C {devices/iopin.sym} -580 -380 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -580 -350 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} -200 420 0 1 {name=p3 lab=IIN}
C {devices/iopin.sym} -580 -300 0 1 {name=p4 lab=VBN}
C {devices/iopin.sym} -580 -270 0 1 {name=p5 lab=VCN}
C {devices/iopin.sym} -580 -240 0 1 {name=p6 lab=VBP}
C {devices/iopin.sym} -580 -210 0 1 {name=p7 lab=VCP}
C {devices/ipin.sym} -540 -150 0 0 {name=p8 lab=T0}
C {devices/ipin.sym} -540 -120 0 0 {name=p9 lab=T1}
C {devices/ipin.sym} -540 -90 0 0 {name=p10 lab=T2}
C {devices/ipin.sym} -540 -60 0 0 {name=p11 lab=T3}
C {devices/ipin.sym} -540 -30 0 0 {name=p12 lab=T4}
C {devices/ipin.sym} -540 0 0 0 {name=p13 lab=T5}
C {devices/ipin.sym} -540 60 0 0 {name=p14 lab=TB0}
C {devices/ipin.sym} -540 90 0 0 {name=p15 lab=TB1}
C {devices/ipin.sym} -540 120 0 0 {name=p16 lab=TB2}
C {devices/ipin.sym} -540 150 0 0 {name=p17 lab=TB3}
C {devices/ipin.sym} -540 180 0 0 {name=p18 lab=TB4}
C {devices/ipin.sym} -540 210 0 0 {name=p19 lab=TB5}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MU5[31:0]
W=4.24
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
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=32*VDDA}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=32*S5}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MC5
W=16
L=0.7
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
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 160 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 120 260 0 0 {name=l8 sig_type=std_logic lab=D5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 320 0 0 {name=MSI5
W=2
L=0.5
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
C {devices/lab_pin.sym} -120 320 0 0 {name=l9 sig_type=std_logic lab=TB5}
C {devices/lab_pin.sym} -80 320 0 1 {name=l10 sig_type=std_logic lab=IIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 320 0 1 {name=MSD5
W=2
L=0.5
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
C {devices/lab_pin.sym} 160 320 0 1 {name=l11 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 120 320 0 0 {name=l12 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 120 380 0 1 {name=l13 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MU4[15:0]
W=4.24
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
C {devices/lab_pin.sym} 620 -70 0 1 {name=l14 sig_type=std_logic lab=16*VDDA}
C {devices/lab_pin.sym} 620 70 0 1 {name=l15 sig_type=std_logic lab=16*S4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 0 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 160 0 0 {name=MC4
W=8
L=0.7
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
C {devices/lab_pin.sym} 620 130 0 1 {name=l18 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 580 160 0 0 {name=l19 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 620 160 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 720 260 0 0 {name=l21 sig_type=std_logic lab=D4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 320 0 0 {name=MSI4
W=2
L=0.5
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
C {devices/lab_pin.sym} 480 320 0 0 {name=l22 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} 520 320 0 1 {name=l23 sig_type=std_logic lab=IIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 320 0 1 {name=MSD4
W=2
L=0.5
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
C {devices/lab_pin.sym} 760 320 0 1 {name=l24 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 720 320 0 0 {name=l25 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 720 380 0 1 {name=l26 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MU3[7:0]
W=4.24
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
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l27 sig_type=std_logic lab=8*VDDA}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l28 sig_type=std_logic lab=8*S3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MC3
W=4
L=0.7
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
C {devices/lab_pin.sym} 1220 130 0 1 {name=l31 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l32 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 1320 260 0 0 {name=l34 sig_type=std_logic lab=D3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 320 0 0 {name=MSI3
W=2
L=0.5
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
C {devices/lab_pin.sym} 1080 320 0 0 {name=l35 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l36 sig_type=std_logic lab=IIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 320 0 1 {name=MSD3
W=2
L=0.5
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
C {devices/lab_pin.sym} 1360 320 0 1 {name=l37 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l38 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l39 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MU2[3:0]
W=4.24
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
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l40 sig_type=std_logic lab=4*VDDA}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l41 sig_type=std_logic lab=4*S2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 160 0 0 {name=MC2
W=2
L=0.7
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
C {devices/lab_pin.sym} 1820 130 0 1 {name=l44 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l45 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 1920 260 0 0 {name=l47 sig_type=std_logic lab=D2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 320 0 0 {name=MSI2
W=2
L=0.5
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
C {devices/lab_pin.sym} 1680 320 0 0 {name=l48 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l49 sig_type=std_logic lab=IIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 320 0 1 {name=MSD2
W=2
L=0.5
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
C {devices/lab_pin.sym} 1960 320 0 1 {name=l50 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l51 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l52 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MU1[1:0]
W=4.24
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
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l53 sig_type=std_logic lab=2*VDDA}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l54 sig_type=std_logic lab=2*S1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 160 0 0 {name=MC1
W=1
L=0.7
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
C {devices/lab_pin.sym} 2420 130 0 1 {name=l57 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 2520 260 0 0 {name=l60 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 320 0 0 {name=MSI1
W=2
L=0.5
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
C {devices/lab_pin.sym} 2280 320 0 0 {name=l61 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l62 sig_type=std_logic lab=IIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 320 0 1 {name=MSD1
W=2
L=0.5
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
C {devices/lab_pin.sym} 2560 320 0 1 {name=l63 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l64 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2520 380 0 1 {name=l65 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MU0
W=4.24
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
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l67 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l68 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 160 0 0 {name=MC0
W=0.5
L=0.7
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
C {devices/lab_pin.sym} 3020 130 0 1 {name=l70 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l71 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 3120 260 0 0 {name=l73 sig_type=std_logic lab=D0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 320 0 0 {name=MSI0
W=2
L=0.5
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
C {devices/lab_pin.sym} 2880 320 0 0 {name=l74 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} 2920 320 0 1 {name=l75 sig_type=std_logic lab=IIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3140 320 0 1 {name=MSD0
W=2
L=0.5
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
C {devices/lab_pin.sym} 3160 320 0 1 {name=l76 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 3120 320 0 0 {name=l77 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 3120 380 0 1 {name=l78 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 480 0 1 {name=MNC[3:0]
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
C {devices/lab_pin.sym} 3620 480 0 1 {name=l79 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 3580 530 0 0 {name=l81 sig_type=std_logic lab=NO[3:0]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 580 0 1 {name=MNM[3:0]
W=4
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
C {devices/lab_pin.sym} 3580 580 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3580 610 0 0 {name=l83 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 0 0 0 {name=MUR[7:0]
W=4.24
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
C {devices/lab_pin.sym} 3920 -70 0 1 {name=l84 sig_type=std_logic lab=8*VDDA}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l85 sig_type=std_logic lab=8*SR}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l86 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 160 0 0 {name=MCR
W=4
L=0.7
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
C {devices/lab_pin.sym} 3920 130 0 1 {name=l88 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 3880 160 0 0 {name=l89 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3920 160 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 3800 300 0 0 {name=l91 sig_type=std_logic lab=NDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 480 0 0 {name=MNCR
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
C {devices/lab_pin.sym} 3880 480 0 0 {name=l92 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3920 480 0 1 {name=l93 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 3920 530 0 0 {name=l94 sig_type=std_logic lab=NR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 580 0 0 {name=MNR
W=4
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
C {devices/lab_pin.sym} 3920 580 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3920 610 0 1 {name=l96 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 0 0 0 {name=MDU[38:0]
W=4.24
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
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l129 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l130 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l131 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l132 sig_type=std_logic lab=VDDA}
