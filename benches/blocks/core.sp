BOOLA core block: gain, control law, offset by share, supply current, bandwidth and distortion
* The front end drives the core as in the chain. The untrimmed offset is printed whole and split into the
* drain loops' share and the output mirrors' share, each referred to the input at gain 1.

xbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA 0 IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZP ZN boola_split

* core on its own supply branch
.include ../../spice/boola_core.spice
vsup_core VDDA VDDC 0
xcore VDDC 0 ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT XP XP XN XN RANGEH RANGEB boola_core
vrangeh RANGEH 0 0
vrangeb RANGEB 0 {vdd}

* wire loads of the top between the blocks
cwire_iin IIN 0 50f
cwire_sg SG 0 30f
cwire_zp ZP 0 20f
cwire_zn ZN 0 20f
cwire_out OUT 0 40f

* supplies, IREF and ICTRL through 100 MOhm from their pin levels
vdda VDDA 0 {vdd}
vpin_level PINLEVEL 0 1.1
iref 0 IREF 10u
rref_source IREF PINLEVEL 100meg
ictrl 0 ICTRL dc 12.5u
rctrl_source ICTRL PINLEVEL 100meg

* IIN from a current source with 1 MOhm and 5 pF to a quiet 1.65 V
vquiet QUIET 0 1.65
iin QUIET IIN dc 0 ac 1
* the distortion signal, zero in DC and AC
iin_sine QUIET IIN dc 0 sin(0 100u 10k)
rin_source IIN QUIET 1meg
cin_source IIN QUIET 5p

* load, i(vload) is the current out of OUT
vmid MID 0 {vdd / 2}
vload OUT LOAD 0
rload LOAD MID 10k
cload LOAD 0 2p

.options reltol=1e-4 abstol=1e-12

.control
set num_threads=1

* operating point at full scale, zero input
op
let idd_core_ua = 1e6 * i(vsup_core)
let tig_headroom = v(vdda) - v(vtig)
let vds_gm = v(xcore.xgm.dp)
let vov_mb = v(xcore.xgm.g) - v(xcore.xgm.dp) - @m.xcore.xgm.xmbp.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ib_p = abs(@m.xcore.xgm.xmbp.msky130_fd_pr__nfet_g5v0d10v5[id])
let ib_n = abs(@m.xcore.xgm.xmbn.msky130_fd_pr__nfet_g5v0d10v5[id])
let loop_p = abs(@m.xcore.xgm.xm47p.msky130_fd_pr__pfet_g5v0d10v5[id])
let loop_n = abs(@m.xcore.xgm.xm47n.msky130_fd_pr__pfet_g5v0d10v5[id])
let sink = abs(@m.xcore.xgm.xmno.msky130_fd_pr__nfet_g5v0d10v5[id])
* MOP's eight units, from the node OUT: what the load takes and MNO sinks
let copy_p = i(vload) + sink
let id_gm_ua = 1e6 * (loop_p + ib_p)
let id_loop_ua = 1e6 * loop_p
let ib_ua = 1e6 * ib_p
echo "idd_core_ua = $&idd_core_ua"
echo "tig_headroom = $&tig_headroom"
echo "vds_gm = $&vds_gm"
echo "vov_mb = $&vov_mb"
echo "id_gm_ua = $&id_gm_ua"
echo "id_loop_ua = $&id_loop_ua"
echo "ib_ua = $&ib_ua"

* Shares of the output offset. The drain loops give the gm devices' conductance times the P-N difference
* of their drain voltages, less the P-N difference of the M_b currents that flow into those drains. The
* output mirrors give the copy errors of MOP on side P and of the NMOS mirror on side N.
let offset_out = i(vload)
set offset_out = "$&offset_out"
let vds_gm_n = v(xcore.xgm.dn)
set vds_p = "$&vds_gm"
set vds_n = "$&vds_gm_n"
set gm_current_p = "$&id_gm_ua"
let gm_current = 1e6 * (loop_n + ib_n)
set gm_current_n = "$&gm_current"
let loop_part = ib_p - ib_n
set ib_difference = "$&loop_part"
let mirror_part = (copy_p - loop_p) - (sink - loop_n)
set mirror_out = "$&mirror_part"

