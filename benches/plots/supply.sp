BOOLA supply: output current per volt of VDDA ripple against frequency, gain 1, zero input
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=1 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include ../surround.spice
.include ../static_digital.spice

.control
set num_threads=1
save i(vload)
ac dec 20 1k 100meg
let ripple_uapv = abs(i(vload)) * 1e6
wrdata supply.txt ripple_uapv
meas ac ripple_1meg_uapv find ripple_uapv at=1meg
.endc
.end
