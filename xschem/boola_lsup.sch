v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_VDDD lab=VDDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p_VSSD lab=VSSD}
C {devices/iopin.sym} -400 -160 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -140 0 0 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -400 -120 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} -400 -100 0 0 {name=p_OUT lab=OUT}
C {devices/opin.sym} -400 -80 0 0 {name=p_OUTB lab=OUTB}
T {VDDD to VDDA level shifter} -400 -260 0 0 0.4 0.4 {}
T {input inverter, VDDD} -20 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPI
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
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {L=0.5 cuts hot leakage} 70 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNI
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=VSSD}
T {L=0.5 cuts hot leakage} 70 -152 0 0 0.2 0.2 {}
T {cross-coupled stage, VDDA} 300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -260 0 0 {name=MPL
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
C {devices/lab_pin.sym} 340 -290 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l11 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {long and narrow, loses to MNL} 390 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -260 0 0 {name=MPR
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
C {devices/lab_pin.sym} 660 -290 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l14 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {long and narrow, loses to MNR} 710 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -100 0 0 {name=MNL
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
C {devices/lab_pin.sym} 340 -130 0 1 {name=l17 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l18 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {wins at VDDD 1.62 V, VDDA 3.6 V} 390 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -100 0 0 {name=MNR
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
C {devices/lab_pin.sym} 660 -130 0 1 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l22 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {wins at VDDD 1.62 V, VDDA 3.6 V} 710 -112 0 0 0.2 0.2 {}
T {output buffers, VDDA} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -260 0 0 {name=MPO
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
C {devices/lab_pin.sym} 980 -290 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 940 -260 0 0 {name=l26 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 -260 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {drives a TG gate, few ns} 1030 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -100 0 0 {name=MNO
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
C {devices/lab_pin.sym} 980 -130 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l30 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {drives a TG gate, few ns} 1030 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -260 0 0 {name=MPOB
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
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 -260 0 0 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l35 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1300 -260 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {drives a TG gate, few ns} 1350 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -100 0 0 {name=MNOB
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
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l37 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l38 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {drives a TG gate, few ns} 1350 -112 0 0 0.2 0.2 {}
T {wire load estimate} -20 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 120 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 90 0 1 {name=l41 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 0 150 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 160 120 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 90 0 1 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 160 150 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 320 120 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 320 90 0 1 {name=l45 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 320 150 0 1 {name=l46 sig_type=std_logic lab=VSSA}
