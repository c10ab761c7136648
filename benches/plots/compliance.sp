BOOLA compliance: output current against the IOUT pin's voltage, gain 1, +-100 uA in
.param iin_dc=100u ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include ../surround.spice
.include ../static_digital.spice

.control
set num_threads=1
save i(vload) v(iout)

* the pin driven by the mid-supply source through 1 Ohm in place of the 10 kOhm
alter rload = 1
dc vmid 0.2 3.4 0.2
wrdata compliance_source.txt i(vload)
alter iin dc = -100u
dc vmid 0.2 3.4 0.2
wrdata compliance_sink.txt i(vload)
.endc
.end
