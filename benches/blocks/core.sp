* boola_core testbench: gain, control law, offset, supply, distortion and bandwidth
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/boola_bias.spice
.include ../../build/xschem/boola_ccii.spice
.include ../../build/xschem/boola_split.spice
.include ../../build/xschem/boola_ti.spice
.include ../../build/xschem/boola_gm.spice
.include ../../spice/boola_core.spice
.param vdd=3.3
.temp 27
.options reltol=1e-4 abstol=1e-12

vdd_a vdda 0 {vdd}
xbias vdda 0 iref vbn vcn vbp vcp vref vtig vcal boola_bias
xccii vdda 0 iin iin vref vbn vcn vbp vcp sg boola_ccii
xsplit vdda 0 sg vbn vcn vbp vcp zp zn boola_split

* core on its own supply branch
vdd_core vdda vddc 0
xcore vddc 0 zp zn vtig ictrl vbn vcn vbp vcp out xp xp boola_core

* IREF and ICTRL with 100 MOhm to their pin levels
iref_src 0 iref 10u
vref_lvl iref_lvl 0 1.1
rref iref iref_lvl 100meg
ictrl_src 0 ictrl dc 12.5u
rctrl ictrl iref_lvl 100meg

* IIN from a current source with 1 MOhm and 5 pF to a quiet 1.65 V
iin_src 0 iin dc 0 ac 1 sin(0 100u 10k)
vquiet quiet 0 1.65
rin_src iin quiet 1meg
cin_src iin quiet 5p

* load, i(vload) is the current out of OUT
vmid mid 0 {vdd / 2}
vload load mid 0
rload out load 10k
cload out 0 2p

.control
set num_threads=1

* operating point at full scale, zero input
op
let idd_core_ua = 1e6 * i(vdd_core)
let offset_ua = 1e6 * i(vload)
let vds_gm = v(xcore.xgm.dp)
let vov_gm = v(xcore.xgm.gp) - @m.xcore.xgm.xm1p1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vov_ti = v(vtig) - @m.xcore.xti.xmtp1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let tig_headroom = v(vdda) - v(vtig)
let id_gm_ua = 2e6 * @m.xcore.xgm.xm1p1.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_loop_ua = 1e6 * @m.xcore.xgm.xm47p.msky130_fd_pr__pfet_g5v0d10v5[id]
let vov_mb = v(xcore.xgm.g) - v(xcore.xgm.dp) - @m.xcore.xgm.xmbp.msky130_fd_pr__nfet_g5v0d10v5[vth]
let v_zp = v(zp)
echo "idd_core_ua = $&idd_core_ua"
echo "offset_ua = $&offset_ua"
echo "vds_gm = $&vds_gm"
echo "vov_gm = $&vov_gm"
echo "id_gm_ua = $&id_gm_ua"
echo "id_loop_ua = $&id_loop_ua"
echo "vov_mb = $&vov_mb"
echo "v_zp = $&v_zp"
echo "vov_ti = $&vov_ti"
echo "tig_headroom = $&tig_headroom"

* DC gain at the six control points, slope over IIN +/-10 uA
save all @m.xcore.xgm.xm47p.msky130_fd_pr__pfet_g5v0d10v5[id]
foreach level 1u 2.5u 5u 7.5u 10u 12.5u
  alter ictrl_src dc = $level
  dc iin_src -100u 100u 10u
end
let ictrl_ua = vector(6)
let gain = vector(6)
let loop_min_ua = vector(6)
let ictrl_ua[0] = 1
let ictrl_ua[1] = 2.5
let ictrl_ua[2] = 5
let ictrl_ua[3] = 7.5
let ictrl_ua[4] = 10
let ictrl_ua[5] = 12.5
let point = 0
foreach sweep dc1 dc2 dc3 dc4 dc5 dc6
  let gain[point] = ({$sweep}.vload#branch[11] - {$sweep}.vload#branch[9]) / 20u
  let loop_min_ua[point] = 1e6 * vecmin({$sweep}.@m.xcore.xgm.xm47p.msky130_fd_pr__pfet_g5v0d10v5[id])
  let point = point + 1
end
let gain_12p5 = gain[5]
let gain_7p5 = gain[3]
let gain_1 = gain[0]
let vds_1_mv = 1000 * dc1.v(xcore.xgm.dp)[10]
echo "gain_12p5 = $&gain_12p5"
echo "gain_7p5 = $&gain_7p5"
echo "gain_1 = $&gain_1"
echo "vds_1_mv = $&vds_1_mv"

* least-squares line through the control points
let sx = (6 * mean(ictrl_ua))
let sy = (6 * mean(gain))
let sxx = (6 * mean(ictrl_ua * ictrl_ua))
let sxy = (6 * mean(ictrl_ua * gain))
let slope_per_ua = (6 * sxy - sx * sy) / (6 * sxx - sx * sx)
let intercept = (sy - slope_per_ua * sx) / 6
let line = intercept + slope_per_ua * ictrl_ua
let deviation_pct = 100 * abs(gain - line) / line
let linearity_pct = vecmax(deviation_pct)
echo "linearity_pct = $&linearity_pct"
print ictrl_ua gain deviation_pct loop_min_ua

* the loop device stays on at 1 uA over the full input swing
let loop_min_1_ua = loop_min_ua[0]
echo "loop_min_1_ua = $&loop_min_1_ua"
* control level for half gain, from the line
let ictrl_half_ua = (0.5 - intercept) / slope_per_ua
echo "ictrl_half_ua = $&ictrl_half_ua"
let ictrl_half = 1e-6 * ictrl_half_ua
set half = "$&ictrl_half"

* bandwidth at full scale into 10 kOhm and 2 pF
alter ictrl_src dc = 12.5u
ac dec 20 1k 200meg
let response = mag(i(vload))
let band_ref = response[0]
let band_edge = band_ref / sqrt(2)
meas ac f3db when response = band_edge fall = 1
let bandwidth_mhz = f3db / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"

* distortion at half gain, 100 uA peak at 10 kHz
alter ictrl_src dc = $half
tran 0.1u 200u 0 0.1u
linearize i(vload)
let samples = length(time)
let first = samples - 1001
let last = samples - 2
let wave = i(vload)[$&first,$&last]
let phase = 2 * pi * 10k * time[$&first,$&last]
let harmonic = 1
let power = 0
let fundamental = 0
while harmonic < 10
  let re = mean(wave * cos(harmonic * phase))
  let im = mean(wave * sin(harmonic * phase))
  let amplitude = 2 * sqrt(re * re + im * im)
  if harmonic = 1
    let fundamental = amplitude
  else
    let power = power + amplitude * amplitude
  end
  let harmonic = harmonic + 1
end
let thd_pct = 100 * sqrt(power) / fundamental
let gain_tran = fundamental / 100u
echo "thd_pct = $&thd_pct"
echo "gain_tran = $&gain_tran"
.endc
.end
