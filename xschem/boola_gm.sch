v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifters, triode gm pair, drain loops and output mirrors} -1000 -1380 0 0 0.7 0.7 {}
T {Branch currents at tt, 3.3 V, ICTRL = 12.5 uA, zero input} -1000 -1310 0 0 0.35 0.35 {}
T {Each side's loop is opened at XP / XPG and XN / XNG for the loop bench, and boola_core joins them.} -1000 -1270 0 0 0.3 0.3 {}
T {Side P} -1800 -1280 0 0 0.5 0.5 {}
T {Side N} 1650 -1280 0 0 0.5 0.5 {}

T {Level shifter} -1820 -900 0 0 0.35 0.35 {}
T {2 x 10 uA} -1690 -660 0 0 0.3 0.3 {}
T {bias unit, 10 uA each} -1920 -780 0 0 0.2 0.2 {}
T {bias unit cascode} -1920 -680 0 0 0.2 0.2 {}
T {own well, W sets V_OV
of the gm pair} -1950 -530 0 0 0.2 0.2 {}

T {Drain loop} -1420 -900 0 0 0.35 0.35 {}
T {144 uA} -1390 -760 0 0 0.3 0.3 {}
T {loop device, W/L 400 for
low V_SD, L = 1.5 for margin} -1550 -860 0 0 0.2 0.2 {}
T {W/L 600, small
V_SD,sat for swing} -1550 -690 0 0 0.2 0.2 {}
T {148 uA} -1390 -420 0 0 0.3 0.3 {}
T {gm pair, L as the TI,
W sets full-scale gain} -1540 -210 0 0 0.2 0.2 {}

T {I_0 / 8 = 5 uA, one source unit:
two of L = 12 in series for match} -1050 -1180 0 0 0.2 0.2 {}
T {5 uA} -1240 -1050 0 0 0.3 0.3 {}
T {cascode, unit density} -1050 -920 0 0 0.2 0.2 {}
T {M_b, one unit of M_a: (I_0 - ICTRL) / 8 = 3.4 uA
L = 20, the longest the kit models, for VT match,
isolated p-well on DP} -1000 -480 0 0 0.2 0.2 {}
T {ICTRL / 8 = 1.6 uA,
one ICTRL diode unit} -1370 -440 0 0 0.2 0.2 {}
T {CC sets the loop crossover,
RZ a zero for margin at ff_hot} -985 -545 0 0 0.2 0.2 {}

T {Output copy, eight units} -860 -900 0 0 0.35 0.35 {}
T {unit 0, always on} -900 -860 0 0 0.2 0.2 {}
T {units 7:1, cascodes off
in the low range} -600 -860 0 0 0.2 0.2 {}
T {8 x 18 uA, 1 x 18 uA low} -790 -640 0 0 0.3 0.3 {}

T {Output mirror, 1:1} -140 -380 0 0 0.35 0.35 {}
T {W/L 160, small V_DS,sat for swing} -160 -340 0 0 0.2 0.2 {}
T {W/L 80, low V_DS,sat for swing} -160 -130 0 0 0.2 0.2 {}
T {OUT = copy P - copy N} -560 -230 0 0 0.25 0.25 {}

T {V_DS reference: M_a carries I_0 + ICTRL = 52.5 uA} -820 -120 0 0 0.35 0.35 {}
T {Source units' own bias: two
units take 10 uA from an NMOS
bias unit, so that I_0 follows
IREF and not the long units'
corner shift} -820 20 0 0 0.2 0.2 {}
T {bias unit and cascode, 10 uA} -820 360 0 0 0.2 0.2 {}
T {I_0 = 8 x 5 uA, eight
source units as the feeds} -170 80 0 0 0.2 0.2 {}
T {cascodes, unit density} -170 210 0 0 0.2 0.2 {}
T {M_a, eight units of M_b} -300 520 0 0 0.2 0.2 {}
T {ICTRL turned up into G, 8:8} 200 -20 0 0 0.3 0.3 {}
T {long, the turn needs no speed} 480 30 0 0 0.2 0.2 {}
T {ICTRL diode, units of two
12 / 20 in series for match
at low current, 8:8 to CA} 480 320 0 0 0.2 0.2 {}
T {12.5 uA} 410 200 0 0 0.3 0.3 {}

T {Wide-swing cascode gates} 620 -20 0 0 0.35 0.35 {}
T {sets V_SD of the PMOS
copies near V_SD,sat} 560 70 0 0 0.2 0.2 {}
T {sets V_DS of the NMOS
mirror near V_DS,sat} 990 250 0 0 0.2 0.2 {}
T {bias units, 10 uA} 560 290 0 0 0.2 0.2 {}
T {bias units, 10 uA} 990 50 0 0 0.2 0.2 {}
T {Range switches} 1160 -60 0 0 0.35 0.35 {}
T {VCPS is VCPO in range 0 and VDDA in the
low range; they carry only gate charge. MSN
keeps VCPS on VCPO at 1 MHz where MSP alone
is weak (ss -40 C), for the supply ripple} 1160 220 0 0 0.2 0.2 {}


N -1820 -560 -1740 -560 {lab=ZP}
N -1700 -770 -1700 -750 {lab=FSP[1:0]}
N -1700 -750 -1700 -730 {lab=FSP[1:0]}
N -1700 -670 -1700 -630 {lab=GP}
N -1700 -630 -1700 -590 {lab=GP}
N -1700 -630 -1560 -630 {lab=GP}
N -1560 -630 -1560 -260 {lab=GP}
N -1560 -260 -1440 -260 {lab=GP}
N -1400 -770 -1400 -730 {lab=EP}
N -1400 -670 -1400 -320 {lab=DP}
N -1400 -320 -1400 -290 {lab=DP}
N -1100 -1050 -1100 -1030 {lab=BPJ}
N -1100 -970 -1100 -950 {lab=BPM}
N -1100 -950 -1100 -930 {lab=BPM}
N -1100 -870 -1100 -850 {lab=XP}
N -1100 -850 -1100 -600 {lab=XP}
N -1100 -600 -1100 -560 {lab=XP}
N -1100 -560 -1100 -470 {lab=XP}
N -1100 -850 -1040 -850 {lab=XP}
N -1360 -800 -1140 -800 {lab=XPG}
N -1060 -800 -840 -800 {lab=XPG}
N -1100 -410 -1100 -320 {lab=DP}
N -1240 -540 -1240 -520 {lab=XPK}
N -1100 -320 -1400 -320 {lab=DP}
N -1060 -440 -1020 -440 {lab=G}
N -1020 -440 -1020 -60 {lab=G}
N -1020 -60 0 -60 {lab=G}
N -1100 -600 -1240 -600 {lab=XP}
N -1100 -560 -1000 -560 {lab=XP}
N -1000 -620 -1000 -650 {lab=CZP}
N -800 -770 -800 -730 {lab=FP0}
N -800 -670 -800 -300 {lab=OUT}
N -800 -300 -600 -300 {lab=OUT}
N -600 -300 -500 -300 {lab=OUT}
N -500 -300 -200 -300 {lab=OUT}
N -500 -300 -500 -260 {lab=OUT}

N 1820 -560 1740 -560 {lab=ZN}
N 1700 -770 1700 -750 {lab=FSN[1:0]}
N 1700 -750 1700 -730 {lab=FSN[1:0]}
N 1700 -670 1700 -630 {lab=GN}
N 1700 -630 1700 -590 {lab=GN}
N 1700 -630 1560 -630 {lab=GN}
N 1560 -630 1560 -260 {lab=GN}
N 1560 -260 1440 -260 {lab=GN}
N 1400 -770 1400 -730 {lab=EN}
N 1400 -670 1400 -320 {lab=DN}
N 1400 -320 1400 -290 {lab=DN}
N 1100 -1050 1100 -1030 {lab=BNJ}
N 1100 -970 1100 -950 {lab=BNM}
N 1100 -950 1100 -930 {lab=BNM}
N 1100 -870 1100 -850 {lab=XN}
N 1100 -850 1100 -600 {lab=XN}
N 1100 -600 1100 -560 {lab=XN}
N 1100 -560 1100 -470 {lab=XN}
N 1360 -800 1140 -800 {lab=XNG}
N 1060 -800 840 -800 {lab=XNG}
N 1100 -850 1040 -850 {lab=XN}
N 1100 -410 1100 -320 {lab=DN}
N 1240 -540 1240 -520 {lab=XNK}
N 1100 -320 1400 -320 {lab=DN}
N 1060 -440 1020 -440 {lab=G}
N 1020 -440 1020 -60 {lab=G}
N 1020 -60 0 -60 {lab=G}
N 1100 -600 1240 -600 {lab=XN}
N 1100 -560 1000 -560 {lab=XN}
N 1000 -620 1000 -650 {lab=CZN}
N 800 -770 800 -730 {lab=FN0}
N 800 -670 800 -300 {lab=NM}
N 800 -300 600 -300 {lab=NM}
N 600 -300 500 -300 {lab=NM}
N 500 -300 200 -300 {lab=NM}

N -200 -240 -200 -210 {lab=NOM}
N 200 -240 200 -210 {lab=NDM}
N 200 -300 60 -300 {lab=NM}
N 60 -300 60 -180 {lab=NM}
N -160 -180 60 -180 {lab=NM}
N 60 -180 160 -180 {lab=NM}

N 0 -60 0 100 {lab=G}
N 0 100 0 200 {lab=G}
N 0 200 0 300 {lab=G}
N 0 300 0 400 {lab=G}
N 0 400 0 430 {lab=G}
N -40 460 -40 400 {lab=G}
N -40 400 0 400 {lab=G}
N -280 70 -280 80 {lab=SK[8:1]}
N -280 80 -280 90 {lab=SK[8:1]}
N -280 150 -280 170 {lab=SM[8:1]}
N -280 170 -280 190 {lab=SM[8:1]}
N -280 250 -280 280 {lab=G}
N -280 280 0 280 {lab=G}
N -500 70 -500 80 {lab=RK[2:1]}
N -500 80 -500 90 {lab=RK[2:1]}
N -500 150 -500 170 {lab=RM[2:1]}
N -500 170 -500 190 {lab=RM[2:1]}
N -500 250 -500 275 {lab=VBL}
N -500 275 -500 300 {lab=VBL}
N -540 40 -620 40 {lab=VBL}
N -540 120 -620 120 {lab=VBL}
N -620 40 -620 120 {lab=VBL}
N -620 120 -620 275 {lab=VBL}
N -620 275 -500 275 {lab=VBL}
N -500 360 -500 390 {lab=RSK}
N 200 70 200 100 {lab=G}
N 200 100 0 100 {lab=G}
N 240 40 300 40 {lab=CA}
N 300 40 360 40 {lab=CA}
N 400 70 400 100 {lab=CA}
N 400 100 300 100 {lab=CA}
N 300 100 300 40 {lab=CA}
N 400 100 400 180 {lab=CA}
N 400 180 400 260 {lab=CA}
N 260 290 310 290 {lab=ICTRL}
N 310 290 360 290 {lab=ICTRL}
N 260 370 310 370 {lab=ICTRL}
N 310 370 360 370 {lab=ICTRL}
N 310 290 310 370 {lab=ICTRL}
N 220 260 220 240 {lab=ICTRL}
N 220 240 310 240 {lab=ICTRL}
N 310 240 310 290 {lab=ICTRL}
N 220 240 140 240 {lab=ICTRL}
N 220 320 220 330 {lab=CK[7:0]}
N 220 330 220 340 {lab=CK[7:0]}
N 400 320 400 330 {lab=CAK[7:0]}
N 400 330 400 340 {lab=CAK[7:0]}

N 700 70 700 100 {lab=VCPO}
N 700 100 700 130 {lab=VCPO}
N 660 40 640 40 {lab=VCPO}
N 640 40 640 100 {lab=VCPO}
N 640 100 700 100 {lab=VCPO}
N 700 190 700 230 {lab=QPS}
N 900 70 900 110 {lab=QNS}
N 900 170 900 200 {lab=VCNO}
N 900 200 900 230 {lab=VCNO}
N 860 260 840 260 {lab=VCNO}
N 840 260 840 200 {lab=VCNO}
N 840 200 900 200 {lab=VCNO}

C {devices/iopin.sym} -1860 -1040 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -1860 -1010 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -1800 -980 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -1800 -960 0 0 {name=p4 lab=VCN}
C {devices/ipin.sym} -1800 -940 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -1800 -920 0 0 {name=p6 lab=VCP}
C {devices/ipin.sym} -1820 -560 0 0 {name=p7 lab=ZP}
C {devices/ipin.sym} 1820 -560 0 1 {name=p8 lab=ZN}
C {devices/opin.sym} -1040 -850 0 0 {name=p9 lab=XP}
C {devices/ipin.sym} -1140 -800 0 1 {name=p10 lab=XPG}
C {devices/opin.sym} 1040 -850 0 1 {name=p13 lab=XN}
C {devices/ipin.sym} 1140 -800 0 0 {name=p14 lab=XNG}
C {devices/opin.sym} -500 -260 1 0 {name=p11 lab=OUT}
C {devices/ipin.sym} 140 240 0 0 {name=p12 lab=ICTRL}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1720 -800 0 0 {name=MFSP[1:0]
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
C {devices/lab_pin.sym} -1700 -830 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1740 -800 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1700 -800 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1700 -750 0 1 {name=l4 sig_type=std_logic lab=FSP[1:0]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1720 -700 0 0 {name=MFCP[1:0]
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
C {devices/lab_pin.sym} -1740 -700 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -1700 -700 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1720 -560 0 0 {name=MFP[1:0]
W=48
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
C {devices/lab_pin.sym} -1700 -560 0 1 {name=l7 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -1700 -530 0 1 {name=l8 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1380 -800 0 1 {name=M47P
W=600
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
C {devices/lab_pin.sym} -1400 -830 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1400 -800 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1380 -700 0 1 {name=M47CP
W=600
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
C {devices/lab_pin.sym} -1360 -700 0 1 {name=l11 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} -1400 -700 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1420 -260 0 0 {name=M1P[1:0]
W=23.8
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
C {devices/lab_pin.sym} -1400 -230 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -1400 -260 0 1 {name=l14 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1080 -1080 0 1 {name=MBPS1
W=56
L=12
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
C {devices/lab_pin.sym} -1100 -1110 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1060 -1080 0 1 {name=l151 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -1100 -1080 0 0 {name=l152 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1100 -1040 0 0 {name=l153 sig_type=std_logic lab=BPJ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1080 -1000 0 1 {name=MBPS2
W=56
L=12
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
C {devices/lab_pin.sym} -1060 -1000 0 1 {name=l17 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -1100 -1000 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1080 -900 0 1 {name=MBPC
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
C {devices/lab_pin.sym} -1100 -950 0 0 {name=l19 sig_type=std_logic lab=BPM}
C {devices/lab_pin.sym} -1060 -900 0 1 {name=l20 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -1100 -900 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1060 -800 0 1 {name=l22 sig_type=std_logic lab=XPG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1080 -440 0 1 {name=MBP
W=13.5
L=20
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
C {devices/lab_pin.sym} -1100 -440 0 0 {name=l23 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -1400 -320 0 0 {name=l135 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -1700 -630 0 0 {name=l136 sig_type=std_logic lab=GP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1260 -570 0 0 {name=MCXP1
W=12
L=20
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
C {devices/lab_pin.sym} -1280 -570 0 0 {name=l24 sig_type=std_logic lab=ICTRL}
C {devices/lab_pin.sym} -1240 -530 0 1 {name=l25 sig_type=std_logic lab=XPK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1260 -490 0 0 {name=MCXP2
W=12
L=20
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
C {devices/lab_pin.sym} -1280 -490 0 0 {name=l145 sig_type=std_logic lab=ICTRL}
C {devices/lab_pin.sym} -1240 -460 0 1 {name=l146 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -1240 -490 0 1 {name=l147 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -1240 -570 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} -1000 -590 0 0 {name=RZP
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1020 -590 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -680 0 0 {name=CCP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -710 0 1 {name=l28 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -820 -800 0 0 {name=MOP0
W=75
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
C {devices/lab_pin.sym} -800 -830 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -800 -800 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -820 -700 0 0 {name=MOCP0
W=75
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
C {devices/lab_pin.sym} -840 -700 0 0 {name=l31 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} -800 -700 0 1 {name=l32 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -800 0 1 {name=MFSN[1:0]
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
C {devices/lab_pin.sym} 1700 -830 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1740 -800 0 1 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1700 -800 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1700 -750 0 0 {name=l36 sig_type=std_logic lab=FSN[1:0]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -700 0 1 {name=MFCN[1:0]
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
C {devices/lab_pin.sym} 1740 -700 0 1 {name=l37 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -560 0 1 {name=MFN[1:0]
W=48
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
C {devices/lab_pin.sym} 1700 -560 0 0 {name=l39 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1700 -530 0 0 {name=l40 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -800 0 0 {name=M47N
W=600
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
C {devices/lab_pin.sym} 1400 -830 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1400 -800 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -700 0 0 {name=M47CN
W=600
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
C {devices/lab_pin.sym} 1360 -700 0 0 {name=l43 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 1400 -700 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 -260 0 1 {name=M1N[1:0]
W=23.8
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
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l45 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1400 -260 0 0 {name=l46 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -1080 0 0 {name=MBNS1
W=56
L=12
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
C {devices/lab_pin.sym} 1100 -1110 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1060 -1080 0 0 {name=l154 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1100 -1080 0 1 {name=l155 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1100 -1040 0 1 {name=l156 sig_type=std_logic lab=BNJ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -1000 0 0 {name=MBNS2
W=56
L=12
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
C {devices/lab_pin.sym} 1060 -1000 0 0 {name=l49 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1100 -1000 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -900 0 0 {name=MBNC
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
C {devices/lab_pin.sym} 1100 -950 0 1 {name=l51 sig_type=std_logic lab=BNM}
C {devices/lab_pin.sym} 1060 -900 0 0 {name=l52 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1100 -900 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1100 -870 0 1 {name=l54 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l177 sig_type=std_logic lab=XNG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -440 0 0 {name=MBN
W=13.5
L=20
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
C {devices/lab_pin.sym} 1100 -440 0 1 {name=l55 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l137 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l138 sig_type=std_logic lab=GN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -570 0 1 {name=MCXN1
W=12
L=20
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
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l56 sig_type=std_logic lab=ICTRL}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l57 sig_type=std_logic lab=XNK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -490 0 1 {name=MCXN2
W=12
L=20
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
C {devices/lab_pin.sym} 1280 -490 0 1 {name=l148 sig_type=std_logic lab=ICTRL}
C {devices/lab_pin.sym} 1240 -460 0 0 {name=l149 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1240 -490 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1240 -570 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1000 -590 0 1 {name=RZN
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -680 0 0 {name=CCN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -710 0 1 {name=l60 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -800 0 1 {name=MON0
W=75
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
C {devices/lab_pin.sym} 800 -830 0 0 {name=l61 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -700 0 1 {name=MOCN0
W=75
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
C {devices/lab_pin.sym} 840 -700 0 1 {name=l63 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 800 -700 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l65 sig_type=std_logic lab=NM}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -180 -270 0 1 {name=MNOC
W=160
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
C {devices/lab_pin.sym} -160 -270 0 1 {name=l66 sig_type=std_logic lab=VCNO}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l67 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -180 -180 0 1 {name=MNO
W=160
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
C {devices/lab_pin.sym} -200 -150 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -200 -180 0 0 {name=l69 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -270 0 0 {name=MNDC
W=160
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
C {devices/lab_pin.sym} 160 -270 0 0 {name=l70 sig_type=std_logic lab=VCNO}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -180 0 0 {name=MND
W=160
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
C {devices/lab_pin.sym} 200 -150 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l73 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -520 40 0 0 {name=MR1[2:1]
W=56
L=12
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
C {devices/lab_pin.sym} -500 10 0 1 {name=l164 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -500 40 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -500 80 0 1 {name=l166 sig_type=std_logic lab=RK[2:1]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -520 120 0 0 {name=MR2[2:1]
W=56
L=12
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
C {devices/lab_pin.sym} -500 120 0 1 {name=l167 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -500 170 0 1 {name=l168 sig_type=std_logic lab=RM[2:1]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -520 220 0 0 {name=MRC[2:1]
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
C {devices/lab_pin.sym} -540 220 0 0 {name=l169 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -500 220 0 1 {name=l170 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -500 275 0 1 {name=l171 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -520 330 0 0 {name=MRN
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
C {devices/lab_pin.sym} -540 330 0 0 {name=l172 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -500 330 0 1 {name=l173 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -520 420 0 0 {name=MRS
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
C {devices/lab_pin.sym} -540 420 0 0 {name=l174 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -500 450 0 1 {name=l175 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -500 420 0 1 {name=l176 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 40 0 0 {name=MS1[8:1]
W=56
L=12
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
C {devices/lab_pin.sym} -280 10 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -320 40 0 0 {name=l76 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -280 40 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 80 0 1 {name=l157 sig_type=std_logic lab=SK[8:1]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 120 0 0 {name=MS2[8:1]
W=56
L=12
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
C {devices/lab_pin.sym} -320 120 0 0 {name=l158 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -280 120 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 220 0 0 {name=MSC[8:1]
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
C {devices/lab_pin.sym} -280 170 0 1 {name=l78 sig_type=std_logic lab=SM[8:1]}
C {devices/lab_pin.sym} -320 220 0 0 {name=l79 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -280 220 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 460 0 0 {name=MA[7:0]
W=13.5
L=20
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
C {devices/lab_pin.sym} 0 490 0 1 {name=l81 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 0 460 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 0 300 0 1 {name=l83 sig_type=std_logic lab=G}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 40 0 1 {name=MPG[7:0]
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 200 10 0 0 {name=l84 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 200 40 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 40 0 0 {name=MPD[7:0]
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 10 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 40 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 180 0 1 {name=l88 sig_type=std_logic lab=CA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 290 0 0 {name=MCA1[7:0]
W=12
L=20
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
C {devices/lab_pin.sym} 400 290 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 400 330 0 1 {name=l160 sig_type=std_logic lab=CAK[7:0]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 370 0 0 {name=MCA2[7:0]
W=12
L=20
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
C {devices/lab_pin.sym} 400 400 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 400 370 0 1 {name=l161 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 290 0 1 {name=MC1[7:0]
W=12
L=20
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
C {devices/lab_pin.sym} 220 290 0 0 {name=l92 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 330 0 0 {name=l162 sig_type=std_logic lab=CK[7:0]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 370 0 1 {name=MC2[7:0]
W=12
L=20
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
C {devices/lab_pin.sym} 220 400 0 0 {name=l91 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 370 0 0 {name=l163 sig_type=std_logic lab=VSSA}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 40 0 0 {name=MQP
W=7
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
C {devices/lab_pin.sym} 700 10 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 40 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 100 0 1 {name=l95 sig_type=std_logic lab=VCPO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 160 0 0 {name=MQPC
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
C {devices/lab_pin.sym} 660 160 0 0 {name=l96 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 160 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 260 0 0 {name=MQPS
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
C {devices/lab_pin.sym} 660 260 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 700 290 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 700 260 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 40 0 0 {name=MQNS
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
C {devices/lab_pin.sym} 900 10 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 40 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 900 40 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 140 0 0 {name=MQNC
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
C {devices/lab_pin.sym} 860 140 0 0 {name=l104 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 900 140 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 200 0 1 {name=l106 sig_type=std_logic lab=VCNO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 260 0 0 {name=MQN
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
C {devices/lab_pin.sym} 900 290 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 900 260 0 1 {name=l108 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -620 -800 0 0 {name=MOP[7:1]
W=75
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -620 -700 0 0 {name=MOCP[7:1]
W=75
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
C {devices/lab_pin.sym} -600 -830 0 1 {name=lrP1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -600 -800 0 1 {name=lrP2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -640 -800 0 0 {name=lrP3 sig_type=std_logic lab=XPG}
C {devices/lab_pin.sym} -600 -700 0 1 {name=lrP4 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -640 -700 0 0 {name=lrP5 sig_type=std_logic lab=VCPS}
N -600 -770 -600 -730 {lab=FPS[7:1]}
C {devices/lab_pin.sym} -600 -750 0 1 {name=lrP6 sig_type=std_logic lab=FPS[7:1]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -800 0 1 {name=MON[7:1]
W=75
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -700 0 1 {name=MOCN[7:1]
W=75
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
C {devices/lab_pin.sym} 600 -830 0 0 {name=lrN1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 600 -800 0 0 {name=lrN2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 640 -800 0 1 {name=lrN3 sig_type=std_logic lab=XNG}
C {devices/lab_pin.sym} 600 -700 0 0 {name=lrN4 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 640 -700 0 1 {name=lrN5 sig_type=std_logic lab=VCPS}
N 600 -770 600 -730 {lab=FNS[7:1]}
C {devices/lab_pin.sym} 600 -750 0 0 {name=lrN6 sig_type=std_logic lab=FNS[7:1]}
N -600 -670 -600 -300 {lab=OUT}
N 600 -670 600 -300 {lab=NM}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 40 0 0 {name=MSU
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 160 0 0 {name=MSP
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
C {devices/lab_pin.sym} 1260 10 0 1 {name=ls1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 40 0 1 {name=ls2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 160 0 1 {name=ls3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 190 0 1 {name=ls4 sig_type=std_logic lab=VCPO}
N 1260 70 1260 130 {lab=VCPS}
C {devices/lab_pin.sym} 1260 100 0 1 {name=ls5 sig_type=std_logic lab=VCPS}
C {devices/ipin.sym} 1220 40 0 0 {name=p15 lab=RANGEB}
C {devices/ipin.sym} 1220 160 0 0 {name=p16 lab=RANGEH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 160 0 0 {name=MSN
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
C {devices/lab_pin.sym} 1420 160 0 1 {name=ls6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1380 160 0 0 {name=ls7 sig_type=std_logic lab=RANGEB}
N 1260 130 1420 130 {lab=VCPS}
N 1260 190 1420 190 {lab=VCPO}
