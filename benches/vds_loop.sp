BOOLA vds_loop: loop gain of the P side's drain regulation in the gm stage, broken inside the top
* The loop is opened at the core's break pins XP and XPG by Middlebrook's two injections: a series
* voltage and then a shunt current, combined so that neither side's impedance skews the result.
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include surround.spice
.include static_digital.spice

iinject_vds 0 XPG dc 0 ac 0

.control
set num_threads=1
save v(xp) v(xpg) i(vbreak_vds)
set worst = 180

* (control, input): the smallest and largest gain at both ends of the input range
foreach control 1u 12.5u
  foreach input -100u 100u
    alter ictrl dc = $control
    alter iin dc = $input
    alter vbreak_vds acmag = 1
    alter iinject_vds acmag = 0
    ac dec 25 1k 200meg
    set voltage_plot = $curplot
    alter vbreak_vds acmag = 0
    alter iinject_vds acmag = 1
    ac dec 25 1k 200meg
    let voltage_ratio = -{$voltage_plot}.v(xp) / {$voltage_plot}.v(xpg)
    let forward = -i(vbreak_vds)
    let current_ratio = -forward / (forward + 1)
    let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=unity
    let margin = 180 + phase_unity
    let unity_mhz = unity / 1e6
    let dc_gain_db = loop_db[0]
    echo "case ictrl $control iin $input margin $&margin deg unity $&unity_mhz MHz dc gain $&dc_gain_db dB"
    if margin < $worst
      set worst = $&margin
    end
    destroy $voltage_plot
  end
end
echo "pm_deg = $worst"
.endc
.end
