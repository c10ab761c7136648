v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -160 0 0 {name=p_OUTC lab=OUTC}
C {devices/iopin.sym} -400 -140 0 0 {name=p_IOUT lab=IOUT}
C {devices/iopin.sym} -400 -120 0 0 {name=p_RCAL lab=RCAL}
C {devices/iopin.sym} -400 -100 0 0 {name=p_VCAL lab=VCAL}
C {devices/ipin.sym} -400 -80 0 0 {name=p_CAL lab=CAL}
C {devices/ipin.sym} -400 -60 0 0 {name=p_CALB lab=CALB}
T {output and calibration switches} -400 -260 0 0 0.4 0.4 {}
T {pin switch} -20 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -260 0 0 {name=MPP
W=40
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
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {under 40 mV at 115 uA, top of swing} 70 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPN
W=20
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {under 40 mV at 115 uA, bottom of swing} 70 -112 0 0 0.2 0.2 {}
T {calibration switch} 300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -260 0 0 {name=MCP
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
C {devices/lab_pin.sym} 340 -290 0 1 {name=l9 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l10 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l11 sig_type=std_logic lab=RCAL}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {few uA only} 390 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -100 0 0 {name=MCN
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
C {devices/lab_pin.sym} 340 -130 0 1 {name=l13 sig_type=std_logic lab=RCAL}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l14 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l15 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {few uA only} 390 -112 0 0 0.2 0.2 {}
T {200 kOhm to VCAL} 620 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 -200 0 0 {name=R1
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l17 sig_type=std_logic lab=RCAL}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l18 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l19 sig_type=std_logic lab=VSSA}
T {50 kOhm segment} 710 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -200 0 0 {name=R2
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l20 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l21 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l22 sig_type=std_logic lab=VSSA}
T {50 kOhm segment} 990 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -200 0 0 {name=R3
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l23 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l24 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l25 sig_type=std_logic lab=VSSA}
T {50 kOhm segment} 1270 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -200 0 0 {name=R4
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l26 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l27 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l28 sig_type=std_logic lab=VSSA}
T {50 kOhm segment} 1550 -212 0 0 0.2 0.2 {}
T {wire load estimate} -20 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 120 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 90 0 1 {name=l29 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} 0 150 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 160 120 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 90 0 1 {name=l31 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 160 150 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 320 120 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 320 90 0 1 {name=l33 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 320 150 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 480 120 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 480 90 0 1 {name=l35 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 480 150 0 1 {name=l36 sig_type=std_logic lab=VSSA}
