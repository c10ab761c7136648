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
  wrdata loop_{$label}.txt loop
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=unity
  let pm = 180 + phase_unity
  let unity_mhz = unity / 1e6
  let dc_gain_db = loop_db[0]
  echo "pm_{$label}_deg = $&pm"
  echo "unity_{$label}_mhz = $&unity_mhz"
  echo "dc_gain_{$label}_db = $&dc_gain_db"
  if pm < pm_min
    let pm_min = pm
  end
  destroy all
end
echo "pm_min_deg = $&pm_min"
.endc
.end
