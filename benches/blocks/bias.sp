BOOLA bias block: lines, replica feed, start-up and the bench's reference sources
.param ictrl_dc=12.5u

vdda VDDA 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
xdut VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
.include ../references.spice

* ICTRL pin load as at the gm stage's input diode
xctrl_load ICTRL ICTRL 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* one NMOS and one PMOS unit stack on the lines
vsink NSINK 0 0.6
xsink_cascode NSINK VCN NSINK_MID 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink NSINK_MID VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsource PSOURCE 0 {vdd - 0.9}
xsource_cascode PSOURCE VCP PSOURCE_MID VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource PSOURCE_MID VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The replica feed's units are a vector instance, which ngspice cannot probe by name. This unit on the
* same gate and drain voltage gives their saturation voltage.
efeed_drain FEED_PROBE 0 VTIG 0 1
xfeed_probe FEED_PROBE xdut.VF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* operating point
op
set vbn_final = $&v(vbn)
set vref_final = $&v(vref)
let vth_tig = @m.xdut.xmnt.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vov_tig = v(vtig) - vth_tig
let tig_headroom = v(vdda) - v(vtig)
let replica_ua = 1e6 * @m.xdut.xmnt.msky130_fd_pr__nfet_g5v0d10v5[id]
let feed_vdsat = abs(@m.xfeed_probe.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let feed_margin = tig_headroom - feed_vdsat
let vcal_error_mv = 1000 * (v(vcal) - v(vdda) / 2)
let idd_ua = -1e6 * i(vdda) - 1e6 * abs(@m.xfeed_probe.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_nunit_ua = -1e6 * i(vsink)
let i_punit_ua = 1e6 * i(vsource)
let v_iref = v(iref)
let su = v(xdut.su)
let pullup_ua = 1e6 * @m.xdut.xmsus.msky130_fd_pr__nfet_g5v0d10v5[id]
let injector_ratio = @m.xdut.xmsui.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xdut.xmnc.msky130_fd_pr__nfet_g5v0d10v5[id]
let iref_error_pct = 100 * (i(viref_out) / 10u - 1)
let ictrl_error_pct = 100 * (i(victrl_out) / 12.5u - 1)
let v_ictrl = v(ictrl)
echo "vbn = $&v(vbn)"
echo "vcn = $&v(vcn)"
echo "vbp = $&v(vbp)"
echo "vcp = $&v(vcp)"
echo "vref = $&v(vref)"
echo "vtig = $&v(vtig)"
echo "vcal = $&v(vcal)"
echo "v_iref = $&v_iref"
echo "v_ictrl = $&v_ictrl"
echo "vov_tig = $&vov_tig"
echo "tig_headroom = $&tig_headroom"
echo "feed_vdsat = $&feed_vdsat"
echo "feed_margin = $&feed_margin"
echo "replica_ua = $&replica_ua"
echo "vcal_error_mv = $&vcal_error_mv"
echo "i_nunit_ua = $&i_nunit_ua"
echo "i_punit_ua = $&i_punit_ua"
echo "idd_ua = $&idd_ua"
echo "su = $&su"
echo "pullup_ua = $&pullup_ua"
echo "injector_ratio = $&injector_ratio"
echo "iref_error_pct = $&iref_error_pct"
echo "ictrl_error_pct = $&ictrl_error_pct"

* control source at the bottom of its range
alter ictrl dc = 1u
op
let ictrl_low_error_pct = 100 * (i(victrl_out) / 1u - 1)
echo "ictrl_low_error_pct = $&ictrl_low_error_pct"
alter ictrl dc = 12.5u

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

* start-up from zero with a 10 us supply ramp, counted from the start of the ramp until VBN and VREF
* stay within 1 %; a line that never gets there reads 1000
tran 100n 40u uic
let vbn_error = abs(v(vbn) / $vbn_final - 1) - 0.01
let vref_error = abs(v(vref) / $vref_final - 1) - 0.01
let worst_error = vbn_error * (vbn_error gt vref_error) + vref_error * (vbn_error le vref_error)
let startup_us = 1000
if worst_error[length(worst_error) - 1] < 0
  meas tran last_ramp when worst_error=0 cross=last
  let startup_us = last_ramp * 1e6
end
echo "startup_us = $&startup_us"

* references arriving 20 us after the end of the ramp, counted from their arrival
alter @iref[pwl] = [ 0 0 30u 0 30.2u 10u 1 10u ]
alter @ictrl[pwl] = [ 0 0 30u 0 30.2u 12.5u 1 12.5u ]
tran 100n 60u uic
let su_waiting = v(xdut.su)
meas tran su_before find su_waiting at=29u
let vbn_error = abs(v(vbn) / $vbn_final - 1) - 0.01
let vref_error = abs(v(vref) / $vref_final - 1) - 0.01
let worst_error = vbn_error * (vbn_error gt vref_error) + vref_error * (vbn_error le vref_error)
let startup_late_us = 1000
if worst_error[length(worst_error) - 1] < 0
  meas tran last_late when worst_error=0 cross=last
  let startup_late_us = last_late * 1e6 - 30
end
echo "startup_late_us = $&startup_late_us"
.endc
.end
