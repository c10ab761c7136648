BOOLA startup: +50 uA in, supplies ramp in 10 us from zero, references with the supply and 20 us late
.param iin_dc=50u ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=1 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

* Gear integration: the trapezoidal rule rings from one time step to the next on the extracted core
* (+-1 uA at the output, period two steps), which the settling band would count as unsettled.
.option method=gear

.control
set num_threads=1
save i(vload) i(viref_out) i(victrl_out)

* operating point: the output to settle to, and the currents that reach IREF and ICTRL
op
let settled_ua = i(vload) * 1e6
let iref_ua = i(viref_out) * 1e6
let ictrl_ua = i(victrl_out) * 1e6
print settled_ua iref_ua ictrl_ua
set settled = $&settled_ua

* A working chain gives about +50 uA out (gain 0.85 to 1.15). Anything else at the end of a run reads
* 1000, because a dead operating point would otherwise judge a dead transient as settled.
set working_low = 42.5
set working_high = 57.5

* references with the supply
tran 100n 40u uic
let out_ua = i(vload) * 1e6
let deviation = abs(out_ua - $settled) - 1
let final_ramp_ua = out_ua[length(out_ua) - 1]
let final_deviation = deviation[length(deviation) - 1]
let settle_ramp_us = 1000
if final_deviation <= 0 & final_ramp_ua > $working_low & final_ramp_ua < $working_high
  meas tran last_ramp when deviation=0 cross=last
  let settle_ramp_us = (last_ramp - 10u) * 1e6
  if settle_ramp_us < 0
    let settle_ramp_us = 0
  end
end
set settle_ramp = $&settle_ramp_us
print final_ramp_ua settle_ramp_us

* references arriving 20 us after the end of the ramp
alter @iref[pwl] = [ 0 0 30u 0 30.2u 10u 1 10u ]
alter @ictrl[pwl] = [ 0 0 30u 0 30.2u 12.5u 1 12.5u ]
tran 100n 60u uic
let out_ua = i(vload) * 1e6
let deviation = abs(out_ua - $settled) - 1
let final_late_ua = out_ua[length(out_ua) - 1]
let final_deviation = deviation[length(deviation) - 1]
let settle_late_us = 1000
if final_deviation <= 0 & final_late_ua > $working_low & final_late_ua < $working_high
  meas tran last_late when deviation=0 cross=last
  let settle_late_us = (last_late - 30u) * 1e6
  if settle_late_us < 0
    let settle_late_us = 0
  end
end
print final_late_ua settle_late_us

let settle_us = $settle_ramp
if settle_late_us > settle_us
  let settle_us = settle_late_us
end
print settle_us
.endc
.end
