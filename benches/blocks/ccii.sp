BOOLA block ccii: input resistance, supply ripple, currents and start-up of the conveyor and splitter
.param iin_dc=0

* supply, split per block for the currents
vdda VDDA 0 dc {vdd} ac 0 pwl(0 0 10u {vdd})
vsup_bias VDDA SUP_BIAS 0
vsup_ccii VDDA SUP_CCII 0
vsup_split VDDA SUP_SPLIT 0

* front end as in the top, SENSE joined to IIN
iref 0 IREF 10u
vpin_level PINLEVEL 0 1.1
rref_source IREF PINLEVEL 100meg
xbias SUP_BIAS 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii SUP_CCII 0 IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit SUP_SPLIT 0 SG VBN VCN VBP VCP ZP ZN boola_split
rzp ZP 0 5k
rzn ZN 0 5k

* input source and pin wire load
vquiet QUIET 0 1.65
iin QUIET IIN dc {iin_dc} ac 0
rin_source IIN QUIET 1meg
cin_source IIN QUIET 5p
cwire_iin IIN 0 50f

.control
set num_threads=1
save all

* operating point at zero input
op
let i_bias_ua = 1e6 * i(vsup_bias)
let i_ccii_ua = 1e6 * i(vsup_ccii)
let i_split_ua = 1e6 * i(vsup_split)
let i_p_ua = 1e6 * v(zp) / 5k
let i_n_ua = 1e6 * v(zn) / 5k
let i_s_ua = 4e6 * @m.xccii.xms1.msky130_fd_pr__pfet_g5v0d10v5[id]
let hold_mv = 1000 * (v(iin) - v(vref))
echo "i_bias_ua = $&i_bias_ua"
echo "i_ccii_ua = $&i_ccii_ua"
echo "i_split_ua = $&i_split_ua"
echo "i_s_ua = $&i_s_ua"
echo "i_p_ua = $&i_p_ua"
echo "i_n_ua = $&i_n_ua"
echo "vref = $&v(vref)"
echo "hold_mv = $&hold_mv"

* input resistance at 1 kHz
alter iin acmag = 1
ac lin 1 1k 1k
let rin_ohm = mag(v(iin))
echo "rin_ohm = $&rin_ohm"

* supply ripple at 1 MHz
* Twice the difference of the branch currents is the output current at gain 1.
alter iin acmag = 0
alter vdda acmag = 1
ac lin 1 1meg 1meg
let ripple_uapv = 2e6 * mag(v(zp) - v(zn)) / 5k
let ripple_p_uapv = 1e6 * mag(v(zp)) / 5k
let ripple_n_uapv = 1e6 * mag(v(zn)) / 5k
let iin_ripple_mvpv = 1000 * mag(v(iin))
echo "ripple_uapv = $&ripple_uapv"
echo "ripple_p_uapv = $&ripple_p_uapv"
echo "ripple_n_uapv = $&ripple_n_uapv"
echo "iin_ripple_mvpv = $&iin_ripple_mvpv"

* start-up with +50 uA in, judged against this deck's own operating point
alterparam iin_dc = 50u
reset
op
let out_op = 2 * (v(zp) - v(zn)) / 5k
set out_ref = $&out_op
tran 20n 60u uic
let out = 2 * (v(zp) - v(zn)) / 5k
let miss = abs(out - $out_ref)
meas tran miss_end find miss at=59u
meas tran t_last when miss=1u cross=last
let settled_at_us = 1e6 * t_last
let startup_us = 1e6 * (t_last - 10u) * (t_last gt 10u) + 0
if miss_end gt 1u
  let startup_us = 1000
end
let out_ua = 1e6 * $out_ref
echo "out_50u_ua = $&out_ua"
echo "settled_at_us = $&settled_at_us"
echo "startup_us = $&startup_us"
.endc
.end
