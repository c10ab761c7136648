BOOLA offset: untrimmed offset at gain 1 and code 32, input referred
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload)

* output at zero input, and the gain from a 2 uA step about it
dc iin -1u 1u 1u
let iout = i(vload)
let gain = (iout[2] - iout[0]) / 2u
let out_zero_ua = 1e6 * iout[1]
let offset_ua = out_zero_ua / gain
print gain out_zero_ua offset_ua
.endc
.end
