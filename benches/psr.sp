BOOLA psr: output current per volt of VDDA ripple, gain 1, zero input, clock stopped
* The front end's share is the ripple that reaches the TI pair as a differential voltage, carried to the
* output by the core's own transfer from that voltage. The rest of the output ripple is the core's.
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=1 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload) v(xdut.zp) v(xdut.zn)

* ripple on VDDA
ac lin 3 0.9meg 1.1meg
wrdata psr_out.txt i(vload)
let ripple_out = i(vload)
let ripple_pn = v(xdut.zp) - v(xdut.zn)
set ripple_plot = $curplot

* core transfer from the TI pair's voltage, driven through the input
alter @vdda[acmag] = 0
alter @iin[acmag] = 1
ac lin 3 0.9meg 1.1meg
let transfer = i(vload) / (v(xdut.zp) - v(xdut.zn))
let frontend_share = {$ripple_plot}.ripple_pn * transfer
let core_share = {$ripple_plot}.ripple_out - frontend_share
wrdata psr_frontend.txt frontend_share
wrdata psr_core.txt core_share
.endc
.end
