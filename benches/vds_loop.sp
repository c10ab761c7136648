BOOLA vds_loop: loop gain of both drain regulation loops in the gm stage, broken inside the top, in both ranges
* Each side's loop is opened at the core's break pins (XP and XPG, XN and XNG) by Middlebrook's two
* injections: a series voltage and then a shunt current, combined so that neither side's impedance skews
* the result. The other side stays closed.
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

iinject_vds_p 0 XPG dc 0 ac 0
iinject_vds_n 0 XNG dc 0 ac 0

.control
set num_threads=1
save v(xp) v(xpg) v(xn) v(xng) v(vddd) i(vbreak_vds_p) i(vbreak_vds_n)

* each range, side and (control, input): the smallest and largest gain at both ends of the input range;
* the low range's switched copies load XPG and XNG with their gates alone
set levels = ( 1u 1u 12.5u 12.5u )
set inputs = ( -100u 100u -100u 100u )
foreach range 0 1
  if $range = 1
    op
    let range_level = v(vddd)
    alter vrange dc = $&range_level
    set suffix = "_low"
  else
    set suffix = ""
  end
  set worst = 180
  foreach side p n
    set side_worst = 180
    set index = 0
    foreach case ictrl1_neg ictrl1_pos ictrl12p5_neg ictrl12p5_pos
      let next = $index + 1
      set index = "$&next"
      alter ictrl dc = $levels[$index]
      alter iin dc = $inputs[$index]
      alter vbreak_vds_$side acmag = 1
      alter iinject_vds_$side acmag = 0
      ac dec 25 1k 200meg
      set voltage_plot = $curplot
      alter vbreak_vds_$side acmag = 0
      alter iinject_vds_$side acmag = 1
      ac dec 25 1k 200meg
      alter iinject_vds_$side acmag = 0
      let voltage_ratio = -{$voltage_plot}.v(x$side) / {$voltage_plot}.v(x{$side}g)
      let forward = -i(vbreak_vds_$side)
      let current_ratio = -forward / (forward + 1)
      let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
      wrdata loop_{$side}{$suffix}_{$case}.txt loop
      let loop_db = db(loop)
      let loop_phase = 180 / pi * cph(loop)
      meas ac unity when loop_db=0 fall=1
      meas ac phase_unity find loop_phase at=unity
      let margin = 180 + phase_unity
      let unity_mhz = unity / 1e6
      let dc_gain_db = loop_db[0]
      echo "case range $range side $side $case margin $&margin deg unity $&unity_mhz MHz dc gain $&dc_gain_db dB"
      if margin < $side_worst
        set side_worst = $&margin
      end
      destroy $voltage_plot
    end
    echo "pm_{$side}{$suffix}_deg = $side_worst"
    if $side_worst < $worst
      set worst = $side_worst
    end
  end
  echo "pm{$suffix}_deg = $worst"
end
.endc
.end
