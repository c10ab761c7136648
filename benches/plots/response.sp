BOOLA response: frequency response at gains 0.08, 0.5 and 1 into 10 kOhm and 2 pF
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=1 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include ../surround.spice
.include ../static_digital.spice

.control
set num_threads=1
save i(vload)
foreach value 1u 6.25u 12.5u
  alter ictrl dc = $value
  ac dec 20 1k 100meg
  let magnitude = abs(i(vload))
  let phase_deg = ph(i(vload)) * 180 / pi
  wrdata response_$value.txt magnitude phase_deg
  let gain_1k = magnitude[0]
  print gain_1k
end
.endc
.end
