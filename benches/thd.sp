BOOLA thd: 100 uA peak at 10 kHz, gain 0.5, gain 1 and the low range's 0.0625, into 10 kOhm to mid-supply
.param iin_dc=0 ictrl_dc=6.25u
.param iin_ac=0 iin_amp=100u vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

* harmonics near 1e-3 of the fundamental need a tighter tolerance than the default
.options reltol=1e-4

.control
set num_threads=1
save i(vload) v(xdut.vtig) v(vdda) v(vddd)

* control current for a DC gain of 0.50; the gain is close to proportional to ICTRL
set ictrl_value = 6.25e-6
repeat 1
  alter ictrl dc = $ictrl_value
  dc iin -10u 10u 20u
  let iout = i(vload)
  let gain = (iout[1] - iout[0]) / 20u
  let next_value = $ictrl_value * 0.5 / gain
  set ictrl_value = $&next_value
end
alter ictrl dc = $ictrl_value
dc iin -10u 10u 20u
let iout = i(vload)
let gain_half = (iout[1] - iout[0]) / 20u
let ictrl_half_ua = $ictrl_value * 1e6
print gain_half ictrl_half_ua

op
let ti_headroom_v = v(vdda) - v(xdut.vtig)
print ti_headroom_v

* two periods; the last one is analysed
alter @ictrl[pwl] = [ 0 $ictrl_value 1 $ictrl_value ]
tran 100n 200u 0 100n
wrdata thd_half.txt i(vload)

* full scale at gain 1; the operating point takes the DC value and the transient the PWL, so set both
alter ictrl dc = 12.5u
alter @ictrl[pwl] = [ 0 12.5u 1 12.5u ]
tran 100n 200u 0 100n
wrdata thd_full.txt i(vload)

* low range at gain 0.0625, its control current found as for gain 0.50
let range_level = v(vddd)[0]
alter vrange dc = $&range_level
set ictrl_value = 6.25e-6
repeat 1
  alter ictrl dc = $ictrl_value
  dc iin -10u 10u 20u
  let iout = i(vload)
  let gain = (iout[1] - iout[0]) / 20u
  let next_value = $ictrl_value * 0.0625 / gain
  set ictrl_value = $&next_value
end
alter ictrl dc = $ictrl_value
dc iin -10u 10u 20u
let iout = i(vload)
let gain_low = (iout[1] - iout[0]) / 20u
let ictrl_low_ua = $ictrl_value * 1e6
print gain_low ictrl_low_ua
alter @ictrl[pwl] = [ 0 $ictrl_value 1 $ictrl_value ]
tran 100n 200u 0 100n
wrdata thd_low.txt i(vload)
.endc
.end
