v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current conveyor: Miller OTA and M_S} -560 -820 0 0 0.6 0.6 {}
T {Branch currents at tt, 3.3 V, zero input: I_S = 165 uA in M_S, 160 uA in the sink} -560 -760 0 0 0.3 0.3 {}
T {SENSE side} -460 -700 0 0 0.4 0.4 {}
T {VREF side} 300 -700 0 0 0.4 0.4 {}

T {PMOS mirror load} -560 -590 0 0 0.25 0.25 {}
T {three units wide, 30 uA} -560 -560 0 0 0.2 0.2 {}
T {unit cascode} -560 -480 0 0 0.2 0.2 {}
T {pair VDS 0.2 V, VCAS feed
saturated at 3.0 V} -560 -360 0 0 0.2 0.2 {}
T {10 uA a side, W/L 40, wide for a
high gm in the Cc path} -560 -260 0 0 0.2 0.2 {}
T {unit, 10 uA} -560 20 0 0 0.2 0.2 {}
T {unit cascode} -560 -100 0 0 0.2 0.2 {}
T {half unit, 5 uA} -560 -70 0 0 0.2 0.2 {}
T {Tail, 10 uA a side; the half units feed the replica} -470 80 0 0 0.25 0.25 {}
T {degeneration 2 x 10 kOhm,
sets gm1 and so the unity gain} -90 -100 0 0 0.2 0.2 {}
T {VCAS feed, 10 uA} -100 -680 0 0 0.2 0.2 {}
T {VCAS tracks the replica
of the common source nodes} -100 -655 0 0 0.2 0.2 {}

T {Compensation from IIN to the
VREF-side cascode node, so no
capacitor ties SG to IIN} 420 -380 0 0 0.2 0.2 {}
T {two halves of Cc, 27 x 27 um each} 420 -130 0 0 0.2 0.2 {}

T {M_S, four copy stacks} 740 -700 0 0 0.25 0.25 {}
T {W/L 16 a stack, L = 2.5 as on the
split copies, 4x their area for match} 1160 -580 0 0 0.2 0.2 {}
T {cascode, as on the copies} 1160 -470 0 0 0.2 0.2 {}
T {I_B0 = 160 uA, 16 sink units of 10 uA} 820 -110 0 0 0.25 0.25 {}
T {unit W/L, 4x area for match} 820 30 0 0 0.2 0.2 {}
T {unit cascode, W/L kept} 820 -70 0 0 0.2 0.2 {}

N -180 -530 -180 -510 {lab=PL1}
N -180 -510 -180 -490 {lab=PL1}
N -180 -430 -180 -400 {lab=DG}
N -180 -400 -180 -370 {lab=DG}
N -180 -400 -260 -400 {lab=DG}
N -260 -400 -260 -480 {lab=DG}
N -260 -480 -260 -560 {lab=DG}
N -260 -560 -220 -560 {lab=DG}
N -260 -560 -260 -610 {lab=DG}
N -260 -610 220 -610 {lab=DG}
N 220 -610 220 -560 {lab=DG}
N -180 -310 -180 -280 {lab=NC1}
N -180 -280 -180 -250 {lab=NC1}
N -180 -190 -180 -150 {lab=CS1}
N -180 -150 -180 -110 {lab=CS1}
N -180 -150 -100 -150 {lab=CS1}
N -100 -150 -70 -150 {lab=CS1}
N -180 -50 -180 -30 {lab=T1}
N -180 -30 -180 -10 {lab=T1}
N -360 -50 -360 -30 {lab=H1}
N -360 -30 -360 -10 {lab=H1}
N -300 -220 -220 -220 {lab=SENSE}

N 180 -530 180 -510 {lab=PL2}
N 180 -510 180 -490 {lab=PL2}
N 180 -430 180 -400 {lab=SG}
N 180 -400 180 -370 {lab=SG}
N 180 -310 180 -280 {lab=NC2}
N 180 -280 180 -250 {lab=NC2}
N 180 -190 180 -150 {lab=CS2}
N 180 -150 180 -110 {lab=CS2}
N 180 -150 100 -150 {lab=CS2}
N 100 -150 70 -150 {lab=CS2}
N 180 -50 180 -30 {lab=T2}
N 180 -30 180 -10 {lab=T2}
N 360 -50 360 -30 {lab=H2}
N 360 -30 360 -10 {lab=H2}
N 300 -220 220 -220 {lab=VREF}

