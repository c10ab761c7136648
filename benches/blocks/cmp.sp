* boola_cmp testbench: decisions at 1 mV and 100 mV, delay, hold and kickback
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/boola_cmp.spice
.include ../../build/xschem/boola_lsup.spice

.param vdda=3.3 vddd=1.8 vcm=1.65
vdd_a vdda 0 {vdda}
vdd_d vddd 0 {vddd}

* 1 MHz logic clock, shifted to VDDA as in the top level
vclk clkd_src 0 pulse(0 {vddd} 100n 2n 2n 498n 1u)
rclk clkd_src clkd 500
xls vddd 0 vdda 0 clkd clk clkb boola_lsup

* inputs through 200 kOhm with 1 pF, as RCAL sees them
* slots of 5 us: +100, -100, +100, -1, +1, -1, +1 mV, each step 50 ns into an evaluation, after the decision
.param d1=0.05 d2=0.0005
vsp srcp 0 pwl(0 {vcm+d1}
+ 5.15u {vcm+d1} 5.1501u {vcm-d1} 10.15u {vcm-d1} 10.1501u {vcm+d1}
+ 15.15u {vcm+d1} 15.1501u {vcm-d2} 20.15u {vcm-d2} 20.1501u {vcm+d2}
+ 25.15u {vcm+d2} 25.1501u {vcm-d2} 30.15u {vcm-d2} 30.1501u {vcm+d2})
vsn srcn 0 pwl(0 {vcm-d1}
+ 5.15u {vcm-d1} 5.1501u {vcm+d1} 10.15u {vcm+d1} 10.1501u {vcm-d1}
+ 15.15u {vcm-d1} 15.1501u {vcm+d2} 20.15u {vcm+d2} 20.1501u {vcm-d2}
+ 25.15u {vcm-d2} 25.1501u {vcm+d2} 30.15u {vcm+d2} 30.1501u {vcm-d2})
rsp srcp inp 200k
rsn srcn inn 200k
cinp inp 0 1p
cinn inn 0 1p

xdut vdda 0 vddd 0 inp inn clk cmp boola_cmp
* CMP drives one standard-cell input of the logic
cload cmp 0 5f

.control
set num_threads=1
tran 0.2n 36.2u
let ha = v(vdda)[0] / 2
let hd = v(vddd)[0] / 2
let gate_diff = v(xdut.gp) - v(xdut.gn)

* decision of each slot's last evaluation, read late in the following low phase
meas tran cmp_p100 find v(cmp) at=6.05u
meas tran cmp_m100 find v(cmp) at=11.05u
meas tran cmp_p100b find v(cmp) at=16.05u
meas tran cmp_m1 find v(cmp) at=21.05u
meas tran cmp_p1 find v(cmp) at=26.05u
meas tran cmp_m1b find v(cmp) at=31.05u
meas tran cmp_p1b find v(cmp) at=36.05u
let decisions_ok = (cmp_p100 gt hd) and (cmp_m100 lt hd) and (cmp_p100b gt hd) and (cmp_m1 lt hd) and (cmp_p1 gt hd) and (cmp_m1b lt hd) and (cmp_p1b gt hd)
print decisions_ok

* delay from the VDDA clock edge to CMP, first flip in each slot
meas tran delay_m100 trig v(clk) val=$&ha rise=1 td=6.0u targ v(cmp) val=$&hd fall=1 td=6.0u
meas tran delay_p100 trig v(clk) val=$&ha rise=1 td=11.0u targ v(cmp) val=$&hd rise=1 td=11.0u
meas tran delay_p1 trig v(clk) val=$&ha rise=1 td=21.0u targ v(cmp) val=$&hd rise=1 td=21.0u
meas tran delay_m1 trig v(clk) val=$&ha rise=1 td=26.0u targ v(cmp) val=$&hd fall=1 td=26.0u
meas tran delay_clkd_m1 trig v(clkd) val=$&hd rise=1 td=26.0u targ v(cmp) val=$&hd fall=1 td=26.0u

* input difference at the gates when those flips were made
meas tran vdiff_m100 find gate_diff when v(clk)=$&ha rise=1 td=6.0u
meas tran vdiff_p100 find gate_diff when v(clk)=$&ha rise=1 td=11.0u
meas tran vdiff_p1 find gate_diff when v(clk)=$&ha rise=1 td=21.0u
meas tran vdiff_m1 find gate_diff when v(clk)=$&ha rise=1 td=26.0u

* kickback over one settled cycle
let kick_p = v(inp) - v(srcp)
let kick_n = v(inn) - v(srcn)
let kick_ext_diff = kick_p - kick_n
meas tran kick_inp_min min kick_p from=35.0u to=36.0u
meas tran kick_inp_max max kick_p from=35.0u to=36.0u
meas tran kick_ext_diff_pp pp kick_ext_diff from=35.0u to=36.0u
meas tran kick_gate_min min v(xdut.gp) from=35.0u to=36.0u
meas tran kick_gate_diff_pp pp gate_diff from=35.0u to=36.0u

meas tran ivdda_avg avg i(vdd_a) from=35.0u to=36.0u
meas tran ivddd_avg avg i(vdd_d) from=35.0u to=36.0u
.endc
.end
