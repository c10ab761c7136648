BOOLA ota_loop: loop gain of the input conveyor, broken at the OTA's sense input
* The input-side blocks are placed as in the top, with the core as the split's load and the trim DAC on
* IIN. The loop is opened between IIN and the OTA's sense input by Middlebrook's two injections.
.param iin_dc=0 ictrl_dc=12.5u
.include ../spice/boola_core.spice

xbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA 0 IIN SENSE VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZP ZN boola_split
xcore VDDA 0 ZP ZN VTIG ICTRL VBN VCN VBP VCP OUTC XP XP boola_core
xtrim VDDA 0 IIN VBN VCN VBP VCP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 boola_trim

* loop break
vbreak SENSE IIN dc 0 ac 1
iinject 0 SENSE dc 0 ac 0

vdda VDDA 0 {vdd}
vquiet QUIET 0 1.65
iin QUIET IIN dc {iin_dc}
rin_source IIN QUIET 1meg
cin_source IIN QUIET 5p
vpin_level PINLEVEL 0 1.1
iref 0 IREF 10u
rref_source IREF PINLEVEL 100meg
ictrl 0 ICTRL dc {ictrl_dc}
rctrl_source ICTRL PINLEVEL 100meg
vmid MID 0 {vdd / 2}
rload OUTC MID 10k
cload OUTC 0 2p

* trim bits at VDDA level through 500 Ohm, set per case below
vt0 DT0 0 0
vt1 DT1 0 0
vt2 DT2 0 0
vt3 DT3 0 0
vt4 DT4 0 0
vt5 DT5 0 {vdd}
vtb0 DTB0 0 {vdd}
vtb1 DTB1 0 {vdd}
vtb2 DTB2 0 {vdd}
vtb3 DTB3 0 {vdd}
vtb4 DTB4 0 {vdd}
vtb5 DTB5 0 0
rt0 DT0 T0 500
rt1 DT1 T1 500
rt2 DT2 T2 500
rt3 DT3 T3 500
rt4 DT4 T4 500
rt5 DT5 T5 500
rtb0 DTB0 TB0 500
rtb1 DTB1 TB1 500
rtb2 DTB2 TB2 500
rtb3 DTB3 TB3 500
rtb4 DTB4 TB4 500
rtb5 DTB5 TB5 500

.control
set num_threads=1
save v(iin) v(sense) v(vdda) i(vbreak)
op
set supply = $&v(vdda)

* (input, trim code): (-100 uA, 0), (0, 32), (+100 uA, 63)
foreach case 0 1 2
  if $case = 0
    alter iin dc = -100u
    let code = 0
  end
  if $case = 1
    alter iin dc = 0
    let code = 32
  end
  if $case = 2
    alter iin dc = 100u
    let code = 63
  end
  foreach bit 0 1 2 3 4 5
    let level = floor(code / 2 ^ $bit) - 2 * floor(code / 2 ^ ($bit + 1))
    let high = level * $supply
    let low = (1 - level) * $supply
    alter vt$bit dc = $&high
    alter vtb$bit dc = $&low
  end
  alter vbreak acmag = 1
  alter iinject acmag = 0
  ac dec 40 10 1g
  set voltage_plot = $curplot
  alter vbreak acmag = 0
  alter iinject acmag = 1
  ac dec 40 10 1g
  let voltage_ratio = -{$voltage_plot}.v(iin) / {$voltage_plot}.v(sense)
  let forward = -i(vbreak)
  let current_ratio = -forward / (forward + 1)
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=unity
  let pm_deg = 180 + phase_unity
  let unity_mhz = unity / 1e6
  let dc_gain_db = loop_db[0]
  print pm_deg unity_mhz dc_gain_db
end
.endc
.end
