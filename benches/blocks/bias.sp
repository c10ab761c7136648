* boola_bias testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/boola_bias.spice
.param vdd=3.3
.temp 27

vdd_a vdda 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
xdut vdda 0 iref vbn vcn vbp vcp vref vtig vcal boola_bias

* IREF: 10 uA with 100 MOhm to the pin level
iref_src 0 iref 10u
vref_lvl iref_lvl 0 1.1
rref iref iref_lvl 100meg

* one NMOS and one PMOS unit stack on the lines
vsink nsink 0 0.6
xsc nsink vcn nsm 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu nsm vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrc psrc 0 {vdd - 0.9}
xpc psrc vcp psm vdda sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu psm vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* operating point
op
let vth_tig = @m.xdut.xmnt.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vov_tig = v(vtig) - vth_tig
let tig_headroom = v(vdda) - v(vtig)
let vcal_error_mv = 1000 * (v(vcal) - v(vdda) / 2)
let idd_ua = -1e6 * i(vdd_a)
let i_nunit_ua = -1e6 * i(vsink)
let i_punit_ua = 1e6 * i(vsrc)
let v_iref = v(iref)
echo "vbn = $&v(vbn)"
echo "vcn = $&v(vcn)"
echo "vbp = $&v(vbp)"
echo "vcp = $&v(vcp)"
echo "vref = $&v(vref)"
echo "vtig = $&v(vtig)"
echo "vcal = $&v(vcal)"
echo "v_iref = $&v_iref"
echo "vov_tig = $&vov_tig"
echo "tig_headroom = $&tig_headroom"
echo "vcal_error_mv = $&vcal_error_mv"
echo "i_nunit_ua = $&i_nunit_ua"
echo "i_punit_ua = $&i_punit_ua"
echo "idd_ua = $&idd_ua"

* supply rejection of the ground-referenced outputs at 1 MHz
ac lin 1 1meg 1meg
let vref_ripple = mag(v(vref))
let vbn_ripple = mag(v(vbn))
let vcal_ripple = mag(v(vcal))
let vtig_ripple = mag(v(vtig))
echo "vref_ripple_1m = $&vref_ripple"
echo "vbn_ripple_1m = $&vbn_ripple"
echo "vtig_ripple_1m = $&vtig_ripple"
echo "vcal_ripple_1m = $&vcal_ripple"

* start-up from zero with a 10 us supply ramp
tran 50n 60u uic
meas tran vbn_end find v(vbn) at=59u
meas tran vcn_end find v(vcn) at=59u
meas tran vref_end find v(vref) at=59u
let vbn_lo = 0.99 * vbn_end
let vref_lo = 0.99 * vref_end
meas tran t_vbn when v(vbn) = vbn_lo rise=last
meas tran t_vref when v(vref) = vref_lo rise=last
* time after the end of the ramp, zero when the lines settle during it
let t_settle = (t_vbn gt t_vref) * t_vbn + (t_vbn le t_vref) * t_vref - 10u
let startup_us = 1e6 * t_settle * (t_settle gt 0) + 0
echo "startup_us = $&startup_us"
.endc
.end
