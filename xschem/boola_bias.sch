v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines, VREF, VTIG and VCAL from IREF} -240 -620 0 0 0.6 0.6 {}
T {Branch currents at tt, 3.3 V, IREF = 10 uA: every unit carries 10 uA, 107 uA from VDDA in all} -240 -560 0 0 0.3 0.3 {}

T {IREF in} -140 -470 0 0 0.3 0.3 {}
T {VBP diode} 150 -470 0 0 0.3 0.3 {}
T {VCP diode} 360 -470 0 0 0.3 0.3 {}
T {VTIG replica, 20 uA} 560 -470 0 0 0.3 0.3 {}
T {VBN diode} 950 -470 0 0 0.3 0.3 {}
T {VCN diode} 1150 -470 0 0 0.3 0.3 {}
T {Start-up} 1360 -470 0 0 0.3 0.3 {}
T {VREF, 10 uA into 165 kOhm} 1760 -470 0 0 0.3 0.3 {}
T {VCAL divider,
49 kOhm Thevenin} 2160 -470 0 0 0.3 0.3 {}

T {unit, takes IREF} -200 210 0 0 0.2 0.2 {}
T {unit cascode} -200 110 0 0 0.2 0.2 {}
T {IREF 1:1 into each line, 10 uA} -40 290 0 0 0.2 0.2 {}
T {unit, W/L 4 at L = 2} 150 -445 0 0 0.2 0.2 {}
T {cascode, unit W at L = 1} 150 -425 0 0 0.2 0.2 {}
T {diode,
W/4 of a unit} 360 -445 0 0 0.2 0.2 {}
T {VF: four units at 10 uA,
half the unit V_DS,sat} 560 -445 0 0 0.2 0.2 {}
T {eight units on VF: 20 uA,
L of the VBP unit} 780 -445 0 0 0.2 0.2 {}
T {TI replica, L of TI,
V_OV about 1.5 V} 660 300 0 0 0.2 0.2 {}
T {VTIG decoupling, 20 x 20 um} 660 350 0 0 0.2 0.2 {}
T {VCN diode, W/4 of a unit} 1160 300 0 0 0.2 0.2 {}
T {always on, eight 1/20 in
series: under 1 uA} 1440 -230 0 0 0.2 0.2 {}
T {follower into the VCN
diode, about 10 uA} 1250 -130 0 0 0.2 0.2 {}
T {quarter unit on VBN, sinks
2.5 uA when running} 1440 150 0 0 0.2 0.2 {}
T {SU stays high until VBN is up, so
it needs nothing from the IREF pin} 1360 -420 0 0 0.2 0.2 {}
T {three 55 kOhm segments} 1840 280 0 0 0.2 0.2 {}
T {pole near 300 kHz} 1960 100 0 0 0.2 0.2 {}
T {four 49 kOhm segments} 2420 60 0 0 0.2 0.2 {}
T {keeps VCAL at
VDDA/2 in AC} 2060 -170 0 0 0.2 0.2 {}
T {Bias line decoupling} -240 390 0 0 0.25 0.25 {}
T {Wire loads, estimated} 360 390 0 0 0.25 0.25 {}

N -140 0 -80 0 {lab=IREF}
N -80 0 20 0 {lab=IREF}
N 20 0 20 70 {lab=IREF}
N -80 0 -80 260 {lab=IREF}
N -80 260 -20 260 {lab=IREF}
N -20 260 180 260 {lab=IREF}
N 180 260 380 260 {lab=IREF}
N 380 260 580 260 {lab=IREF}
N -20 260 -20 200 {lab=IREF}
N 180 260 180 200 {lab=IREF}
N 380 260 380 200 {lab=IREF}
N 580 260 580 200 {lab=IREF}
N 20 130 20 150 {lab=NI}
N 20 150 20 170 {lab=NI}

