v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -280 0 0 {name=p_ZP lab=ZP}
C {devices/iopin.sym} -400 -260 0 0 {name=p_ZN lab=ZN}
C {devices/ipin.sym} -400 -240 0 0 {name=p_VTIG lab=VTIG}
T {Triode transimpedance pair} -400 -360 0 0 0.4 0.4 {}
T {Interleaved fingers, order P N N P P N N P} -20 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 20 0 0 {name=MTP1
W=0.75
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
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 20 0 0 {name=l3 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 50 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 20 0 0 {name=MTN1
W=0.75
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
C {devices/lab_pin.sym} 360 -10 0 1 {name=l5 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 20 0 0 {name=l7 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 360 20 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 390 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 20 0 0 {name=MTN2
W=0.75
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
C {devices/lab_pin.sym} 700 -10 0 1 {name=l9 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 700 50 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 20 0 0 {name=l11 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 700 20 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 730 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 20 0 0 {name=MTP2
W=0.75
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
C {devices/lab_pin.sym} 1040 -10 0 1 {name=l13 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l15 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 1070 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 20 0 0 {name=MTP3
W=0.75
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
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l17 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l19 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 1380 20 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 1410 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 20 0 0 {name=MTN3
W=0.75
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
C {devices/lab_pin.sym} 1720 -10 0 1 {name=l21 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l23 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 1750 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MTN4
W=0.75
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 50 228 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 240 0 0 {name=MTP4
W=0.75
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
C {devices/lab_pin.sym} 360 210 0 1 {name=l29 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 360 270 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 240 0 0 {name=l31 sig_type=std_logic lab=VTIG}
C {devices/lab_pin.sym} 360 240 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {L as the VTIG replica, W for 5 kOhm} 390 228 0 0 0.2 0.2 {}
