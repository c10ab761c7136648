BOOLA block cmp: decisions at 20 and 100 mV under a 1 MHz strobe, delay, kickback and idle current
.csparam vlogic={vddd}
.csparam vanalog={vdd}

vdd_a vdda 0 {vdd}
vdd_d vddd 0 {vddd}

* VCAL from the real bias cell
xbias vdda 0 iref vbn vcn vbp vcp vref vtig vcal boola_bias
iref_src 0 iref 10u
vref_lvl iref_lvl 0 1.1
rref iref iref_lvl 100meg

* 1 MHz logic clock for 38 cycles, shifted to VDDA as in the top level
vclk clkd_src 0 pulse(0 {vddd} 100n 2n 2n 498n 1u 38)
rclk clkd_src clkd 500
xls vddd 0 vdda 0 clkd clk clkb boola_lsup

* INP is the RCAL node, 200 kOhm to VCAL with 1 pF, offset by the core current
* slots of 5 us: +100, -20, +20, -100, +20, -20, +20 mV, each step 50 ns into an evaluation
* so that the first evaluation of a slot sees the input settled through 200 kOhm and 1 pF
.param d1=0.1 d2=0.02
vsp srcp vcal pwl(0 {d1}
+ 5.15u {d1} 5.1501u {-d2} 10.15u {-d2} 10.1501u {d2}
+ 15.15u {d2} 15.1501u {-d1} 20.15u {-d1} 20.1501u {d2}
+ 25.15u {d2} 25.1501u {-d2} 30.15u {-d2} 30.1501u {d2})
rsp srcp inp 200k
cinp inp 0 1p

* comparator on its own sources, so that its current can be read
vdd_cmp vdda vdda_cmp 0
vdd_dcmp vddd vddd_cmp 0
xdut vdda_cmp 0 vddd_cmp 0 inp vcal clk cmp boola_cmp
* CMP drives one logic input
cload cmp 0 20f

.control
set num_threads=1
save v(clk) v(clkd) v(cmp) v(inp) v(srcp) v(vcal) v(xdut.gp) v(xdut.gn) i(vdd_cmp) i(vdd_dcmp)
tran 0.2n 40u
let ha = vanalog / 2
let hd = vlogic / 2
let gate_diff = v(xdut.gp) - v(xdut.gn)

* decision of each slot's last evaluation, read late in the following low phase
meas tran cmp_p100 find v(cmp) at=5.05u
meas tran cmp_m20 find v(cmp) at=10.05u
meas tran cmp_p20 find v(cmp) at=15.05u
meas tran cmp_m100 find v(cmp) at=20.05u
meas tran cmp_p20b find v(cmp) at=25.05u
meas tran cmp_m20b find v(cmp) at=30.05u
meas tran cmp_p20c find v(cmp) at=35.05u
let decisions_ok = (cmp_p100 gt hd) and (cmp_m20 lt hd) and (cmp_p20 gt hd) and (cmp_m100 lt hd) and (cmp_p20b gt hd) and (cmp_m20b lt hd) and (cmp_p20c gt hd)
echo "decisions_ok = $&decisions_ok"

* delay from the logic clock edge (mid-rise at 101 ns in each period) to the first flip of a slot
meas tran t_fall when v(cmp)=$&hd fall=1 td=5.2u
meas tran t_rise when v(cmp)=$&hd rise=1 td=10.2u
let fall_ns = 1e9 * (t_fall - 101n) - 1000 * floor(1e6 * (t_fall - 101n))
let rise_ns = 1e9 * (t_rise - 101n) - 1000 * floor(1e6 * (t_rise - 101n))
let late_cycles = floor(1e6 * (t_fall - 6.101u)) + floor(1e6 * (t_rise - 11.101u))
echo "delay_fall_ns = $&fall_ns"
echo "delay_rise_ns = $&rise_ns"
echo "late_cycles = $&late_cycles"

* CMP must hold through the low phase: no glitch between decisions
meas tran cmp_low_max max v(cmp) from=6.2u to=10.05u
meas tran cmp_high_min min v(cmp) from=11.2u to=15.05u
echo "hold_low_max = $&cmp_low_max"
echo "hold_high_min = $&cmp_high_min"

* kickback on the RCAL node and at the gates over one settled cycle
let kick_p = v(inp) - v(srcp)
meas tran kick_inp_pp pp kick_p from=34.0u to=35.0u
meas tran kick_gate_pp pp gate_diff from=34.0u to=35.0u
meas tran gate_diff_at_strobe find gate_diff at=34.1u
let kick_inp_mv = 1000 * kick_inp_pp
let kick_gate_diff_mv = 1000 * kick_gate_pp
let gate_error_mv = 1000 * (gate_diff_at_strobe - 0.02)
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_gate_diff_mv = $&kick_gate_diff_mv"
echo "gate_error_mv = $&gate_error_mv"

* supply currents, one cycle and idle with the clock stopped low
meas tran ivdda_cycle avg i(vdd_cmp) from=34.0u to=35.0u
meas tran ivdda_idle avg i(vdd_cmp) from=38.5u to=40u
meas tran ivddd_idle avg i(vdd_dcmp) from=38.5u to=40u
meas tran ivdda_high avg i(vdd_cmp) from=34.3u to=34.55u
let high_na = 1e9 * ivdda_high
echo "clk_high_vdda_na = $&high_na"
let cycle_ua = 1e6 * ivdda_cycle
let idle_na = 1e9 * (ivdda_idle + ivddd_idle)
echo "cycle_vdda_ua = $&cycle_ua"
echo "idle_na = $&idle_na"
.endc
.end
