v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, SR latch and VDDD output} -560 -560 0 0 0.6 0.6 {}
T {Dynamic only: 0.9 uA from VDDA per 1 MHz strobe at tt, no static current} -560 -500 0 0 0.3 0.3 {}
T {The switches are open while the pair evaluates and close only after the reset, so the channel
charge of the pair stays on CGP and CGN and never reaches the 200 kOhm RCAL node.} -560 -460 0 0 0.2 0.2 {}

T {StrongARM, VDDA} -100 -400 0 0 0.3 0.3 {}
T {reset, 1 ns precharge} -300 -370 0 0 0.2 0.2 {}
T {latch, L = 1 for offset} -60 -350 0 0 0.2 0.2 {}
T {input pair WL = 72,
offset under 2 mV sigma} -560 -30 0 0 0.2 0.2 {}
T {tail switch} 20 100 0 0 0.2 0.2 {}
T {sampled inputs, 0.5 pF
holds the sample} -560 -110 0 0 0.2 0.2 {}
T {small, little injection} -560 90 0 0 0.2 0.2 {}
T {output inverters, VDDA,
equal load on OM and OP} 460 -370 0 0 0.2 0.2 {}

T {NOR latch, VDDA} -100 160 0 0 0.3 0.3 {}
T {stacked pull-up, 2x} -560 250 0 0 0.2 0.2 {}
T {minimum NOR} -560 490 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -220 395 0 0 {name=l19 sig_type=std_logic lab=QB}
C {devices/lab_wire.sym} 220 365 0 1 {name=l9a sig_type=std_logic lab=Q}

T {Output to VDDD} 580 220 0 0 0.3 0.3 {}
T {5 V gate sees VDDA} 560 460 0 0 0.2 0.2 {}
T {output drive, 1.8 V devices} 720 460 0 0 0.2 0.2 {}

T {Clock buffer and switch timing, VDDA} -460 480 0 0 0.3 0.3 {}
T {CLKE runs the tail and the resets. SW opens on CLK itself and closes
four inverter delays after CLK falls.} -460 850 0 0 0.2 0.2 {}
T {L = 1, lets SW open first} -460 760 0 0 0.2 0.2 {}
T {drives tail and resets} -300 760 0 0 0.2 0.2 {}
T {L = 2 delay, reset ends first} -140 760 0 0 0.2 0.2 {}
T {NOR: SW = not (CLK or CLKD)
pull-up 2 in series} 340 830 0 0 0.2 0.2 {}
T {Wire loads, estimated} -560 940 0 0 0.25 0.25 {}

N -120 -270 -120 -250 {lab=OM}
N -120 -250 -120 -210 {lab=OM}
N -240 -270 -240 -250 {lab=OM}
N -380 -250 -240 -250 {lab=OM}
N -240 -250 -120 -250 {lab=OM}
N -120 -250 80 -250 {lab=OM}
N 80 -300 80 -250 {lab=OM}
N 80 -250 80 -180 {lab=OM}
N 120 -270 120 -230 {lab=OP}
N 120 -230 120 -210 {lab=OP}
N 240 -270 240 -230 {lab=OP}
N 380 -230 240 -230 {lab=OP}
N 240 -230 120 -230 {lab=OP}
N 120 -230 -80 -230 {lab=OP}
N -80 -300 -80 -230 {lab=OP}
N -80 -230 -80 -180 {lab=OP}

N -120 -150 -120 -120 {lab=DP}
N -120 -120 -120 -90 {lab=DP}
N -240 -130 -240 -120 {lab=DP}
N -240 -120 -120 -120 {lab=DP}
N 120 -150 120 -120 {lab=DN}
N 120 -120 120 -90 {lab=DN}
N 240 -130 240 -120 {lab=DN}
N 240 -120 120 -120 {lab=DN}
N -120 -30 -120 0 {lab=CS}
N -120 0 -60 0 {lab=CS}
N -60 0 0 0 {lab=CS}
N 0 0 120 0 {lab=CS}
N 120 -30 120 0 {lab=CS}
N 0 0 0 30 {lab=CS}

N -280 -10 -280 -60 {lab=GP}
N -280 -60 -220 -60 {lab=GP}
N -220 -60 -160 -60 {lab=GP}
N -220 -60 -220 -50 {lab=GP}
N -280 50 -280 70 {lab=INP}
N -360 70 -280 70 {lab=INP}
N 280 -10 280 -60 {lab=GN}
N 280 -60 220 -60 {lab=GN}
N 220 -60 160 -60 {lab=GN}
N 220 -60 220 -50 {lab=GN}
N 280 50 280 70 {lab=INN}
N 360 70 280 70 {lab=INN}

