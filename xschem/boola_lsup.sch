v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDD to VDDA level shifter} -780 -440 0 0 0.6 0.6 {}
T {OUT follows IN at VDDA levels and OUTB is its complement.
The latch draws current only while it switches.} -780 -380 0 0 0.25 0.25 {}

T {Input inverter, VDDD} -700 -200 0 0 0.35 0.35 {}
T {L = 0.5 cuts
leakage when hot} -460 -110 0 0 0.2 0.2 {}

T {Cross-coupled latch, VDDA} -180 -300 0 0 0.35 0.35 {}
T {long and narrow,
loses to MNL} -260 -150 0 0 0.2 0.2 {}
T {long and narrow,
loses to MNR} 160 -150 0 0 0.2 0.2 {}
T {input pair, W = 4 wins
at VDDD 1.62 V, VDDA 3.6 V} -340 140 0 0 0.2 0.2 {}

T {Output buffers, VDDA} 320 -330 0 0 0.35 0.35 {}
T {each drives a switch
gate in a few ns} 480 -30 0 0 0.2 0.2 {}

T {Wire load estimate} -780 380 0 0 0.35 0.35 {}

N -780 0 -680 0 {lab=IN}
N -680 0 -640 0 {lab=IN}
N -640 -60 -620 -60 {lab=IN}
N -640 -60 -640 0 {lab=IN}
N -640 0 -640 60 {lab=IN}
N -640 60 -620 60 {lab=IN}
N -680 0 -680 200 {lab=IN}
N -680 200 -200 200 {lab=IN}
N -200 200 -200 100 {lab=IN}
N -200 100 -160 100 {lab=IN}

N -580 -30 -580 0 {lab=INB}
N -580 0 -580 30 {lab=INB}
N -580 0 -520 0 {lab=INB}
N -520 0 -520 240 {lab=INB}
N -520 240 200 240 {lab=INB}
N 200 240 200 100 {lab=INB}
N 200 100 160 100 {lab=INB}

N -120 -70 -120 -20 {lab=XB}
N -120 -20 -120 40 {lab=XB}
N -120 40 -120 70 {lab=XB}
N 120 -70 120 -40 {lab=X}
N 120 -40 120 70 {lab=X}

N -80 -100 -40 -100 {lab=X}
N -40 -100 -40 -40 {lab=X}
N -40 -40 120 -40 {lab=X}
N 80 -100 40 -100 {lab=XB}
N 40 -100 40 -20 {lab=XB}
N 40 -20 -120 -20 {lab=XB}

N 120 -40 360 -40 {lab=X}
N 360 -40 360 -100 {lab=X}
N 360 -100 360 -220 {lab=X}
N 360 -220 380 -220 {lab=X}
N 360 -100 380 -100 {lab=X}
N 420 -190 420 -160 {lab=OUTB}
N 420 -160 420 -130 {lab=OUTB}
N 420 -160 540 -160 {lab=OUTB}

N -120 40 360 40 {lab=XB}
N 360 40 360 140 {lab=XB}
N 360 140 360 260 {lab=XB}
N 360 140 380 140 {lab=XB}
N 360 260 380 260 {lab=XB}
N 420 170 420 200 {lab=OUT}
N 420 200 420 230 {lab=OUT}
N 420 200 540 200 {lab=OUT}

C {devices/iopin.sym} -760 -300 0 1 {name=p1 lab=VDDD}
C {devices/iopin.sym} -760 -270 0 1 {name=p2 lab=VSSD}
C {devices/iopin.sym} -760 -240 0 1 {name=p3 lab=VDDA}
C {devices/iopin.sym} -760 -210 0 1 {name=p4 lab=VSSA}
C {devices/ipin.sym} -780 0 0 0 {name=p5 lab=IN}
C {devices/opin.sym} 540 200 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} 540 -160 0 0 {name=p7 lab=OUTB}
C {devices/lab_wire.sym} -520 0 0 0 {name=l27 sig_type=std_logic lab=INB}
C {devices/lab_wire.sym} 360 -40 0 0 {name=l28 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 360 40 0 0 {name=l29 sig_type=std_logic lab=XB}

C {sky130_fd_pr/pfet_01v8.sym} -600 -60 0 0 {name=MPI
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -580 -90 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -580 -60 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 60 0 0 {name=MNI
W=0.65
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -580 60 0 1 {name=l3 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} -580 90 0 1 {name=l4 sig_type=std_logic lab=VSSD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -100 0 1 {name=MPL
W=0.5
L=1.5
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
C {devices/lab_pin.sym} -120 -130 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MPR
W=0.5
L=1.5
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
C {devices/lab_pin.sym} 120 -130 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 100 0 0 {name=MNL
W=4
L=0.5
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
C {devices/lab_pin.sym} -120 100 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -120 130 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 100 0 1 {name=MNR
W=4
L=0.5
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
C {devices/lab_pin.sym} 120 100 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 130 0 0 {name=l12 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -220 0 0 {name=MPOB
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
C {devices/lab_pin.sym} 420 -250 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MNOB
W=1
L=0.5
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
C {devices/lab_pin.sym} 420 -100 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 140 0 0 {name=MPO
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
C {devices/lab_pin.sym} 420 110 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 140 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 260 0 0 {name=MNO
W=1
L=0.5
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
C {devices/lab_pin.sym} 420 260 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 290 0 1 {name=l20 sig_type=std_logic lab=VSSA}

C {devices/capa.sym} -760 460 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -760 430 0 1 {name=l21 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -760 490 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -640 460 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -640 430 0 1 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -640 490 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -520 460 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -520 430 0 1 {name=l25 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -520 490 0 1 {name=l26 sig_type=std_logic lab=VSSA}