N -10 -150 0 -150 {lab=RD1}
N 0 -150 10 -150 {lab=RD1}

N -100 -290 -60 -290 {lab=VCAS}
N -60 -290 -30 -290 {lab=VCAS}
N -30 -290 0 -290 {lab=VCAS}
N 0 -290 60 -290 {lab=VCAS}
N 60 -290 100 -290 {lab=VCAS}
N -60 -260 -60 -290 {lab=VCAS}
N 60 -260 60 -290 {lab=VCAS}
N 0 -370 0 -290 {lab=VCAS}
N 0 -470 0 -450 {lab=PD}
N 0 -450 0 -430 {lab=PD}

N 180 -280 480 -280 {lab=NC2}
N 480 -280 560 -280 {lab=NC2}
N 480 -280 480 -250 {lab=NC2}
N 560 -280 560 -250 {lab=NC2}
N 480 -190 480 -160 {lab=IIN}
N 480 -160 560 -160 {lab=IIN}
N 560 -190 560 -160 {lab=IIN}
N 560 -160 780 -160 {lab=IIN}

N 180 -400 640 -400 {lab=SG}
N 640 -400 640 -610 {lab=SG}
N 640 -400 680 -400 {lab=SG}
N 640 -610 740 -610 {lab=SG}
N 740 -610 840 -610 {lab=SG}
N 840 -610 940 -610 {lab=SG}
N 940 -610 1040 -610 {lab=SG}
N 740 -610 740 -560 {lab=SG}
N 840 -610 840 -560 {lab=SG}
N 940 -610 940 -560 {lab=SG}
N 1040 -610 1040 -560 {lab=SG}
N 780 -530 780 -510 {lab=SD}
N 780 -510 780 -490 {lab=SD}
N 880 -530 880 -510 {lab=SD}
N 880 -510 880 -490 {lab=SD}
N 980 -530 980 -510 {lab=SD}
N 980 -510 980 -490 {lab=SD}
N 1080 -530 1080 -510 {lab=SD}
N 1080 -510 1080 -490 {lab=SD}
N 780 -510 880 -510 {lab=SD}
N 880 -510 980 -510 {lab=SD}
N 980 -510 1080 -510 {lab=SD}
N 780 -430 780 -380 {lab=IIN}
N 880 -430 880 -380 {lab=IIN}
N 980 -430 980 -380 {lab=IIN}
N 1080 -430 1080 -380 {lab=IIN}
N 780 -380 880 -380 {lab=IIN}
N 880 -380 980 -380 {lab=IIN}
N 980 -380 1080 -380 {lab=IIN}
N 780 -380 780 -160 {lab=IIN}
N 780 -160 780 -90 {lab=IIN}
N 780 -160 900 -160 {lab=IIN}
N 780 -30 780 -10 {lab=B[16:1]}
N 780 -10 780 10 {lab=B[16:1]}

C {devices/iopin.sym} -540 -680 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -540 -660 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -540 -640 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -540 -620 0 0 {name=p4 lab=VCN}
C {devices/ipin.sym} -480 -680 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -480 -660 0 0 {name=p6 lab=VCP}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=SENSE}
C {devices/ipin.sym} 300 -220 0 1 {name=p8 lab=VREF}
C {devices/opin.sym} 680 -400 0 0 {name=p9 lab=SG}
C {devices/iopin.sym} 900 -160 0 0 {name=p10 lab=IIN}