N -380 -300 -380 -250 {lab=OM}
N -380 -250 -380 -200 {lab=OM}
N -420 -270 -420 -250 {lab=SET}
N -420 -250 -420 -230 {lab=SET}
N -420 -250 -480 -250 {lab=SET}
N -480 -250 -480 220 {lab=SET}
N -480 220 -320 220 {lab=SET}
N -480 220 -480 440 {lab=SET}
N -480 440 -320 440 {lab=SET}
N 380 -300 380 -230 {lab=OP}
N 380 -230 380 -200 {lab=OP}
N 420 -270 420 -250 {lab=RESET}
N 420 -250 420 -230 {lab=RESET}
N 420 -250 480 -250 {lab=RESET}
N 480 -250 480 220 {lab=RESET}
N 480 220 320 220 {lab=RESET}
N 480 220 480 440 {lab=RESET}
N 480 440 320 440 {lab=RESET}

N -280 250 -280 270 {lab=SQB}
N -280 270 -280 290 {lab=SQB}
N -280 350 -280 395 {lab=QB}
N -280 395 -280 410 {lab=QB}
N -280 395 -220 395 {lab=QB}
N -220 395 -160 395 {lab=QB}
N -160 395 -160 410 {lab=QB}
N -160 395 120 395 {lab=QB}
N -240 320 -120 320 {lab=Q}
N -120 320 -120 365 {lab=Q}
N -120 365 -120 440 {lab=Q}
N 280 250 280 270 {lab=SQ}
N 280 270 280 290 {lab=SQ}
N 280 350 280 365 {lab=Q}
N 280 365 280 410 {lab=Q}
N 280 365 220 365 {lab=Q}
N 220 365 160 365 {lab=Q}
N 160 365 160 410 {lab=Q}
N 160 365 -120 365 {lab=Q}
N 240 320 120 320 {lab=QB}
N 120 320 120 395 {lab=QB}
N 120 395 120 440 {lab=QB}

N 280 365 580 365 {lab=Q}
N 580 320 580 365 {lab=Q}
N 580 365 580 420 {lab=Q}
N 620 350 620 370 {lab=QD}
N 620 370 620 390 {lab=QD}
N 620 370 720 370 {lab=QD}
N 720 320 720 370 {lab=QD}
N 720 370 720 420 {lab=QD}
N 760 350 760 370 {lab=CMP}
N 760 370 760 390 {lab=CMP}
N 760 370 840 370 {lab=CMP}

N -480 650 -460 650 {lab=CLK}
N -460 650 -420 650 {lab=CLK}
N -460 650 -460 520 {lab=CLK}
N -460 520 240 520 {lab=CLK}
N 240 520 240 550 {lab=CLK}
N 240 550 280 550 {lab=CLK}
N 240 550 240 770 {lab=CLK}
N 240 770 280 770 {lab=CLK}
N -420 600 -420 650 {lab=CLK}
N -420 650 -420 700 {lab=CLK}
N -380 630 -380 650 {lab=CLKB}
N -380 650 -380 670 {lab=CLKB}
N -380 650 -260 650 {lab=CLKB}
N -260 600 -260 650 {lab=CLKB}
N -260 650 -260 700 {lab=CLKB}
N -220 630 -220 650 {lab=CLKE}
N -220 650 -220 670 {lab=CLKE}
N -220 650 -100 650 {lab=CLKE}
N -100 600 -100 650 {lab=CLKE}
N -100 650 -100 700 {lab=CLKE}
N -60 630 -60 650 {lab=CLKF}
N -60 650 -60 670 {lab=CLKF}
N -60 650 60 650 {lab=CLKF}
N 60 600 60 650 {lab=CLKF}
N 60 650 60 700 {lab=CLKF}
N 100 630 100 650 {lab=CLKD}
N 100 650 100 670 {lab=CLKD}
N 100 650 200 650 {lab=CLKD}
N 200 650 280 650 {lab=CLKD}
N 200 650 200 860 {lab=CLKD}
N 200 860 380 860 {lab=CLKD}
N 380 860 380 770 {lab=CLKD}
N 380 770 400 770 {lab=CLKD}
N 320 580 320 600 {lab=NORM}
N 320 600 320 620 {lab=NORM}
N 320 680 320 710 {lab=SW}
N 320 710 320 740 {lab=SW}
N 320 710 440 710 {lab=SW}
N 440 710 440 740 {lab=SW}
N 440 710 520 710 {lab=SW}

