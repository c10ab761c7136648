BOOLA gain: DC transfer of the whole chain at 12.5 uA and 7.5 uA control, in both ranges
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload) v(iin) v(vddd) i(vsup_bias) i(vsup_ccii) i(vsup_split) i(vsup_core) i(vsup_trim)

dc iin -10u 10u 20u
let iout = i(vload)
let fullscale = (iout[1] - iout[0]) / 20u
print fullscale

alter ictrl dc = 7.5u
dc iin -10u 10u 20u
let iout = i(vload)
let gain_7p5 = (iout[1] - iout[0]) / 20u
print gain_7p5

alter ictrl dc = 12.5u
op
let out_zero_input_ua = i(vload) * 1e6
let iin_v = v(iin)
print out_zero_input_ua iin_v

* Supply current of each biased block. The comparator, switches and shifters draw none when idle, but
* an operating point can leave their latches balanced mid-way, so the power bench reads them in a
* transient instead.
let supply_bias_ua = i(vsup_bias) * 1e6
let supply_ccii_ua = i(vsup_ccii) * 1e6
let supply_split_ua = i(vsup_split) * 1e6
let supply_core_ua = i(vsup_core) * 1e6
let supply_trim_ua = i(vsup_trim) * 1e6
print supply_bias_ua supply_ccii_ua supply_split_ua supply_core_ua supply_trim_ua

* low range: one output unit of eight
let range_level = v(vddd)
alter vrange dc = $&range_level
dc iin -10u 10u 20u
let iout = i(vload)
let gain_low = (iout[1] - iout[0]) / 20u
let gain_low_error_pct = 100 * (gain_low / 0.125 - 1)
print gain_low gain_low_error_pct
op
let supply_core_low_ua = i(vsup_core) * 1e6
print supply_core_low_ua
.endc
.end
