BOOLA cal: power-up, reset released at the end of the supply ramp, offset trimmed by boola_cal
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=1 ramp_time=10u cload=2p
.include surround.spice

* calibration logic in Icarus, between bridges with real edges
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/boola_cal_cosim.vvp"]
.model to_logic adc_bridge(in_low={0.3 * vddd} in_high={0.7 * vddd} rise_delay=1n fall_delay=1n)
.model to_pin dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=3n t_fall=3n)

vclock DCLK 0 pulse(0 {vddd} 500n 3n 3n 497n 1u)
vreset DRST 0 pwl(0 0 {ramp_time} 0 {ramp_time + 3n} {vddd})
rclock DCLK CLK 500
rreset DRST RST_N 500
cclock CLK 0 20f
creset RST_N 0 20f

aread [CMP RST_N CLK] [cmp_d rst_d clk_d] to_logic
alogic [cmp_d rst_d clk_d] [busy_d strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cosim
adrive [busy_d strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [DBUSY DSTROBE DCAL DTRIM5 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0] to_pin
rstrobe DSTROBE STROBE 500
rcal DCAL CAL 500
rtrim5 DTRIM5 TRIM5 500
rtrim4 DTRIM4 TRIM4 500
rtrim3 DTRIM3 TRIM3 500
rtrim2 DTRIM2 TRIM2 500
rtrim1 DTRIM1 TRIM1 500
rtrim0 DTRIM0 TRIM0 500
rbusy DBUSY BUSY 1meg

.control
set num_threads=1
save i(vload) v(vddd) v(busy) v(cal) v(strobe) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cmp)

* gain and untrimmed offset with the logic held in reset (code 32, normal mode)
alter iin dc = 10u
op
let out_high = i(vload)
alter iin dc = -10u
op
let out_low = i(vload)
let gain_full = (out_high - out_low) / 20u
alter iin dc = 0
op
let untrimmed_ua = abs(i(vload)) / gain_full * 1e6
print gain_full untrimmed_ua

* control current for a gain of 0.50
set ictrl_value = 6.25e-6
repeat 3
  alter ictrl dc = $ictrl_value
  alter iin dc = 10u
  op
  let out_high = i(vload)
  alter iin dc = -10u
  op
  let out_low = i(vload)
  let gain = (out_high - out_low) / 20u
  let next_value = $ictrl_value * 0.5 / gain
  set ictrl_value = $&next_value
end
let gain_half = gain
let ictrl_half_ua = $ictrl_value * 1e6
print gain_half ictrl_half_ua
alter iin dc = 0

* calibration from power-up; 80 us after reset at gain 1, then 20 us later at gain 0.5
let ictrl_half = $ictrl_value
alter @ictrl[pwl] = [ 0 12.5u 90u 12.5u 90.5u $&ictrl_half ]
tran 20n 110u uic
meas tran out_trimmed avg i(vload) from=88u to=90u
meas tran out_half avg i(vload) from=108u to=110u
let logic_high = v(vddd)
let logic_threshold = v(vddd) / 2
meas tran cal_end when v(cal)=logic_threshold fall=last
let cal_end_us = cal_end * 1e6
let offset_ua = abs(out_trimmed) / gain_full * 1e6
let half_gain_ua = abs(out_half) / gain_half * 1e6
let trim_levels = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)) / logic_high
let trim_code = trim_levels[length(trim_levels) - 1]
print cal_end_us trim_code offset_ua half_gain_ua
.endc
.end
