v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -160 0 0 {name=p_VDDD lab=VDDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p_VSSD lab=VSSD}
C {devices/ipin.sym} -400 -120 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 -100 0 0 {name=p_INN lab=INN}
C {devices/ipin.sym} -400 -80 0 0 {name=p_CLK lab=CLK}
C {devices/opin.sym} -400 -60 0 0 {name=p_CMP lab=CMP}
T {StrongARM comparator} -400 -260 0 0 0.4 0.4 {}
T {StrongARM, VDDA} -20 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MR1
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {reset, 1 ns precharge} 70 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -400 0 0 {name=MR2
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
C {devices/lab_pin.sym} 340 -430 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l6 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l7 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {reset, 1 ns precharge} 390 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -400 0 0 {name=ML1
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
C {devices/lab_pin.sym} 660 -430 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l10 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l11 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {latch, L=1 for offset} 710 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -400 0 0 {name=ML2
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
C {devices/lab_pin.sym} 980 -430 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l14 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l15 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {latch, L=1 for offset} 1030 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -400 0 0 {name=MR3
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
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l18 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l19 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {reset, 1 ns precharge} 1350 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MR4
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l22 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l23 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {reset, 1 ns precharge} 1670 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -240 0 0 {name=ML3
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
C {devices/lab_pin.sym} 660 -270 0 1 {name=l25 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l26 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l27 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 660 -240 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {latch, L=1 for offset} 710 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -240 0 0 {name=ML4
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
C {devices/lab_pin.sym} 980 -270 0 1 {name=l29 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l30 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l31 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {latch, L=1 for offset} 1030 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -80 0 0 {name=MI1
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
C {devices/lab_pin.sym} 660 -110 0 1 {name=l33 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l34 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l35 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {WL=72, offset under 2 mV sigma} 710 -92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -80 0 0 {name=MI2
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
C {devices/lab_pin.sym} 980 -110 0 1 {name=l37 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l38 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l39 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {WL=72, offset under 2 mV sigma} 1030 -92 0 0 0.2 0.2 {}
T {sampled inputs} -20 -800 0 0 0.2 0.2 {}
T {The switches are open while the pair evaluates and close only after the reset, so the channel charge} -20 -770 0 0 0.2 0.2 {}
T {of the pair stays on CGP and CGN and never reaches the 200 kOhm RCAL node.} -20 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -640 0 0 {name=CGP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l47 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 640 -610 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {0.5 pF, holds the sample} 690 -652 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -640 0 0 {name=CGN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -670 0 1 {name=l49 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 960 -610 0 1 {name=l50 sig_type=std_logic lab=VSSA}
T {0.5 pF, holds the sample} 1010 -652 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 80 0 0 {name=MT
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
C {devices/lab_pin.sym} 820 50 0 1 {name=l51 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 780 80 0 0 {name=l52 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 820 110 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 80 0 1 {name=l54 sig_type=std_logic lab=VSSA}
T {tail switch} 870 68 0 0 0.2 0.2 {}
T {output inverters, VDDA} 1900 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -400 0 0 {name=MBP1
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
C {devices/lab_pin.sym} 1940 -430 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l56 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 1940 -370 0 1 {name=l57 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {equal load on OM, OP} 1990 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -240 0 0 {name=MBN1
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
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l59 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1900 -240 0 0 {name=l60 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 1940 -210 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1940 -240 0 1 {name=l62 sig_type=std_logic lab=VSSA}
T {equal load on OM, OP} 1990 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 -400 0 0 {name=MBP2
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
C {devices/lab_pin.sym} 2260 -430 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l64 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 2260 -370 0 1 {name=l65 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 2260 -400 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {equal load on OM, OP} 2310 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 -240 0 0 {name=MBN2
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
C {devices/lab_pin.sym} 2260 -270 0 1 {name=l67 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=l68 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 2260 -210 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2260 -240 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {equal load on OM, OP} 2310 -252 0 0 0.2 0.2 {}
T {NOR latch, VDDA} 2540 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -400 0 0 {name=MSP1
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
C {devices/lab_pin.sym} 2580 -430 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2540 -400 0 0 {name=l72 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 2580 -370 0 1 {name=l73 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2580 -400 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {stacked pull-up, 2x} 2630 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -240 0 0 {name=MSP2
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
C {devices/lab_pin.sym} 2580 -270 0 1 {name=l75 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2540 -240 0 0 {name=l76 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2580 -210 0 1 {name=l77 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2580 -240 0 1 {name=l78 sig_type=std_logic lab=VDDA}
T {stacked pull-up, 2x} 2630 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 -80 0 0 {name=MSN1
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
C {devices/lab_pin.sym} 2580 -110 0 1 {name=l79 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2540 -80 0 0 {name=l80 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 2580 -50 0 1 {name=l81 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2580 -80 0 1 {name=l82 sig_type=std_logic lab=VSSA}
T {minimum NOR} 2630 -92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 -80 0 0 {name=MSN2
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
C {devices/lab_pin.sym} 2900 -110 0 1 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2860 -80 0 0 {name=l84 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2900 -50 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2900 -80 0 1 {name=l86 sig_type=std_logic lab=VSSA}
T {minimum NOR} 2950 -92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -400 0 0 {name=MSP3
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
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l88 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l89 sig_type=std_logic lab=SQB}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l90 sig_type=std_logic lab=VDDA}
T {stacked pull-up, 2x} 3270 -412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -240 0 0 {name=MSP4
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
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l91 sig_type=std_logic lab=SQB}
C {devices/lab_pin.sym} 3180 -240 0 0 {name=l92 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3220 -210 0 1 {name=l93 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3220 -240 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {stacked pull-up, 2x} 3270 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -80 0 0 {name=MSN3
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
C {devices/lab_pin.sym} 3220 -110 0 1 {name=l95 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=l96 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=l98 sig_type=std_logic lab=VSSA}
T {minimum NOR} 3270 -92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 -80 0 0 {name=MSN4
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
C {devices/lab_pin.sym} 3540 -110 0 1 {name=l99 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3500 -80 0 0 {name=l100 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3540 -50 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3540 -80 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {minimum NOR} 3590 -92 0 0 0.2 0.2 {}
T {output to VDDD} 1900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 120 0 0 {name=MDP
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
C {devices/lab_pin.sym} 1940 90 0 1 {name=l103 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l104 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l105 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1940 120 0 1 {name=l106 sig_type=std_logic lab=VDDD}
T {5 V gate sees VDDA} 1990 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 280 0 0 {name=MDN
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
C {devices/lab_pin.sym} 1940 250 0 1 {name=l107 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l108 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l109 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 1940 280 0 1 {name=l110 sig_type=std_logic lab=VSSD}
T {5 V gate sees VDDA} 1990 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 120 0 0 {name=MOP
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
C {devices/lab_pin.sym} 2260 90 0 1 {name=l111 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l112 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 2260 150 0 1 {name=l113 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2260 120 0 1 {name=l114 sig_type=std_logic lab=VDDD}
T {output drive, VDDD} 2310 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 280 0 0 {name=MON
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
C {devices/lab_pin.sym} 2260 250 0 1 {name=l115 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l116 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 2260 310 0 1 {name=l117 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 2260 280 0 1 {name=l118 sig_type=std_logic lab=VSSD}
T {output drive, VDDD} 2310 268 0 0 0.2 0.2 {}
T {wire load estimate} -20 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 280 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 250 0 1 {name=l119 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 0 310 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 160 280 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 250 0 1 {name=l121 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 160 310 0 1 {name=l122 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 320 280 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 320 250 0 1 {name=l123 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 320 310 0 1 {name=l124 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 480 280 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 480 250 0 1 {name=l125 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 480 310 0 1 {name=l126 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 640 280 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 640 250 0 1 {name=l127 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 640 310 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 800 280 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 250 0 1 {name=l129 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 800 310 0 1 {name=l130 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 960 280 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 960 250 0 1 {name=l131 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 960 310 0 1 {name=l132 sig_type=std_logic lab=VSSD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MSP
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
C {devices/lab_pin.sym} 20 -590 0 1 {name=l401 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l402 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l403 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l404 sig_type=std_logic lab=VSSA}
T {small, little injection} 70 -572 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -560 0 0 {name=MSN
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
C {devices/lab_pin.sym} 340 -590 0 1 {name=l405 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l406 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l407 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 340 -560 0 1 {name=l408 sig_type=std_logic lab=VSSA}
T {small, little injection} 390 -572 0 0 0.2 0.2 {}
T {clock buffer and switch timing, VDDA} -20 -1460 0 0 0.2 0.2 {}
T {CLKE runs the tail and the resets. SW opens on CLK itself and closes four inverter delays after CLK falls.} -20 -1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1300 0 0 {name=MIAP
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
C {devices/lab_pin.sym} 20 -1330 0 1 {name=l409 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l410 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l411 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l412 sig_type=std_logic lab=VDDA}
T {L=1, lets SW open first} 70 -1312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1140 0 0 {name=MIAN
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
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l413 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 -1140 0 0 {name=l414 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -1110 0 1 {name=l415 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 -1140 0 1 {name=l416 sig_type=std_logic lab=VSSA}
T {L=1, lets SW open first} 70 -1152 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -1300 0 0 {name=MIBP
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
C {devices/lab_pin.sym} 340 -1330 0 1 {name=l417 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -1300 0 0 {name=l418 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 340 -1270 0 1 {name=l419 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 340 -1300 0 1 {name=l420 sig_type=std_logic lab=VDDA}
T {drives tail and resets} 390 -1312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -1140 0 0 {name=MIBN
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
C {devices/lab_pin.sym} 340 -1170 0 1 {name=l421 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 300 -1140 0 0 {name=l422 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 340 -1110 0 1 {name=l423 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 340 -1140 0 1 {name=l424 sig_type=std_logic lab=VSSA}
T {drives tail and resets} 390 -1152 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -1300 0 0 {name=MICP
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
C {devices/lab_pin.sym} 660 -1330 0 1 {name=l425 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 -1300 0 0 {name=l426 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 660 -1270 0 1 {name=l427 sig_type=std_logic lab=CLKF}
C {devices/lab_pin.sym} 660 -1300 0 1 {name=l428 sig_type=std_logic lab=VDDA}
T {L=2 delay, reset ends first} 710 -1312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -1140 0 0 {name=MICN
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
C {devices/lab_pin.sym} 660 -1170 0 1 {name=l429 sig_type=std_logic lab=CLKF}
C {devices/lab_pin.sym} 620 -1140 0 0 {name=l430 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 660 -1110 0 1 {name=l431 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -1140 0 1 {name=l432 sig_type=std_logic lab=VSSA}
T {L=2 delay, reset ends first} 710 -1152 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -1300 0 0 {name=MIDP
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
C {devices/lab_pin.sym} 980 -1330 0 1 {name=l433 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 940 -1300 0 0 {name=l434 sig_type=std_logic lab=CLKF}
C {devices/lab_pin.sym} 980 -1270 0 1 {name=l435 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 980 -1300 0 1 {name=l436 sig_type=std_logic lab=VDDA}
T {L=2 delay, reset ends first} 1030 -1312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -1140 0 0 {name=MIDN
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
C {devices/lab_pin.sym} 980 -1170 0 1 {name=l437 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 940 -1140 0 0 {name=l438 sig_type=std_logic lab=CLKF}
C {devices/lab_pin.sym} 980 -1110 0 1 {name=l439 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 980 -1140 0 1 {name=l440 sig_type=std_logic lab=VSSA}
T {L=2 delay, reset ends first} 1030 -1152 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -1300 0 0 {name=MNP1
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
C {devices/lab_pin.sym} 1300 -1330 0 1 {name=l441 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 -1300 0 0 {name=l442 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1300 -1270 0 1 {name=l443 sig_type=std_logic lab=NORM}
C {devices/lab_pin.sym} 1300 -1300 0 1 {name=l444 sig_type=std_logic lab=VDDA}
T {NOR pull-up, 2 in series} 1350 -1312 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -1200 0 0 {name=MNP2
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
C {devices/lab_pin.sym} 1300 -1230 0 1 {name=l445 sig_type=std_logic lab=NORM}
C {devices/lab_pin.sym} 1260 -1200 0 0 {name=l446 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 1300 -1170 0 1 {name=l447 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1300 -1200 0 1 {name=l448 sig_type=std_logic lab=VDDA}
T {NOR pull-up, 2 in series} 1350 -1212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -1140 0 0 {name=MNN1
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
C {devices/lab_pin.sym} 1620 -1170 0 1 {name=l449 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1580 -1140 0 0 {name=l450 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1620 -1110 0 1 {name=l451 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1620 -1140 0 1 {name=l452 sig_type=std_logic lab=VSSA}
T {minimum NOR} 1670 -1152 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -1140 0 0 {name=MNN2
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
C {devices/lab_pin.sym} 1940 -1170 0 1 {name=l453 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1900 -1140 0 0 {name=l454 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 1940 -1110 0 1 {name=l455 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1940 -1140 0 1 {name=l456 sig_type=std_logic lab=VSSA}
T {minimum NOR} 1990 -1152 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 280 0 0 {name=CW8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l457 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l458 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1280 280 0 0 {name=CW9 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l459 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 1280 310 0 1 {name=l460 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1440 280 0 0 {name=CW10 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l461 sig_type=std_logic lab=CLKF}
C {devices/lab_pin.sym} 1440 310 0 1 {name=l462 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1600 280 0 0 {name=CW11 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l463 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 1600 310 0 1 {name=l464 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1760 280 0 0 {name=CW12 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1760 250 0 1 {name=l465 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1760 310 0 1 {name=l466 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1920 280 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l467 sig_type=std_logic lab=NORM}
C {devices/lab_pin.sym} 1920 310 0 1 {name=l468 sig_type=std_logic lab=VSSA}
