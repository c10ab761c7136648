BOOLA ota_loop: loop gain of the input conveyor, broken at the OTA's sense input inside the top
* The loop is opened between IIN and the OTA's sense input by Middlebrook's two injections: a series
* voltage and then a shunt current, combined so that neither side's impedance skews the result. The whole
* top is in place, with its wire loads, the trim DAC on IIN and the core as the splitter's load.
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

iinject_ota 0 SENSE dc 0 ac 0

.control
set num_threads=1
save v(iin) v(sense) v(vddd) i(vbreak_ota)
op
set logic_supply = $&v(vddd)

* Source capacitance on IIN: the application's 5 pF, the largest that the datasheet allows, then a
* small one, which moves the loop's high-frequency poles up.
set sources = ( 5p 8p 0.5p )
set names = ( pm_deg pm_cmax_deg pm_cmin_deg )
set labels = ( c5p c8p c0p5 )
set index = 0
foreach source $sources
  let next = $index + 1
  set index = $&next
  alter cin_source capacitance = $source
  set worst = 180

  * (input, trim code): (-100 uA, 0), (0, 32), (+100 uA, 63)
  foreach case 0 1 2
    if $case = 0
      alter iin dc = -100u
      set code = 0
    end
    if $case = 1
      alter iin dc = 0
      set code = 32
    end
    if $case = 2
      alter iin dc = 100u
      set code = 63
    end
    foreach bit 0 1 2 3 4 5
      let level = (floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1))) * $logic_supply
      alter vtrim$bit dc = $&level
    end
    alter vbreak_ota acmag = 1
    alter iinject_ota acmag = 0
    ac dec 25 1k 1g
    set voltage_plot = $curplot
    alter vbreak_ota acmag = 0
    alter iinject_ota acmag = 1
    ac dec 25 1k 1g
    let voltage_ratio = -{$voltage_plot}.v(iin) / {$voltage_plot}.v(sense)
    let forward = -i(vbreak_ota)
    let current_ratio = -forward / (forward + 1)
    let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    wrdata loop_{$labels[$index]}_code{$code}.txt loop
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=unity
    let margin = 180 + phase_unity
    let unity_mhz = unity / 1e6
    let dc_gain_db = loop_db[0]
    echo "case csource $source code $code margin $&margin deg unity $&unity_mhz MHz dc gain $&dc_gain_db dB"
    if margin < $worst
      set worst = $&margin
    end
    destroy $voltage_plot
  end
  echo "$names[$index] = $worst"
end
let cmax_pf = 8
print cmax_pf
.endc
.end