* The gm devices' gates do not move with ICTRL, so a small step of ICTRL moves only their drain voltage
* and gives their drain conductance.
alter ictrl dc = 13.5u
op
let step_p = 1e6 * abs(@m.xcore.xgm.xm47p.msky130_fd_pr__pfet_g5v0d10v5[id]) + 1e6 * abs(@m.xcore.xgm.xmbp.msky130_fd_pr__nfet_g5v0d10v5[id]) - $gm_current_p
let step_n = 1e6 * abs(@m.xcore.xgm.xm47n.msky130_fd_pr__pfet_g5v0d10v5[id]) + 1e6 * abs(@m.xcore.xgm.xmbn.msky130_fd_pr__nfet_g5v0d10v5[id]) - $gm_current_n
let gds_p = 1e-6 * step_p / (v(xcore.xgm.dp) - $vds_p)
let gds_n = 1e-6 * step_n / (v(xcore.xgm.dn) - $vds_n)
let gds_gm_us = 1e6 * (gds_p + gds_n) / 2
echo "gds_gm_us = $&gds_gm_us"
let loop_out = 1e-6 * gds_gm_us * ($vds_p - $vds_n) - $ib_difference
set loop_out = "$&loop_out"
alter ictrl dc = 12.5u

* DC gain at the six control points, slope over IIN +-10 uA
set sweeps = ( )
foreach level 1u 2.5u 5u 7.5u 10u 12.5u
  alter ictrl dc = $level
  dc iin -10u 10u 10u
  set sweeps = ( $sweeps $curplot )
end
let ictrl_ua = vector(6)
let gain = vector(6)
let ictrl_ua[0] = 1
let ictrl_ua[1] = 2.5
let ictrl_ua[2] = 5
let ictrl_ua[3] = 7.5
let ictrl_ua[4] = 10
let ictrl_ua[5] = 12.5
let point = 0
foreach sweep $sweeps
  let gain[point] = ({$sweep}.vload#branch[2] - {$sweep}.vload#branch[0]) / 20u
  let point = point + 1
end
let gain_12p5 = gain[5]
let gain_7p5 = gain[3]
let gain_1 = gain[0]
echo "gain_12p5 = $&gain_12p5"
echo "gain_7p5 = $&gain_7p5"
echo "gain_1 = $&gain_1"

* untrimmed offset at gain 1 referred to the input, whole and by share
let offset_ua = 1e6 * $offset_out / gain_12p5
let loop_offset_ua = 1e6 * $loop_out / gain_12p5
let mirror_offset_ua = 1e6 * $mirror_out / gain_12p5
echo "offset_ua = $&offset_ua"
echo "loop_offset_ua = $&loop_offset_ua"
echo "mirror_offset_ua = $&mirror_offset_ua"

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
print ictrl_ua gain deviation_pct
let ictrl_half_ua = (0.5 - intercept) / slope_per_ua
echo "ictrl_half_ua = $&ictrl_half_ua"
let ictrl_half = 1e-6 * ictrl_half_ua
set ictrl_half = "$&ictrl_half"

* the loop device stays on at 1 uA over the full input range
save all @m.xcore.xgm.xm47p.msky130_fd_pr__pfet_g5v0d10v5[id]
alter ictrl dc = 1u
dc iin -100u 100u 20u
let loop_min_1_ua = 1e6 * vecmin(abs(@m.xcore.xgm.xm47p.msky130_fd_pr__pfet_g5v0d10v5[id]))
let vds_1_mv = 1000 * v(xcore.xgm.dp)[5]
echo "loop_min_1_ua = $&loop_min_1_ua"
echo "vds_1_mv = $&vds_1_mv"

* bandwidth at full scale into 10 kOhm and 2 pF
alter ictrl dc = 12.5u
ac dec 20 1k 200meg
let response = mag(i(vload))
let band_ref = response[0]
let band_edge = band_ref / sqrt(2)
meas ac f3db when response = band_edge fall = 1
let bandwidth_mhz = f3db / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"

* distortion at half gain, 100 uA peak at 10 kHz; scripts/thd.tcl reads the last period
alter ictrl dc = $ictrl_half
tran 0.1u 200u 0 0.1u
wrdata core_thd.txt i(vload)
.endc
.end
