BOOLA block calsw: pin switch drop over the output swing, calibration path and leakage
.csparam vlogic={vddd}

vdd_a vdda 0 {vdd}
vdd_d vddd 0 {vddd}

* VCAL from the real bias cell
xbias vdda 0 iref vbn vcn vbp vcp vref vtig vcal boola_bias
iref_src 0 iref 10u
vref_lvl iref_lvl 0 1.1
rref iref iref_lvl 100meg

* CAL from the logic through its level shifter
vcal_in cal_src 0 0
rcal_in cal_src cal_d 500
xls vddd 0 vdda 0 cal_d cal calb boola_lsup

* core output stand-in, current out of the core into OUTC
icore 0 outc 0
rcore outc mid 100meg

* pin load: 10 kOhm and 2 pF to a quiet mid-supply source
vmid mid 0 {vdd / 2}
rload iout mid 10k
cload iout 0 2p

xdut vdda 0 outc iout rcal vcal cal calb boola_calsw

.control
set num_threads=1

* normal operation: output current up to 115 uA each way, IOUT swings mid-supply +/- 1.15 V
dc icore -115u 115u 5u
let drop = v(outc) - v(iout)
meas dc iout_low find v(iout) at=-115u
meas dc iout_high find v(iout) at=115u
meas dc drop_low find drop at=-115u
meas dc drop_high find drop at=115u
meas dc drop_mid find drop at=5u
let drop_max_mv = 1000 * max(abs(drop_low), abs(drop_high))
let ron_low = abs(drop_low) / 115u
let ron_high = abs(drop_high) / 115u
let ron_mid = abs(drop_mid) / 5u
meas dc drop_m60 find drop at=-60u
meas dc drop_p60 find drop at=60u
let ron_m60 = abs(drop_m60) / 60u
let ron_p60 = abs(drop_p60) / 60u
let ron_max = max(max(max(ron_low, ron_high), max(ron_m60, ron_p60)), ron_mid)
let rcal_idle_mv = 1000 * vecmax(abs(v(rcal) - v(vcal)))
echo "iout_low = $&iout_low"
echo "iout_high = $&iout_high"
echo "drop_max_mv = $&drop_max_mv"
echo "ron_low_ohm = $&ron_low"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_high_ohm = $&ron_high"
echo "ron_max_ohm = $&ron_max"
echo "rcal_idle_mv = $&rcal_idle_mv"

* calibration: core current through the 200 kOhm, the pin opened
alter vcal_in dc = $&vlogic
dc icore -5u 5u 0.5u
let rcal_ohm = ((v(rcal)[20] - v(vcal)[20]) - (v(rcal)[0] - v(vcal)[0])) / 10u
let series_mv = 1000 * vecmax(abs(v(outc) - v(rcal)))
let leak_na = 1e9 * vecmax(abs(v(iout) - v(mid)) / 10k)
let outc_low = vecmin(v(outc))
let outc_high = vecmax(v(outc))
let rcal_kohm = rcal_ohm / 1000
echo "rcal_kohm = $&rcal_kohm"
echo "cal_series_mv = $&series_mv"
echo "pin_leak_na = $&leak_na"
echo "outc_cal_low = $&outc_low"
echo "outc_cal_high = $&outc_high"
.endc
.end
