v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output and calibration switches} -420 -440 0 0 0.6 0.6 {}
T {CAL = 0: the core output OUTC drives the IOUT pin, up to +-115 uA.
CAL = 1: the pin is opened and OUTC returns through 200 kOhm to VCAL (VDDA / 2),
so the comparator reads the sign of the core's output current at RCAL.} -420 -380 0 0 0.25 0.25 {}

T {Pin switch} -260 -160 0 0 0.35 0.35 {}
T {W = 20: under 40 mV at
115 uA, bottom of the swing} 60 -180 0 0 0.2 0.2 {}
T {W = 40: under 40 mV at
115 uA, top of the swing} 60 150 0 0 0.2 0.2 {}
T {+-115 uA} 120 -30 0 0 0.3 0.3 {}

T {Calibration switch} -330 240 0 0 0.35 0.35 {}
T {minimum size, carries
a few uA only} 60 220 0 0 0.2 0.2 {}
T {a few uA} 120 370 0 0 0.3 0.3 {}

T {200 kOhm to VCAL} 540 190 0 0 0.35 0.35 {}
T {four 50 kOhm res_high_po segments in series,
one LSB of trim (0.5 uA) gives 100 mV at RCAL} 540 230 0 0 0.2 0.2 {}

T {Wire load estimate} -420 680 0 0 0.35 0.35 {}

N -420 0 -200 0 {lab=OUTC}
N -200 0 -30 0 {lab=OUTC}
N -30 -100 -30 0 {lab=OUTC}
N -30 0 -30 100 {lab=OUTC}
N 30 -100 30 0 {lab=IOUT}
N 30 0 30 100 {lab=IOUT}
N 30 0 300 0 {lab=IOUT}

N -200 0 -200 400 {lab=OUTC}
N -200 400 -30 400 {lab=OUTC}
N -30 300 -30 400 {lab=OUTC}
N -30 400 -30 500 {lab=OUTC}
N 30 300 30 400 {lab=RCAL}
N 30 400 30 500 {lab=RCAL}
N 30 400 300 400 {lab=RCAL}

N 580 400 610 400 {lab=RS[3:1],RCAL}
N 670 400 700 400 {lab=VCAL,RS[3:1]}

C {devices/iopin.sym} -420 -300 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -420 -270 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} -420 0 0 1 {name=p3 lab=OUTC}
C {devices/iopin.sym} 300 0 0 0 {name=p4 lab=IOUT}
C {devices/iopin.sym} 300 400 0 0 {name=p5 lab=RCAL}
C {devices/iopin.sym} 860 400 0 0 {name=p6 lab=VCAL}
C {devices/ipin.sym} -380 -230 0 0 {name=p7 lab=CAL}
C {devices/ipin.sym} -380 -200 0 0 {name=p8 lab=CALB}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 1 0 {name=MPN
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
C {devices/lab_pin.sym} 0 -140 1 0 {name=l1 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 0 -100 3 0 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 3 0 {name=MPP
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
C {devices/lab_pin.sym} 0 140 3 0 {name=l3 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 0 100 1 0 {name=l4 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 280 1 0 {name=MCN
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
C {devices/lab_pin.sym} 0 260 1 0 {name=l5 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 0 300 3 0 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 3 0 {name=MCP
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
C {devices/lab_pin.sym} 0 540 3 0 {name=l7 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 0 500 1 0 {name=l8 sig_type=std_logic lab=VDDA}

C {sky130_fd_pr/res_high_po_0p35.sym} 640 400 3 0 {name=R[4:1]
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l9 sig_type=std_logic lab=RS[3:1],RCAL}
C {devices/lab_pin.sym} 700 400 0 1 {name=l10 sig_type=std_logic lab=VCAL,RS[3:1]}
C {devices/lab_pin.sym} 640 420 3 0 {name=l11 sig_type=std_logic lab=VSSA}

C {devices/capa.sym} -400 760 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -400 730 0 1 {name=l12 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} -400 790 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -240 760 0 0 {name=CWR[3:1] m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -240 730 0 1 {name=l14 sig_type=std_logic lab=RS[3:1]}
C {devices/lab_pin.sym} -240 790 0 1 {name=l15 sig_type=std_logic lab=VSSA}
