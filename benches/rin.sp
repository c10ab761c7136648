BOOLA rin: input resistance at 1 kHz, at the three (input, trim code) cases of the conveyor's loop
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=1 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save v(iin) v(vddd)
op
set logic_supply = $&v(vddd)
set worst = 0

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
  ac lin 1 1k 1k
  let resistance = mag(v(iin))
  echo "case code $code resistance $&resistance ohm"
  if resistance > $worst
    set worst = $&resistance
  end
end
echo "rin_ohm = $worst"
.endc
.end
