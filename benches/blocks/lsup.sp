BOOLA block lsup: level shifter delay, output levels and idle current

.param edge=2n
.csparam vlogic={vddd}
.csparam vanalog={vdd}

vdd_d vddd 0 {vddd}
vdd_a vdda 0 {vdd}

* clock input through the source resistance of a logic driver
vin src 0 pulse(0 {vddd} 100n {edge} {edge} {500n-edge} 1u)
rin src in 500

* the shifter on its own sources, so that its idle current can be read
vdd_dut_a vdda vdda_dut 0
vdd_dut_d vddd vddd_dut 0
xdut vddd_dut 0 vdda_dut 0 in out outb boola_lsup

* next stage: the calibration switch gates, its analog pins at mid-supply
vmid mid 0 {vdd / 2}
rload_outc outc mid 10k
rload_iout iout mid 10k
xload vdda 0 outc iout rcal mid out outb boola_calsw

.control
set num_threads=1
let vd = vlogic
let va = vanalog
let hd = vd / 2
let ha = va / 2
let delay_max = 0
let high_loss = 0
let low_level = 0
let idle = 0

* worst of a fast and a slow input edge at the corner's supplies
foreach edge 2n 5n
  alterparam edge = $edge
  reset
  tran 0.1n 2.2u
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
  let delay_max = max(delay_max, max(max(rise_out, fall_out), max(rise_outb, fall_outb)))
  let high_loss = max(high_loss, max(va - out_high, va - outb_high))
  let low_level = max(low_level, max(out_low, outb_low))
  let idle = max(idle, max(max(abs(ivdda_static), abs(ivdda_static_low)), max(abs(ivddd_static), abs(ivddd_static_low))))
end

let delay_max_ns = 1e9 * delay_max
let idle_na = 1e9 * idle
echo "delay_max_ns = $&delay_max_ns"
echo "high_loss = $&high_loss"
echo "low_level = $&low_level"
echo "idle_na = $&idle_na"
.endc
.end
