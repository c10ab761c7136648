BOOLA gain: DC transfer of the whole chain at 12.5 uA and 7.5 uA control
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload) i(vdda) i(vddd) v(iin) i(vsup_bias) i(vsup_ccii) i(vsup_split) i(vsup_core) i(vsup_trim)
+ i(vsup_calsw) i(vsup_cmp) i(vsup_shift0) i(vsup_shift1) i(vsup_shift2) i(vsup_shift3) i(vsup_shift4)
+ i(vsup_shift5) i(vsup_shiftcal) i(vsup_shiftstrobe)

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
let vdda_ua = -i(vdda) * 1e6
let vddd_ua = -i(vddd) * 1e6
let out_zero_input_ua = i(vload) * 1e6
let iin_v = v(iin)
print vdda_ua vddd_ua out_zero_input_ua iin_v

* supply current of each block
foreach block bias ccii split core trim calsw cmp
  let block_ua = i(vsup_$block) * 1e6
  echo "supply_$block""_ua = $&block_ua"
end
let shifters_ua = (i(vsup_shift0) + i(vsup_shift1) + i(vsup_shift2) + i(vsup_shift3) + i(vsup_shift4) + i(vsup_shift5) + i(vsup_shiftcal) + i(vsup_shiftstrobe)) * 1e6
print shifters_ua
.endc
.end
