BOOLA core_loop: loop gain of both drain regulation loops, opened at the core's XP / XPG and XN / XNG
* Middlebrook's two injections, a series voltage and then a shunt current, are combined so that neither
* side's impedance skews the result. pm_deg is the worst of both sides and the four bias cases.

* The bias, conveyor and splitter come in as schematics. Where they are listed cells of the
* configuration (the block benches), signoff drops these copies and supplies its own.
.include ../../build/xschem/boola_bias.spice
.include ../../build/xschem/boola_ccii.spice
.include ../../build/xschem/boola_split.spice
xbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA 0 IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZP ZN boola_split
.include ../../spice/boola_core.spice
xcore VDDA 0 ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT XP XPG XN XNG RANGEH RANGEB boola_core
vrangeh RANGEH 0 0
vrangeb RANGEB 0 {vdd}

* wire loads of the top between the blocks
cwire_iin IIN 0 50f
cwire_sg SG 0 30f
cwire_zp ZP 0 20f
cwire_zn ZN 0 20f
cwire_out OUT 0 40f

* loop breaks, one side opened at a time
vbreak_p XPG XP dc 0 ac 0
iinject_p 0 XPG dc 0 ac 0
vbreak_n XNG XN dc 0 ac 0
iinject_n 0 XNG dc 0 ac 0

* supplies, IREF and ICTRL through 100 MOhm from their pin levels
vdda VDDA 0 {vdd}
vpin_level PINLEVEL 0 1.1
iref 0 IREF 10u
rref_source IREF PINLEVEL 100meg
ictrl 0 ICTRL dc 12.5u
rctrl_source ICTRL PINLEVEL 100meg

* IIN from a current source with 1 MOhm and 5 pF to a quiet 1.65 V
vquiet QUIET 0 1.65
iin QUIET IIN dc 0
rin_source IIN QUIET 1meg
cin_source IIN QUIET 5p

* load: 10 kOhm and 2 pF to a quiet mid-supply
vmid MID 0 {vdd / 2}
rload OUT MID 10k
cload OUT 0 2p

.control
set num_threads=1
save v(xp) v(xpg) v(xn) v(xng) i(vbreak_p) i(vbreak_n)

* (control, input): the smallest and largest loop gain at both ends of the input range
set worst = 180
set levels = ( 1u 1u 12.5u 12.5u )
set inputs = ( -100u 100u -100u 100u )
foreach side p n
  set side_worst = 180
  set index = 0
  foreach case ictrl1_neg ictrl1_pos ictrl12p5_neg ictrl12p5_pos
    let next = $index + 1
    set index = "$&next"
    alter ictrl dc = $levels[$index]
    alter iin dc = $inputs[$index]
    alter vbreak_$side acmag = 1
    alter iinject_$side acmag = 0
    ac dec 40 100 1g
    set voltage_plot = $curplot
    alter vbreak_$side acmag = 0
    alter iinject_$side acmag = 1
    ac dec 40 100 1g
    alter iinject_$side acmag = 0
    let voltage_ratio = -{$voltage_plot}.v(x$side) / {$voltage_plot}.v(x{$side}g)
    let forward = -i(vbreak_$side)
    let current_ratio = -forward / (forward + 1)
    let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    wrdata loop_{$side}_{$case}.txt loop
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=unity
    let margin = 180 + phase_unity
    let unity_mhz = unity / 1e6
    let dc_gain_db = loop_db[0]
    echo "pm_{$side}_{$case} = $&margin"
    echo "ugf_mhz_{$side}_{$case} = $&unity_mhz"
    echo "loop_gain_db_{$side}_{$case} = $&dc_gain_db"
    if margin < $side_worst
      set side_worst = "$&margin"
    end
    destroy $voltage_plot
  end
  echo "pm_{$side}_deg = $side_worst"
  if $side_worst < $worst
    set worst = "$side_worst"
  end
end
echo "pm_deg = $worst"
.endc
.end
