v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -280 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -260 0 0 {name=p_IIN lab=IIN}
C {devices/ipin.sym} -400 -240 0 0 {name=p_SENSE lab=SENSE}
C {devices/ipin.sym} -400 -220 0 0 {name=p_VREF lab=VREF}
C {devices/ipin.sym} -400 -200 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -400 -180 0 0 {name=p_VCN lab=VCN}
C {devices/ipin.sym} -400 -160 0 0 {name=p_VBP lab=VBP}
C {devices/ipin.sym} -400 -140 0 0 {name=p_VCP lab=VCP}
C {devices/opin.sym} -400 -120 0 0 {name=p_SG lab=SG}
T {Current conveyor input stage} -400 -380 0 0 0.4 0.4 {}
T {Input pair, source degenerated} -20 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MI1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {sense side, diode side of load} 50 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 0 0 0 {name=MI2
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
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {VREF side, drives SG} 390 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 0 0 0 {name=RD1
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l9 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 680 30 0 1 {name=l10 sig_type=std_logic lab=RD1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 sig_type=std_logic lab=VSSA}
T {degeneration, sets gm1 and so the unity gain} 730 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 0 0 0 {name=RD2
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l12 sig_type=std_logic lab=RD1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l13 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=VSSA}
T {degeneration, sets gm1 and so the unity gain} 1070 -12 0 0 0.2 0.2 {}
T {Tail, 15 uA per side} -20 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MT1C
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 220 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {unit cascode} 50 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 220 0 0 {name=MT1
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
C {devices/lab_pin.sym} 360 190 0 1 {name=l19 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 360 250 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 220 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 220 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {unit, 10 uA} 390 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 220 0 0 {name=MH1C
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
C {devices/lab_pin.sym} 700 190 0 1 {name=l23 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 700 250 0 1 {name=l24 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 660 220 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 220 0 1 {name=l26 sig_type=std_logic lab=VSSA}
T {half-unit cascode} 730 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 220 0 0 {name=MH1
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
C {devices/lab_pin.sym} 1040 190 0 1 {name=l27 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l30 sig_type=std_logic lab=VSSA}
T {half unit, W scaled, 5 uA} 1070 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 220 0 0 {name=MT2C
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
C {devices/lab_pin.sym} 1380 190 0 1 {name=l31 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l32 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l33 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l34 sig_type=std_logic lab=VSSA}
T {unit cascode} 1410 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 220 0 0 {name=MT2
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
C {devices/lab_pin.sym} 1720 190 0 1 {name=l35 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {unit, 10 uA} 1750 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MH2C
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l39 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l40 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l41 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l42 sig_type=std_logic lab=VSSA}
T {half-unit cascode} 50 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 440 0 0 {name=MH2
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
C {devices/lab_pin.sym} 360 410 0 1 {name=l43 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 360 470 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 440 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 440 0 1 {name=l46 sig_type=std_logic lab=VSSA}
T {half unit, W scaled, 5 uA} 390 428 0 0 0.2 0.2 {}
T {NMOS cascodes and their gate bias} -20 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MC1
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 20 690 0 1 {name=l48 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l49 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l50 sig_type=std_logic lab=VSSA}
T {wide, high gm for Cc path} 50 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 660 0 0 {name=MC2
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
C {devices/lab_pin.sym} 360 630 0 1 {name=l51 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 360 690 0 1 {name=l52 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 320 660 0 0 {name=l53 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 360 660 0 1 {name=l54 sig_type=std_logic lab=VSSA}
T {wide, high gm for Cc path} 390 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 660 0 0 {name=MD1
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
C {devices/lab_pin.sym} 700 630 0 1 {name=l55 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 700 690 0 1 {name=l56 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 660 660 0 0 {name=l57 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 700 660 0 1 {name=l58 sig_type=std_logic lab=VSSA}
T {pair VDS 0.2 V, VCAS feed saturated at 3.0 V} 730 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 660 0 0 {name=MD2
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
C {devices/lab_pin.sym} 1040 630 0 1 {name=l59 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l60 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l61 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1040 660 0 1 {name=l62 sig_type=std_logic lab=VSSA}
T {pair VDS 0.2 V, VCAS feed saturated at 3.0 V} 1070 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 660 0 0 {name=MPD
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
C {devices/lab_pin.sym} 1380 690 0 1 {name=l63 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {unit, 10 uA for VCAS} 1410 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 660 0 0 {name=MPDC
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
C {devices/lab_pin.sym} 1720 690 0 1 {name=l67 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l68 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l69 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l70 sig_type=std_logic lab=VDDA}
T {unit cascode} 1750 648 0 0 0.2 0.2 {}
T {PMOS mirror load} -20 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=ML1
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
C {devices/lab_pin.sym} 20 910 0 1 {name=l71 sig_type=std_logic lab=PL1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 880 0 0 {name=l73 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 20 880 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {unit size, 10 uA} 50 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 880 0 0 {name=ML1C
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
C {devices/lab_pin.sym} 360 910 0 1 {name=l75 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 360 850 0 1 {name=l76 sig_type=std_logic lab=PL1}
C {devices/lab_pin.sym} 320 880 0 0 {name=l77 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 880 0 1 {name=l78 sig_type=std_logic lab=VDDA}
T {unit cascode} 390 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 880 0 0 {name=ML2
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
C {devices/lab_pin.sym} 700 910 0 1 {name=l79 sig_type=std_logic lab=PL2}
C {devices/lab_pin.sym} 700 850 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 660 880 0 0 {name=l81 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 700 880 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {unit size, 10 uA} 730 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 880 0 0 {name=ML2C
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
C {devices/lab_pin.sym} 1040 910 0 1 {name=l83 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l84 sig_type=std_logic lab=PL2}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l85 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1040 880 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {unit cascode} 1070 868 0 0 0.2 0.2 {}
T {Compensation, IIN to the VREF-side cascode node} -20 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CC1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l87 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l88 sig_type=std_logic lab=NC2}
T {half of Cc, 60 deg at I_S 44 uA} 90 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1100 0 0 {name=CC2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l89 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l90 sig_type=std_logic lab=NC2}
T {half of Cc, 60 deg at I_S 44 uA} 430 1088 0 0 0.2 0.2 {}
T {M_S, four copy stacks} -20 1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1320 0 0 {name=MS1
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
C {devices/lab_pin.sym} 20 1350 0 1 {name=l91 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l93 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {copy device, offset budget} 50 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 1320 0 0 {name=MS1C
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
C {devices/lab_pin.sym} 360 1350 0 1 {name=l95 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 360 1290 0 1 {name=l96 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l97 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 1320 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {cascode, as on the copies} 390 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 1320 0 0 {name=MS2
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
C {devices/lab_pin.sym} 700 1350 0 1 {name=l99 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 700 1290 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 660 1320 0 0 {name=l101 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 700 1320 0 1 {name=l102 sig_type=std_logic lab=VDDA}
T {copy device, offset budget} 730 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 1320 0 0 {name=MS2C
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
C {devices/lab_pin.sym} 1040 1350 0 1 {name=l103 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1040 1290 0 1 {name=l104 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1000 1320 0 0 {name=l105 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1040 1320 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {cascode, as on the copies} 1070 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 1320 0 0 {name=MS3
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
C {devices/lab_pin.sym} 1380 1350 0 1 {name=l107 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1380 1290 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1340 1320 0 0 {name=l109 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 1380 1320 0 1 {name=l110 sig_type=std_logic lab=VDDA}
T {copy device, offset budget} 1410 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1320 0 0 {name=MS3C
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
C {devices/lab_pin.sym} 1720 1350 0 1 {name=l111 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1720 1290 0 1 {name=l112 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1680 1320 0 0 {name=l113 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l114 sig_type=std_logic lab=VDDA}
T {cascode, as on the copies} 1750 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1540 0 0 {name=MS4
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
C {devices/lab_pin.sym} 20 1570 0 1 {name=l115 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l117 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {copy device, offset budget} 50 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 1540 0 0 {name=MS4C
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
C {devices/lab_pin.sym} 360 1570 0 1 {name=l119 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 360 1510 0 1 {name=l120 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 320 1540 0 0 {name=l121 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 360 1540 0 1 {name=l122 sig_type=std_logic lab=VDDA}
T {cascode, as on the copies} 390 1528 0 0 0.2 0.2 {}
T {I_B0, 16 sink units} -20 1670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1760 0 0 {name=MB1C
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
C {devices/lab_pin.sym} 20 1730 0 1 {name=l123 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l124 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l125 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l126 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 1760 0 0 {name=MB1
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
C {devices/lab_pin.sym} 360 1730 0 1 {name=l127 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 360 1790 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l129 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 1760 0 1 {name=l130 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 1760 0 0 {name=MB2C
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
C {devices/lab_pin.sym} 700 1730 0 1 {name=l131 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 700 1790 0 1 {name=l132 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 660 1760 0 0 {name=l133 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 1760 0 1 {name=l134 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 1760 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1040 1730 0 1 {name=l135 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1040 1790 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 1760 0 0 {name=l137 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 1760 0 1 {name=l138 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1760 0 0 {name=MB3C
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
C {devices/lab_pin.sym} 1380 1730 0 1 {name=l139 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1380 1790 0 1 {name=l140 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1340 1760 0 0 {name=l141 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l142 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 1410 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1760 0 0 {name=MB3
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
C {devices/lab_pin.sym} 1720 1730 0 1 {name=l143 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1720 1790 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 1760 0 0 {name=l145 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 1760 0 1 {name=l146 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1750 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1980 0 0 {name=MB4C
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
C {devices/lab_pin.sym} 20 1950 0 1 {name=l147 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l148 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l149 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l150 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 1980 0 0 {name=MB4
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
C {devices/lab_pin.sym} 360 1950 0 1 {name=l151 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 360 2010 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 1980 0 0 {name=l153 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 1980 0 1 {name=l154 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 1980 0 0 {name=MB5C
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
C {devices/lab_pin.sym} 700 1950 0 1 {name=l155 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 700 2010 0 1 {name=l156 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 660 1980 0 0 {name=l157 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 1980 0 1 {name=l158 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 1980 0 0 {name=MB5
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
C {devices/lab_pin.sym} 1040 1950 0 1 {name=l159 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 1040 2010 0 1 {name=l160 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 1980 0 0 {name=l161 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 1980 0 1 {name=l162 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1980 0 0 {name=MB6C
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
C {devices/lab_pin.sym} 1380 1950 0 1 {name=l163 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1380 2010 0 1 {name=l164 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 1340 1980 0 0 {name=l165 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 1980 0 1 {name=l166 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 1410 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1980 0 0 {name=MB6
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
C {devices/lab_pin.sym} 1720 1950 0 1 {name=l167 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 1720 2010 0 1 {name=l168 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 1980 0 0 {name=l169 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 1980 0 1 {name=l170 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1750 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2200 0 0 {name=MB7C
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
C {devices/lab_pin.sym} 20 2170 0 1 {name=l171 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l172 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l173 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l174 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 2200 0 0 {name=MB7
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
C {devices/lab_pin.sym} 360 2170 0 1 {name=l175 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 360 2230 0 1 {name=l176 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l177 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 2200 0 1 {name=l178 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 2200 0 0 {name=MB8C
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
C {devices/lab_pin.sym} 700 2170 0 1 {name=l179 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 700 2230 0 1 {name=l180 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} 660 2200 0 0 {name=l181 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 2200 0 1 {name=l182 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 2200 0 0 {name=MB8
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
C {devices/lab_pin.sym} 1040 2170 0 1 {name=l183 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} 1040 2230 0 1 {name=l184 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 2200 0 0 {name=l185 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 2200 0 1 {name=l186 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 2200 0 0 {name=MB9C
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
C {devices/lab_pin.sym} 1380 2170 0 1 {name=l187 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1380 2230 0 1 {name=l188 sig_type=std_logic lab=B9}
C {devices/lab_pin.sym} 1340 2200 0 0 {name=l189 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 2200 0 1 {name=l190 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 1410 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2200 0 0 {name=MB9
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
C {devices/lab_pin.sym} 1720 2170 0 1 {name=l191 sig_type=std_logic lab=B9}
C {devices/lab_pin.sym} 1720 2230 0 1 {name=l192 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 2200 0 0 {name=l193 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 2200 0 1 {name=l194 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1750 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2420 0 0 {name=MB10C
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
C {devices/lab_pin.sym} 20 2390 0 1 {name=l195 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l196 sig_type=std_logic lab=B10}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l197 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l198 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 2408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 2420 0 0 {name=MB10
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
C {devices/lab_pin.sym} 360 2390 0 1 {name=l199 sig_type=std_logic lab=B10}
C {devices/lab_pin.sym} 360 2450 0 1 {name=l200 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 2420 0 0 {name=l201 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 2420 0 1 {name=l202 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 2408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 2420 0 0 {name=MB11C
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
C {devices/lab_pin.sym} 700 2390 0 1 {name=l203 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 700 2450 0 1 {name=l204 sig_type=std_logic lab=B11}
C {devices/lab_pin.sym} 660 2420 0 0 {name=l205 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 2420 0 1 {name=l206 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 2408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 2420 0 0 {name=MB11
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
C {devices/lab_pin.sym} 1040 2390 0 1 {name=l207 sig_type=std_logic lab=B11}
C {devices/lab_pin.sym} 1040 2450 0 1 {name=l208 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 2420 0 0 {name=l209 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 2420 0 1 {name=l210 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 2408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 2420 0 0 {name=MB12C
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
C {devices/lab_pin.sym} 1380 2390 0 1 {name=l211 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1380 2450 0 1 {name=l212 sig_type=std_logic lab=B12}
C {devices/lab_pin.sym} 1340 2420 0 0 {name=l213 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 2420 0 1 {name=l214 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 1410 2408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2420 0 0 {name=MB12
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
C {devices/lab_pin.sym} 1720 2390 0 1 {name=l215 sig_type=std_logic lab=B12}
C {devices/lab_pin.sym} 1720 2450 0 1 {name=l216 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 2420 0 0 {name=l217 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 2420 0 1 {name=l218 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1750 2408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2640 0 0 {name=MB13C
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
C {devices/lab_pin.sym} 20 2610 0 1 {name=l219 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l220 sig_type=std_logic lab=B13}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l221 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l222 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 2628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 2640 0 0 {name=MB13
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
C {devices/lab_pin.sym} 360 2610 0 1 {name=l223 sig_type=std_logic lab=B13}
C {devices/lab_pin.sym} 360 2670 0 1 {name=l224 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 2640 0 0 {name=l225 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 2640 0 1 {name=l226 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 2628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 2640 0 0 {name=MB14C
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
C {devices/lab_pin.sym} 700 2610 0 1 {name=l227 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 700 2670 0 1 {name=l228 sig_type=std_logic lab=B14}
C {devices/lab_pin.sym} 660 2640 0 0 {name=l229 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 700 2640 0 1 {name=l230 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 730 2628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 2640 0 0 {name=MB14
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
C {devices/lab_pin.sym} 1040 2610 0 1 {name=l231 sig_type=std_logic lab=B14}
C {devices/lab_pin.sym} 1040 2670 0 1 {name=l232 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 2640 0 0 {name=l233 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1040 2640 0 1 {name=l234 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1070 2628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 2640 0 0 {name=MB15C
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
C {devices/lab_pin.sym} 1380 2610 0 1 {name=l235 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1380 2670 0 1 {name=l236 sig_type=std_logic lab=B15}
C {devices/lab_pin.sym} 1340 2640 0 0 {name=l237 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 2640 0 1 {name=l238 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 1410 2628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2640 0 0 {name=MB15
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
C {devices/lab_pin.sym} 1720 2610 0 1 {name=l239 sig_type=std_logic lab=B15}
C {devices/lab_pin.sym} 1720 2670 0 1 {name=l240 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 2640 0 0 {name=l241 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 2640 0 1 {name=l242 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 1750 2628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2860 0 0 {name=MB16C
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
C {devices/lab_pin.sym} 20 2830 0 1 {name=l243 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l244 sig_type=std_logic lab=B16}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l245 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l246 sig_type=std_logic lab=VSSA}
T {unit cascode, W/L kept} 50 2848 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 2860 0 0 {name=MB16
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
C {devices/lab_pin.sym} 360 2830 0 1 {name=l247 sig_type=std_logic lab=B16}
C {devices/lab_pin.sym} 360 2890 0 1 {name=l248 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 2860 0 0 {name=l249 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 2860 0 1 {name=l250 sig_type=std_logic lab=VSSA}
T {unit W/L, 4x area for match} 390 2848 0 0 0.2 0.2 {}
T {Wire loads} -20 2990 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 3080 0 0 {name=CWSG m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 3050 0 1 {name=l251 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 0 3110 0 1 {name=l252 sig_type=std_logic lab=VSSA}
T {wire load estimate} 50 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 3080 0 0 {name=CWIN m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 3050 0 1 {name=l253 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 340 3110 0 1 {name=l254 sig_type=std_logic lab=VSSA}
T {wire load estimate} 390 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 3080 0 0 {name=CWNC2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 3050 0 1 {name=l255 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 680 3110 0 1 {name=l256 sig_type=std_logic lab=VSSA}
T {wire load estimate} 730 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 3080 0 0 {name=CWDG m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 3050 0 1 {name=l257 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 1020 3110 0 1 {name=l258 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1070 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 3080 0 0 {name=CWSD m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 3050 0 1 {name=l259 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1360 3110 0 1 {name=l260 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1410 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 3080 0 0 {name=CWCA m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 3050 0 1 {name=l261 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1700 3110 0 1 {name=l262 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1750 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 3080 0 0 {name=CWNC1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2040 3050 0 1 {name=l263 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 2040 3110 0 1 {name=l264 sig_type=std_logic lab=VSSA}
T {wire load estimate} 2090 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 3080 0 0 {name=CWCS1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2380 3050 0 1 {name=l265 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 2380 3110 0 1 {name=l266 sig_type=std_logic lab=VSSA}
T {wire load estimate} 2430 3068 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 3080 0 0 {name=CWCS2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 3050 0 1 {name=l267 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 2720 3110 0 1 {name=l268 sig_type=std_logic lab=VSSA}
T {wire load estimate} 2770 3068 0 0 0.2 0.2 {}
