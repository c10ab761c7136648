BOOLA rin: input resistance at 1 kHz
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=1 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save v(iin)
ac lin 1 1k 1k
let rin_ohm = mag(v(iin))
print rin_ohm
.endc
.end
