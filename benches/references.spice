* Bias and control currents of the benches, from cascoded PMOS sources on VDDA
* The ideal sources iref and ictrl set the currents, and benches alter them by these names.

* The mirrors run from a copy of VDDA, so that their current stays out of i(vdda)
eref_supply REFSUP 0 VDDA 0 1

* cascode bias of both PMOS mirrors, from the IREF branch
xcasc_diode RCASC RCASC REFSUP REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_sinkc RCASC RIREF_TOP RCASC_SINK 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasc_sink RCASC_SINK RIREF_BOTTOM 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IREF
iref 0 RIREF_TOP dc 10u pwl(0 10u 1 10u)
xiref_diodec RIREF_TOP RIREF_TOP RIREF_BOTTOM 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiref_diode RIREF_BOTTOM RIREF_BOTTOM 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiref_sinkc RIREF_GATE RIREF_TOP RIREF_SINK 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiref_sink RIREF_SINK RIREF_BOTTOM 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiref_inc RIREF_GATE RCASC RIREF_IN REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiref_in RIREF_IN RIREF_GATE REFSUP REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiref_outc RIREF_OUT RCASC RIREF_MID REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiref_out RIREF_MID RIREF_GATE REFSUP REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
viref_out RIREF_OUT IREF 0
cpin_iref IREF 0 1p

* ICTRL
ictrl 0 RICTRL_TOP dc {ictrl_dc} pwl(0 {ictrl_dc} 1 {ictrl_dc})
xictrl_diodec RICTRL_TOP RICTRL_TOP RICTRL_BOTTOM 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xictrl_diode RICTRL_BOTTOM RICTRL_BOTTOM 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xictrl_sinkc RICTRL_GATE RICTRL_TOP RICTRL_SINK 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xictrl_sink RICTRL_SINK RICTRL_BOTTOM 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xictrl_inc RICTRL_GATE RCASC RICTRL_IN REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xictrl_in RICTRL_IN RICTRL_GATE REFSUP REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xictrl_outc RICTRL_OUT RCASC RICTRL_MID REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xictrl_out RICTRL_MID RICTRL_GATE REFSUP REFSUP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
victrl_out RICTRL_OUT ICTRL 0
cpin_ictrl ICTRL 0 1p