N 220 -270 220 -250 {lab=PB}
N 220 -250 220 -230 {lab=PB}
N 220 -170 220 -120 {lab=VBP}
N 220 -120 220 70 {lab=VBP}
N 180 -300 160 -300 {lab=VBP}
N 160 -300 160 -120 {lab=VBP}
N 160 -120 220 -120 {lab=VBP}
N 160 -300 160 -380 {lab=VBP}
N 100 -380 160 -380 {lab=VBP}
N 160 -380 980 -380 {lab=VBP}
N 980 -380 1180 -380 {lab=VBP}
N 1180 -380 1780 -380 {lab=VBP}
N 980 -380 980 -300 {lab=VBP}
N 1180 -380 1180 -300 {lab=VBP}
N 1780 -380 1780 -300 {lab=VBP}
N 220 130 220 150 {lab=N1}
N 220 150 220 170 {lab=N1}

N 380 -300 360 -300 {lab=VCP}
N 360 -300 360 -240 {lab=VCP}
N 360 -240 420 -240 {lab=VCP}
N 420 -270 420 -240 {lab=VCP}
N 420 -240 420 -100 {lab=VCP}
N 420 -100 420 70 {lab=VCP}
N 420 -100 480 -100 {lab=VCP}
N 420 130 420 150 {lab=N2}
N 420 150 420 170 {lab=N2}

N 620 -270 620 -120 {lab=VF}
N 620 -120 620 -60 {lab=VF}
N 620 -60 620 70 {lab=VF}
N 580 -300 560 -300 {lab=VF}
N 560 -300 560 -120 {lab=VF}
N 560 -120 620 -120 {lab=VF}
N 560 -300 560 -350 {lab=VF}
N 560 -350 780 -350 {lab=VF}
N 780 -350 780 -300 {lab=VF}
N 620 130 620 150 {lab=N3}
N 620 150 620 170 {lab=N3}
N 820 -270 820 0 {lab=VTIG}
N 820 0 820 120 {lab=VTIG}
N 820 120 820 170 {lab=VTIG}
N 820 0 900 0 {lab=VTIG}
N 780 200 760 200 {lab=VTIG}
N 760 200 760 120 {lab=VTIG}
N 760 120 820 120 {lab=VTIG}
N 820 120 880 120 {lab=VTIG}

N 1020 -270 1020 -250 {lab=P1}
N 1020 -250 1020 -230 {lab=P1}
N 1020 -170 1020 0 {lab=VBN}
N 1020 0 1020 70 {lab=VBN}
N 980 200 960 200 {lab=VBN}
N 960 200 960 0 {lab=VBN}
N 960 0 1020 0 {lab=VBN}
N 1020 0 1080 0 {lab=VBN}
N 960 200 960 280 {lab=VBN}
N 960 280 1380 280 {lab=VBN}
N 1380 280 1380 100 {lab=VBN}
N 1020 130 1020 150 {lab=NB}
N 1020 150 1020 170 {lab=NB}

N 1220 -270 1220 -250 {lab=P2}
N 1220 -250 1220 -230 {lab=P2}
N 1220 -170 1220 -30 {lab=VCN}
N 1220 -30 1220 100 {lab=VCN}
N 1220 100 1220 170 {lab=VCN}
N 1180 200 1160 200 {lab=VCN}
N 1160 200 1160 100 {lab=VCN}
N 1160 100 1220 100 {lab=VCN}
N 1220 100 1280 100 {lab=VCN}
N 1300 -30 1220 -30 {lab=VCN}

N 1420 -120 1420 -60 {lab=SU}
N 1420 -60 1420 70 {lab=SU}
N 1340 -60 1420 -60 {lab=SU}

N 1820 -270 1820 -250 {lab=P3}
N 1820 -250 1820 -230 {lab=P3}
N 1820 -170 1820 0 {lab=VREF}
N 1820 0 1940 0 {lab=VREF}
N 1940 0 1940 30 {lab=VREF}
N 1940 0 2040 0 {lab=VREF}
N 1820 0 1820 160 {lab=VREF}

N 2160 -30 2160 0 {lab=VCAL}
N 2160 0 2160 30 {lab=VCAL}
N 2160 0 2240 0 {lab=VCAL}

C {devices/iopin.sym} -220 -500 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -220 -480 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -140 0 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 1080 0 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 1280 100 0 0 {name=p5 lab=VCN}
C {devices/opin.sym} 100 -380 0 1 {name=p6 lab=VBP}
C {devices/opin.sym} 480 -100 0 0 {name=p7 lab=VCP}
C {devices/opin.sym} 2040 0 0 0 {name=p8 lab=VREF}
C {devices/opin.sym} 900 0 0 0 {name=p9 lab=VTIG}
C {devices/opin.sym} 2240 0 0 0 {name=p10 lab=VCAL}

