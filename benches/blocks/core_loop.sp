* boola_gm VDS loop of side P: loop gain through a probe between XP and XPG
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/boola_bias.spice
.include ../../build/xschem/boola_ccii.spice
.include ../../build/xschem/boola_split.spice
.include ../../build/xschem/boola_ti.spice
.include ../../build/xschem/boola_gm.spice
.param vdd=3.3
.temp 27

vdd_a vdda 0 {vdd}
xbias vdda 0 iref vbn vcn vbp vcp vref vtig vcal boola_bias
xccii vdda 0 iin iin vref vbn vcn vbp vcp sg boola_ccii
xsplit vdda 0 sg vbn vcn vbp vcp zp zn boola_split

* the two core cells with the wire loads of boola_core
xti 0 zp zn vtig boola_ti
xgm vdda 0 zp zn ictrl vbn vcn vbp vcp out xp xpg boola_gm
cwire_zp zp 0 15f
cwire_zn zn 0 15f
cwire_vtig vtig 0 20f
cwire_xp xp 0 5f

* probe, voltage in series toward the gates, current into XP
vprobe xpg xp dc 0 ac 1
iprobe 0 xp dc 0 ac 0

iref_src 0 iref 10u
vref_lvl iref_lvl 0 1.1
rref iref iref_lvl 100meg
ictrl_src 0 ictrl dc 12.5u
rctrl ictrl iref_lvl 100meg
iin_src 0 iin dc 0
vquiet quiet 0 1.65
rin_src iin quiet 1meg
cin_src iin quiet 5p
vmid mid 0 {vdd / 2}
rload out mid 10k
cload out 0 2p

.control
set num_threads=1
save xp vprobe#branch

* voltage and current injection at each bias case, margin at unity gain
set levels = ( 1u 1u 12.5u 12.5u )
set inputs = ( -100u 100u -100u 100u )
set k = 0
foreach tag ictrl1_neg ictrl1_pos ictrl12p5_neg ictrl12p5_pos
  let next = $k + 1
  set k = "$&next"
  alter ictrl_src dc = $levels[$k]
  alter iin_src dc = $inputs[$k]
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1k 1g
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1k 1g
  let a1 = {$first}.vprobe#branch
  let b1 = {$first}.xp
  let c1 = vprobe#branch
  let d1 = xp
  let loop = -1 / (1 - 1 / (2 * (a1 * d1 - b1 * c1) - b1 - c1))
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac ugf when loop_mag = 1 fall = 1
  meas ac phase_ugf find loop_phase at = ugf
  let pm = 180 + phase_ugf
  let dc_gain_db = db(loop_mag[0])
  let ugf_mhz = ugf / 1e6
  echo "pm_{$tag} = $&pm"
  echo "ugf_mhz_{$tag} = $&ugf_mhz"
  echo "loop_gain_db_{$tag} = $&dc_gain_db"
end
.endc
.end