C {devices/lab_wire.sym} -180 -510 0 0 {name=l1 sig_type=std_logic lab=PL1}
C {devices/lab_wire.sym} -260 -480 0 0 {name=l2 sig_type=std_logic lab=DG}
C {devices/lab_wire.sym} -180 -280 0 0 {name=l3 sig_type=std_logic lab=NC1}
C {devices/lab_wire.sym} -140 -150 0 0 {name=l4 sig_type=std_logic lab=CS1}
C {devices/lab_wire.sym} -180 -30 0 0 {name=l5 sig_type=std_logic lab=T1}
C {devices/lab_wire.sym} -360 -30 0 0 {name=l6 sig_type=std_logic lab=H1}
C {devices/lab_wire.sym} 180 -510 0 1 {name=l7 sig_type=std_logic lab=PL2}
C {devices/lab_wire.sym} 140 -150 0 1 {name=l8 sig_type=std_logic lab=CS2}
C {devices/lab_wire.sym} 180 -30 0 1 {name=l9 sig_type=std_logic lab=T2}
C {devices/lab_wire.sym} 360 -30 0 1 {name=l10 sig_type=std_logic lab=H2}
C {devices/lab_wire.sym} 0 -150 0 0 {name=l11 sig_type=std_logic lab=RD1}
C {devices/lab_wire.sym} -30 -290 0 0 {name=l12 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 0 -450 0 1 {name=l13 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 880 -510 0 0 {name=l14 sig_type=std_logic lab=SD}
C {devices/lab_wire.sym} 780 -10 0 1 {name=l15 sig_type=std_logic lab=B[16:1]}
C {devices/lab_wire.sym} 180 -280 0 1 {name=l16 sig_type=std_logic lab=NC2}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -560 0 0 {name=ML1
W=24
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
C {devices/lab_pin.sym} -180 -590 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -180 -560 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -460 0 0 {name=ML1C
W=24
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
C {devices/lab_pin.sym} -220 -460 0 0 {name=l22 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -180 -460 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -340 0 0 {name=MC1
W=60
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
C {devices/lab_pin.sym} -220 -340 0 0 {name=l24 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -180 -340 0 1 {name=l25 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -220 0 0 {name=MI1
W=40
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
C {devices/lab_pin.sym} -180 -220 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -80 0 0 {name=MT1C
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
C {devices/lab_pin.sym} -220 -80 0 0 {name=l27 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 20 0 0 {name=MT1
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
C {devices/lab_pin.sym} -220 20 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -180 20 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -180 50 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 -80 0 0 {name=MH1C
W=2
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
C {devices/lab_pin.sym} -400 -80 0 0 {name=l32 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -360 -80 0 1 {name=l33 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 20 0 0 {name=MH1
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -400 20 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -360 20 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -360 50 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -360 -110 0 1 {name=l110 sig_type=std_logic lab=CSR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 -260 0 1 {name=MD1
W=3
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
C {devices/lab_pin.sym} -100 -260 0 0 {name=l37 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l112 sig_type=std_logic lab=CSR}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -560 0 1 {name=ML2
W=24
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
C {devices/lab_pin.sym} 180 -590 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -460 0 1 {name=ML2C
W=24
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
C {devices/lab_pin.sym} 220 -460 0 1 {name=l42 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -340 0 1 {name=MC2
W=60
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
C {devices/lab_pin.sym} 220 -340 0 1 {name=l44 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l45 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -220 0 1 {name=MI2
W=40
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
C {devices/lab_pin.sym} 180 -220 0 0 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -80 0 1 {name=MT2C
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=l47 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 20 0 1 {name=MT2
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
C {devices/lab_pin.sym} 220 20 0 1 {name=l49 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 20 0 0 {name=l50 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 180 50 0 0 {name=l51 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -80 0 1 {name=MH2C
W=2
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
C {devices/lab_pin.sym} 400 -80 0 1 {name=l52 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l53 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 20 0 1 {name=MH2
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 20 0 1 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 20 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 360 50 0 0 {name=l56 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 360 -110 0 0 {name=l111 sig_type=std_logic lab=CSR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -260 0 0 {name=MD2
W=3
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
C {devices/lab_pin.sym} 100 -260 0 1 {name=l57 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l113 sig_type=std_logic lab=CSR}

C {sky130_fd_pr/res_high_po.sym} -40 -150 3 0 {name=RD1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -40 -130 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 40 -150 3 0 {name=RD2
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -130 0 1 {name=l59 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -500 0 0 {name=MPD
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
C {devices/lab_pin.sym} -40 -500 0 0 {name=l60 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 0 -500 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -400 0 0 {name=MPDC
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
C {devices/lab_pin.sym} -40 -400 0 0 {name=l63 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 0 -400 0 1 {name=l64 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -220 2 0 {name=CC1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -220 2 0 {name=CC2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -560 0 0 {name=MS1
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
C {devices/lab_pin.sym} 780 -590 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 -560 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -460 0 0 {name=MS1C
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
C {devices/lab_pin.sym} 740 -460 0 0 {name=l72 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 780 -460 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -560 0 0 {name=MS2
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
C {devices/lab_pin.sym} 880 -590 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -560 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -460 0 0 {name=MS2C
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
C {devices/lab_pin.sym} 840 -460 0 0 {name=l76 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 880 -460 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -560 0 0 {name=MS3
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
C {devices/lab_pin.sym} 980 -590 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 980 -560 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -460 0 0 {name=MS3C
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
C {devices/lab_pin.sym} 940 -460 0 0 {name=l80 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 980 -460 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -560 0 0 {name=MS4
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
C {devices/lab_pin.sym} 1080 -590 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1080 -560 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -460 0 0 {name=MS4C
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
C {devices/lab_pin.sym} 1040 -460 0 0 {name=l84 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l85 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -60 0 0 {name=MBC[16:1]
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
C {devices/lab_pin.sym} 740 -60 0 0 {name=l86 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 40 0 0 {name=MB[16:1]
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
C {devices/lab_pin.sym} 740 40 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 780 40 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 70 0 1 {name=l90 sig_type=std_logic lab=VSSA}

T {VCAS replica} 1300 -340 0 0 0.25 0.25 {}
T {The VCAS diodes return to this copy of the
pair's source node on VREF, 5 uA at the pair's
density. Returned to CS1 and CS2, VCAS carried
half of SENSE, and MC2 turned it into current
into SG wherever Cc holds NC2 (above 10 MHz):
a flat -5 dB of loop gain past -180 deg.} 1300 -300 0 0 0.2 0.2 {}
T {half unit, 5 uA, with MH1 and MH2} 1400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -220 0 0 {name=MR
W=20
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
C {devices/lab_pin.sym} 1360 -250 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l122 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1360 -190 0 1 {name=l124 sig_type=std_logic lab=CSR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -80 0 0 {name=MH3C
W=2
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
C {devices/lab_pin.sym} 1360 -110 0 1 {name=l125 sig_type=std_logic lab=CSR}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l126 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 20 0 0 {name=MH3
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l128 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1360 20 0 1 {name=l129 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1360 50 0 1 {name=l130 sig_type=std_logic lab=VSSA}
N 1360 -50 1360 -30 {lab=H3}
N 1360 -30 1360 -10 {lab=H3}
C {devices/lab_wire.sym} 1360 -30 0 1 {name=l150 sig_type=std_logic lab=H3}
T {Cascode feeds} 1640 -340 0 0 0.25 0.25 {}
T {Two 10 uA units a side bring MC1 and MC2 to
30 uA. The gm at NC2 sets the pole of Cc into
NC2, which must sit above the crossover of the
local loop through Cc, MC2, SG and M_S. At 10 uA
it sat below, and IIN rang near 18 MHz.} 1640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -80 0 0 {name=MCF1C[2:1]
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
C {devices/lab_pin.sym} 1700 -110 0 1 {name=l131 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 1660 -80 0 0 {name=l132 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1700 -80 0 1 {name=l133 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 20 0 0 {name=MCF1[2:1]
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
C {devices/lab_pin.sym} 1660 20 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1700 20 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l136 sig_type=std_logic lab=VSSA}
N 1700 -50 1700 -30 {lab=CF1[2:1]}
N 1700 -30 1700 -10 {lab=CF1[2:1]}
C {devices/lab_wire.sym} 1700 -30 0 1 {name=l151 sig_type=std_logic lab=CF1[2:1]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -80 0 0 {name=MCF2C[2:1]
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
C {devices/lab_pin.sym} 1840 -110 0 1 {name=l137 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=l138 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1840 -80 0 1 {name=l139 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 20 0 0 {name=MCF2[2:1]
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
C {devices/lab_pin.sym} 1800 20 0 0 {name=l140 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1840 20 0 1 {name=l141 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1840 50 0 1 {name=l142 sig_type=std_logic lab=VSSA}
N 1840 -50 1840 -30 {lab=CF2[2:1]}
N 1840 -30 1840 -10 {lab=CF2[2:1]}
C {devices/lab_wire.sym} 1840 -30 0 1 {name=l152 sig_type=std_logic lab=CF2[2:1]}
T {unit cascode} 1640 -130 0 0 0.2 0.2 {}
T {unit, 10 uA} 1640 70 0 0 0.2 0.2 {}
