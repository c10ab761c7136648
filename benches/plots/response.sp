BOOLA response: frequency response at gains 0.08, 0.5 and 1 into 10 kOhm and 2 pF
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=1 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include ../surround.spice
.include ../static_digital.spice

.control
set num_threads=1
save i(vload)
* ICTRL 1, 6.25 and 12.5 uA
alter ictrl dc = 1u
ac dec 20 1k 200meg
let magnitude = abs(i(vload))
let phase_deg = ph(i(vload)) * 180 / pi
wrdata response_low.txt magnitude phase_deg
let gain_low = magnitude[0]
print gain_low

alter ictrl dc = 6.25u
ac dec 20 1k 200meg
let magnitude = abs(i(vload))
let phase_deg = ph(i(vload)) * 180 / pi
wrdata response_half.txt magnitude phase_deg
let gain_half = magnitude[0]
print gain_half

alter ictrl dc = 12.5u
ac dec 20 1k 200meg
let magnitude = abs(i(vload))
let phase_deg = ph(i(vload)) * 180 / pi
wrdata response_full.txt magnitude phase_deg
let gain_full = magnitude[0]
print gain_full
.endc
.end
