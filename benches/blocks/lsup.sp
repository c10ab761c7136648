* boola_lsup testbench: delay, output levels and idle current at the two supply crossings
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/boola_lsup.spice
.include ../../build/xschem/boola_calsw.spice

.param vddd=1.62 vdda=3.6 edge=2n
.temp 27
vdd_d vddd 0 {vddd}
vdd_a vdda 0 {vdda}

* clock input through the source resistance of a logic driver
vin src 0 pulse(0 {vddd} 100n {edge} {edge} {500n-edge} 1u)
rin src in 500

* the shifter on its own sources, so that its idle current can be read
vdd_dut_a vdda vdda_dut 0
vdd_dut_d vddd vddd_dut 0
xdut vddd_dut 0 vdda_dut 0 in out outb boola_lsup

* next stage: the calibration switch gates, its analog pins at mid-supply
vmid mid 0 {vdda/2}
rload_outc outc mid 10k
rload_iout iout mid 10k
xload vdda 0 outc iout rcal mid out outb boola_calsw

.control
set num_threads=1
let vd = vector(2)
let va = vector(2)
let vd[0] = 1.62
let va[0] = 3.6
let vd[1] = 1.98
let va[1] = 3.0
foreach edge 2n 5n
  let k = 0
  while k < 2
    let vdnow = vd[k]
    let vanow = va[k]
    alterparam vddd = $&vdnow
    alterparam vdda = $&vanow
    alterparam edge = $edge
    reset
    tran 0.1n 2.2u
    let hd = vdnow / 2
    let ha = vanow / 2
    meas tran rise_out trig v(in) val=$&hd rise=1 td=1u targ v(out) val=$&ha rise=1 td=1u
    meas tran fall_out trig v(in) val=$&hd fall=1 td=1u targ v(out) val=$&ha fall=1 td=1u
    meas tran rise_outb trig v(in) val=$&hd fall=1 td=1u targ v(outb) val=$&ha rise=1 td=1u
    meas tran fall_outb trig v(in) val=$&hd rise=1 td=1u targ v(outb) val=$&ha fall=1 td=1u
    meas tran out_high avg v(out) from=1.5u to=1.55u
    meas tran out_low avg v(out) from=2.0u to=2.05u
    meas tran outb_high avg v(outb) from=2.0u to=2.05u
    meas tran outb_low avg v(outb) from=1.5u to=1.55u
    meas tran ivdda_static avg i(vdd_dut_a) from=1.5u to=1.55u
    meas tran ivdda_static_low avg i(vdd_dut_a) from=2.0u to=2.05u
    meas tran ivddd_static avg i(vdd_dut_d) from=1.5u to=1.55u
    meas tran ivddd_static_low avg i(vdd_dut_d) from=2.0u to=2.05u
    let delay_max = max(max(rise_out, fall_out), max(rise_outb, fall_outb))
    let high_loss = max(vanow - out_high, vanow - outb_high)
    let low_level = max(out_low, outb_low)
    echo "case vddd $&vdnow vdda $&vanow edge $edge"
    let idle_na = 1e9 * max(max(abs(ivdda_static), abs(ivdda_static_low)), max(abs(ivddd_static), abs(ivddd_static_low)))
    let delay_max_ns = 1e9 * delay_max
    echo "delay_max_ns = $&delay_max_ns"
    echo "high_loss = $&high_loss"
    echo "low_level = $&low_level"
    echo "idle_na = $&idle_na"
    let k = k + 1
  end
end
.endc
.end
