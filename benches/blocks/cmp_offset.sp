BOOLA block cmp_offset: slow ramp on the RCAL node under a 1 MHz strobe, trip point at the pins
.csparam vlogic={vddd}

vdd_a vdda 0 {vdd}
vdd_d vddd 0 {vddd}

* VCAL from the real bias cell
xbias vdda 0 iref vbn vcn vbp vcp vref vtig vcal boola_bias
iref_src 0 iref 10u
vref_lvl iref_lvl 0 1.1
rref iref iref_lvl 100meg

vclk clkd_src 0 pulse(0 {vddd} 100n 2n 2n 498n 1u)
rclk clkd_src clkd 500
xls vddd 0 vdda 0 clkd clk clkb boola_lsup

* 0.5 mV per strobe, from -15 to +15 mV
vsp srcp vcal pwl(0 -15m 1u -15m 61u 15m)
rsp srcp inp 200k
cinp inp 0 1p

xdut vdda 0 vddd 0 inp vcal clk cmp boola_cmp
cload cmp 0 20f

.control
set num_threads=1
save v(cmp) v(srcp) v(vcal)
tran 0.5n 62u
let hd = vlogic / 2
* the source side of the 200 kOhm carries the DC level, the RCAL node also carries the kick
let vin = v(srcp) - v(vcal)
meas tran cmp_start find v(cmp) at=2u
meas tran t_trip when v(cmp)=$&hd rise=1 td=2u
meas tran vin_trip find vin at=t_trip
let offset_mv = 1000 * vin_trip
echo "cmp_start = $&cmp_start"
echo "offset_mv = $&offset_mv"
.endc
.end