C {devices/iopin.sym} -540 -380 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -540 -360 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} -540 -340 0 1 {name=p3 lab=VDDD}
C {devices/iopin.sym} -540 -320 0 1 {name=p4 lab=VSSD}
C {devices/ipin.sym} -360 70 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 360 70 0 1 {name=p6 lab=INN}
C {devices/ipin.sym} -480 650 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} 840 370 0 0 {name=p8 lab=CMP}

C {devices/lab_wire.sym} -180 -250 0 0 {name=l1 sig_type=std_logic lab=OM}
C {devices/lab_wire.sym} 180 -230 0 1 {name=l2 sig_type=std_logic lab=OP}
C {devices/lab_wire.sym} -180 -120 0 0 {name=l3 sig_type=std_logic lab=DP}
C {devices/lab_wire.sym} 180 -120 0 1 {name=l4 sig_type=std_logic lab=DN}
C {devices/lab_wire.sym} -60 0 0 0 {name=l5 sig_type=std_logic lab=CS}
C {devices/lab_wire.sym} -220 -60 0 0 {name=l6 sig_type=std_logic lab=GP}
C {devices/lab_wire.sym} 220 -60 0 1 {name=l7 sig_type=std_logic lab=GN}
C {devices/lab_wire.sym} -420 -250 0 0 {name=l8 sig_type=std_logic lab=SET}
C {devices/lab_wire.sym} 420 -250 0 1 {name=l9 sig_type=std_logic lab=RESET}
C {devices/lab_wire.sym} -280 270 0 0 {name=l10 sig_type=std_logic lab=SQB}
C {devices/lab_wire.sym} 280 270 0 1 {name=l11 sig_type=std_logic lab=SQ}
C {devices/lab_wire.sym} 620 370 0 0 {name=l12 sig_type=std_logic lab=QD}
C {devices/lab_wire.sym} -380 650 0 0 {name=l13 sig_type=std_logic lab=CLKB}
C {devices/lab_wire.sym} -220 650 0 0 {name=l14 sig_type=std_logic lab=CLKE}
C {devices/lab_wire.sym} -60 650 0 0 {name=l15 sig_type=std_logic lab=CLKF}
C {devices/lab_wire.sym} 100 650 0 0 {name=l16 sig_type=std_logic lab=CLKD}
C {devices/lab_wire.sym} 320 600 0 1 {name=l17 sig_type=std_logic lab=NORM}
C {devices/lab_pin.sym} 520 710 0 1 {name=l18 sig_type=std_logic lab=SW}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -300 0 1 {name=ML1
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -180 0 1 {name=ML3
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
C {devices/lab_pin.sym} -120 -180 0 0 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -60 0 0 {name=MI1
W=18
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
C {devices/lab_pin.sym} -120 -60 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -300 0 0 {name=MR2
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l24 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} -240 -330 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -240 -300 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -160 0 0 {name=MR1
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -280 -160 0 0 {name=l27 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} -240 -190 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -240 -160 0 1 {name=l29 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=ML2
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -180 0 0 {name=ML4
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
C {devices/lab_pin.sym} 120 -180 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -60 0 1 {name=MI2
W=18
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
C {devices/lab_pin.sym} 120 -60 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -300 0 1 {name=MR3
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l34 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -160 0 1 {name=MR4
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l37 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 240 -190 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l39 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 60 0 0 {name=MT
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
C {devices/lab_pin.sym} -40 60 0 0 {name=l40 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 0 60 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 0 90 0 1 {name=l42 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 20 0 0 {name=MSP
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
C {devices/lab_pin.sym} -320 20 0 0 {name=l43 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} -280 20 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 -20 0 0 {name=CGP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -220 10 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 20 0 1 {name=MSN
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
C {devices/lab_pin.sym} 320 20 0 1 {name=l46 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 280 20 0 0 {name=l47 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -20 0 0 {name=CGN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l48 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -300 0 1 {name=MBP1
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -420 -330 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -200 0 1 {name=MBN1
W=0.5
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
C {devices/lab_pin.sym} -420 -200 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -420 -170 0 0 {name=l53 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MBP2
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MBN2
W=0.5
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
C {devices/lab_pin.sym} 420 -200 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l57 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 220 0 0 {name=MSP3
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
C {devices/lab_pin.sym} -280 190 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 220 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 320 0 1 {name=MSP4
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
C {devices/lab_pin.sym} -280 320 0 0 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 440 0 0 {name=MSN3
W=0.5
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
C {devices/lab_pin.sym} -280 440 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -280 470 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 440 0 1 {name=MSN4
W=0.5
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
C {devices/lab_pin.sym} -160 440 0 0 {name=l65 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -160 470 0 0 {name=l66 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 220 0 1 {name=MSP1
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
C {devices/lab_pin.sym} 280 190 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 220 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 320 0 0 {name=MSP2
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
C {devices/lab_pin.sym} 280 320 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 440 0 1 {name=MSN1
W=0.5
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
C {devices/lab_pin.sym} 280 440 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 280 470 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 440 0 0 {name=MSN2
W=0.5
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
C {devices/lab_pin.sym} 160 440 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 160 470 0 1 {name=l73 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 320 0 0 {name=MDP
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
C {devices/lab_pin.sym} 620 290 0 1 {name=l74 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 620 320 0 1 {name=l75 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 420 0 0 {name=MDN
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
C {devices/lab_pin.sym} 620 420 0 1 {name=l76 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 620 450 0 1 {name=l77 sig_type=std_logic lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 740 320 0 0 {name=MOP
W=2
L=0.15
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
C {devices/lab_pin.sym} 760 290 0 1 {name=l78 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 760 320 0 1 {name=l79 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 420 0 0 {name=MON
W=1
L=0.15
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
C {devices/lab_pin.sym} 760 420 0 1 {name=l80 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 760 450 0 1 {name=l81 sig_type=std_logic lab=VSSD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 600 0 0 {name=MIAP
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -380 570 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -380 600 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 700 0 0 {name=MIAN
W=0.5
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
C {devices/lab_pin.sym} -380 700 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -380 730 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 600 0 0 {name=MIBP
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -220 570 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -220 600 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -240 700 0 0 {name=MIBN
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -220 700 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -220 730 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -80 600 0 0 {name=MICP
W=0.5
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
C {devices/lab_pin.sym} -60 570 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -60 600 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 700 0 0 {name=MICN
W=0.5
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
C {devices/lab_pin.sym} -60 700 0 1 {name=l92 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -60 730 0 1 {name=l93 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 600 0 0 {name=MIDP
W=0.5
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
C {devices/lab_pin.sym} 100 570 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 600 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 700 0 0 {name=MIDN
W=0.5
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
C {devices/lab_pin.sym} 100 700 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 730 0 1 {name=l97 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 550 0 0 {name=MNP1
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
C {devices/lab_pin.sym} 320 520 0 1 {name=l98 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 550 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 650 0 0 {name=MNP2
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
C {devices/lab_pin.sym} 320 650 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 770 0 0 {name=MNN1
W=0.5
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 800 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 770 0 0 {name=MNN2
W=0.5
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
C {devices/lab_pin.sym} 440 770 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 800 0 1 {name=l104 sig_type=std_logic lab=VSSA}

C {devices/capa.sym} -540 1020 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -540 990 0 0 {name=l110 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} -540 1050 0 0 {name=l111 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -440 1020 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -440 990 0 0 {name=l112 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -440 1050 0 0 {name=l113 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -340 1020 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -340 990 0 0 {name=l114 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} -340 1050 0 0 {name=l115 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -240 1020 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -240 990 0 0 {name=l116 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -240 1050 0 0 {name=l117 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -140 1020 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -140 990 0 0 {name=l118 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -140 1050 0 0 {name=l119 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -40 1020 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -40 990 0 0 {name=l120 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -40 1050 0 0 {name=l121 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 60 1020 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 60 990 0 0 {name=l122 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 60 1050 0 0 {name=l123 sig_type=std_logic lab=VSSD}
C {devices/capa.sym} 160 1020 0 0 {name=CW8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 990 0 0 {name=l124 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 160 1050 0 0 {name=l125 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 260 1020 0 0 {name=CW9 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 260 990 0 0 {name=l126 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l127 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 360 1020 0 0 {name=CW10 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 360 990 0 0 {name=l128 sig_type=std_logic lab=CLKF}
C {devices/lab_pin.sym} 360 1050 0 0 {name=l129 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 460 1020 0 0 {name=CW11 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 460 990 0 0 {name=l130 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 460 1050 0 0 {name=l131 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 560 1020 0 0 {name=CW12 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 560 990 0 0 {name=l132 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 560 1050 0 0 {name=l133 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 660 1020 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 660 990 0 0 {name=l134 sig_type=std_logic lab=NORM}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l135 sig_type=std_logic lab=VSSA}