C {devices/lab_wire.sym} 20 150 0 0 {name=l1 sig_type=std_logic lab=NI}
C {devices/lab_wire.sym} 220 -250 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_wire.sym} 220 150 0 0 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 420 150 0 0 {name=l4 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 620 -60 0 0 {name=l5 sig_type=std_logic lab=VF}
C {devices/lab_wire.sym} 620 150 0 0 {name=l6 sig_type=std_logic lab=N3}
C {devices/lab_wire.sym} 1020 -250 0 0 {name=l7 sig_type=std_logic lab=P1}
C {devices/lab_wire.sym} 1020 150 0 0 {name=l8 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 1220 -250 0 0 {name=l9 sig_type=std_logic lab=P2}
C {devices/lab_wire.sym} 1820 -250 0 0 {name=l10 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l11 sig_type=std_logic lab=SU}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNIC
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
C {devices/lab_pin.sym} -20 100 0 0 {name=l20 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNI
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=MPB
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MPBC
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
C {devices/lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MN1C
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
C {devices/lab_pin.sym} 180 100 0 0 {name=l28 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 100 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 200 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 230 0 1 {name=l31 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MPC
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MN2C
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
C {devices/lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 420 100 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 230 0 1 {name=l37 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MPF[3:0]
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MN3C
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
C {devices/lab_pin.sym} 580 100 0 0 {name=l40 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 100 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MN3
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
C {devices/lab_pin.sym} 620 200 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 230 0 1 {name=l43 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=MP4[7:0]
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MNT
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
C {devices/lab_pin.sym} 820 200 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 230 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 150 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 1 {name=l48 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MP1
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MP1C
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
C {devices/lab_pin.sym} 980 -200 0 0 {name=l51 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MNBC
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
C {devices/lab_pin.sym} 980 100 0 0 {name=l53 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MNB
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
C {devices/lab_pin.sym} 1020 200 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l56 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MP2C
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
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l59 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MNC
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
C {devices/lab_pin.sym} 1220 200 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l62 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MSUP[7:0]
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l63 sig_type=std_logic lab=VDDA,SUP[6:0]}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l66 sig_type=std_logic lab=SUP[6:0],SU}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 -60 0 1 {name=MSUI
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
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MSUS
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
C {devices/lab_pin.sym} 1420 100 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l70 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MP3C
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
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l73 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l75 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 1820 220 0 0 {name=RR[3:1]
W=0.35
L=54.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l76 sig_type=std_logic lab=VREF,RR12,RR23}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l77 sig_type=std_logic lab=RR12,RR23,VSSA}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 60 0 0 {name=CR[4:1] model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 90 0 1 {name=l79 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RC[4:1]
W=0.35
L=48.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l80 sig_type=std_logic lab=VDDA,RC12,VCAL,RC34}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l81 sig_type=std_logic lab=RC12,VCAL,RC34,VSSA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -60 0 0 {name=CCB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -90 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 60 0 0 {name=CCA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 90 0 1 {name=l84 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/cap_mim_m3_1.sym} -220 480 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -220 450 0 0 {name=l90 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -220 510 0 0 {name=l91 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 480 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 450 0 0 {name=l92 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 510 0 0 {name=l93 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 480 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 510 0 0 {name=l95 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 480 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 450 0 0 {name=l96 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 140 510 0 0 {name=l97 sig_type=std_logic lab=VSSA}

C {devices/capa.sym} 380 480 0 0 {name=CWI m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 380 450 0 0 {name=l98 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 510 0 0 {name=l99 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 480 480 0 0 {name=CWBP m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 480 450 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 510 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 580 480 0 0 {name=CWCP m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 580 450 0 0 {name=l102 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 580 510 0 0 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 680 480 0 0 {name=CWBN m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 450 0 0 {name=l104 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 510 0 0 {name=l105 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 780 480 0 0 {name=CWCN m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 780 450 0 0 {name=l106 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 780 510 0 0 {name=l107 sig_type=std_logic lab=VSSA}
