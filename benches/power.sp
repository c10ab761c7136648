BOOLA power: zero input, gain 1, clock stopped, averaged over 10 us
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=1 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd)
* From a supply ramp rather than an operating point, which can leave a latch balanced and drawing current
tran 20n 40u uic
let analog_power = -i(vdda) * v(vdda)
let logic_power = -i(vddd) * v(vddd)
meas tran analog_average avg analog_power from=30u to=40u
meas tran logic_average avg logic_power from=30u to=40u
let power_mw = (analog_average + logic_average) * 1e3
let analog_mw = analog_average * 1e3
let logic_uw = logic_average * 1e6
print power_mw analog_mw logic_uw
.endc
.end
