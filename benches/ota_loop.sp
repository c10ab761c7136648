BOOLA ota_loop: loop gain of the input conveyor, broken at the OTA's sense input inside the top
* The loop is opened between IIN and the OTA's sense input by Middlebrook's two injections: a series
* voltage and then a shunt current, combined so that neither side's impedance skews the result. The whole
* top is in place, with its wire loads, the trim DAC on IIN and the core as the splitter's load.
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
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
set index = 0
set gm_worst = 1000
set returns_total = 0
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
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=unity
    let margin = 180 + phase_unity
    let unity_mhz = unity / 1e6
    let dc_gain_db = loop_db[0]

    * gain margin at every -180 degree crossing, and any rise back through 0 dB after the first fall
    let frequency_hz = real(frequency)
    let points = length(loop_db)
    let gain_margin = 1000
    let gain_margin_mhz = 0
    let fallen = 0
    let returns = 0
    let peak_db = -1000
    let index = 1
    while index < points
      let phase_before = loop_phase[index - 1]
      let phase_after = loop_phase[index]
      let turn_before = floor((phase_before + 180) / 360)
      let turn_after = floor((phase_after + 180) / 360)
      let db_before = loop_db[index - 1]
      let db_after = loop_db[index]
      if turn_before <> turn_after
        let edge = 360 * max(turn_before, turn_after) - 180
        let fraction = (edge - phase_before) / (phase_after - phase_before)
        let db_there = db_before + fraction * (db_after - db_before)
        if -db_there < gain_margin
          let gain_margin = -db_there
          let gain_margin_mhz = frequency_hz[index - 1] * (frequency_hz[index] / frequency_hz[index - 1]) ^ fraction / 1e6
        end
      end
      if db_before >= 0 and db_after < 0
        let fallen = 1
      end
      if fallen > 0 and db_before < 0 and db_after >= 0
        let returns = returns + 1
      end
      if fallen > 0 and db_after > peak_db
        let peak_db = db_after
      end
      let index = index + 1
    end

    * A return through 0 dB counts as no margin at all: report minus the peak above 0 dB.
    if returns > 0 and -peak_db < gain_margin
      let gain_margin = -peak_db
    end
    echo "case csource $source code $code margin $&margin deg unity $&unity_mhz MHz dc gain $&dc_gain_db dB gain margin $&gain_margin dB at $&gain_margin_mhz MHz returns $&returns"
    if gain_margin < $gm_worst
      set gm_worst = $&gain_margin
    end
    let returns_sum = $returns_total + returns
    set returns_total = $&returns_sum
    if margin < $worst
      set worst = $&margin
    end
    destroy $voltage_plot
  end
  echo "$names[$index] = $worst"
end
echo "gm_min_db = $gm_worst"
echo "second_crossings = $returns_total"
let cmax_pf = 8
print cmax_pf
.endc
.end
