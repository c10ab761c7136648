BOOLA startup: supplies ramp in 10 us from zero, +50 uA in, settling of the output against its operating point
.param iin_dc=50u ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=1 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload)
op
let settled_ua = i(vload) * 1e6
print settled_ua
set settled = $&settled_ua

* zero initial conditions; a chain that never settles reads 1000
tran 20n 60u uic
let deviation = abs(i(vload) * 1e6 - $settled) - 1
let final_deviation = deviation[length(deviation) - 1]
if final_deviation > 0
  let settle_us = 1000
else
  meas tran last_out when deviation=0 cross=last
  let settle_us = (last_out - 10u) * 1e6
  let from_ramp_start_us = last_out * 1e6
  print from_ramp_start_us
  if settle_us < 0
    let settle_us = 0
  end
end
print settle_us
.endc
.end
