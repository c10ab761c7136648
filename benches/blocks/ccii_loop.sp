BOOLA block ccii_loop: conveyor loop gain, opened between IIN and SENSE

* Cells come in as schematics. Where they are listed cells of the configuration, signoff drops these
* copies and supplies its own (the drawn block's extraction in the front end's configuration).
.include ../../build/xschem/boola_bias.spice
.include ../../build/xschem/boola_ccii.spice
.include ../../build/xschem/boola_split.spice
.param iin_dc=0 itrim_dc=0

* front end, with two 5 kOhm resistors standing in for the TI loads
vdda VDDA 0 {vdd}
iref 0 IREF 10u
vpin_level PINLEVEL 0 1.1
rref_source IREF PINLEVEL 100meg
xbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA 0 IIN SENSE VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZP ZN boola_split
rzp ZP 0 5k
rzn ZN 0 5k

* input and trim currents, source impedance and pin wire load
vquiet QUIET 0 1.65
iin QUIET IIN dc {iin_dc}
itrim QUIET IIN dc {itrim_dc}
rin_source IIN QUIET 1meg
cin_source IIN QUIET 5p
cwire_iin IIN 0 50f

* AC probe
* The 1 kH choke closes the loop for the operating point only, and the 1 kF capacitor drives SENSE.
lbreak IIN SENSE 1k
cbreak SENSE INJECT 1k
vinject INJECT 0 dc 0 ac 1

.control
set num_threads=1
let pm_min = 180
let gm_min = 1000
let returns_total = 0

* (input, trim): (-100 uA, -16 uA), (0, 0), (+100 uA, +15.5 uA)
foreach case 1 2 3
  if $case = 1
    set label = low
    alterparam iin_dc = -100u
    alterparam itrim_dc = -16u
  end
  if $case = 2
    set label = zero
    alterparam iin_dc = 0
    alterparam itrim_dc = 0
  end
  if $case = 3
    set label = high
    alterparam iin_dc = 100u
    alterparam itrim_dc = 15.5u
  end
  reset
  ac dec 40 100 1g
  let loop = -v(iin) / v(sense)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=unity
  let pm = 180 + phase_unity
  let unity_mhz = unity / 1e6
  let dc_gain_db = loop_db[0]

  * gain margin at every -180 degree crossing, and any rise back through 0 dB after the first fall
  let frequency_hz = real(frequency)
  let points = length(loop_db)
  let gm = 1000
  let gm_mhz = 0
  let crossings = 0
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
      let crossings = crossings + 1
      if -db_there < gm
        let gm = -db_there
        let gm_mhz = frequency_hz[index - 1] * (frequency_hz[index] / frequency_hz[index - 1]) ^ fraction / 1e6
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
  if returns > 0 and -peak_db < gm
    let gm = -peak_db
  end
  echo "pm_{$label}_deg = $&pm"
  echo "gm_{$label}_db = $&gm"
  echo "gm_{$label}_mhz = $&gm_mhz"
  echo "crossings_{$label} = $&crossings"
  echo "returns_{$label} = $&returns"
  if gm < gm_min
    let gm_min = gm
  end
  let returns_total = returns_total + returns
  echo "unity_{$label}_mhz = $&unity_mhz"
  echo "dc_gain_{$label}_db = $&dc_gain_db"
  if pm < pm_min
    let pm_min = pm
  end
  destroy all
end
echo "pm_min_deg = $&pm_min"
echo "gm_min_db = $&gm_min"
echo "returns_total = $&returns_total"
.endc
.end
