BOOLA cal: power-up, reset released at the end of the supply ramp, offset trimmed by boola_cal
* Icarus can run only once in an ngspice session, so everything happens in one transient, paused between
* steps to set the next control current: offset and gain at gain 1 after calibration, a two-step search
* for gain 0.50 and the offset there, the offset at ICTRL = 1 uA (gain 0.08), and last the untrimmed offset
* with boola_cal held in reset. Offsets are input referred and signed: positive when current flows out of
* IOUT into the load.
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=1 ramp_time=10u cload=2p
.include surround.spice

* 1 TOhm from every node to ground. The comparator's source node floats while STROBE is low, and at
* ff 105 C only leakage sets its level, which took the trapezoidal rule about 11 Newton iterations a time
* point against 4 elsewhere, and a run six times as long. No figure moves by more than 0.05 nA with it.
.option rshunt=1e12

* calibration logic in Icarus, between bridges with real edges
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/boola_cal_cosim.vvp"]
* One threshold for the inputs: a band between two would hand Icarus an x on every edge, and 0 to x
* to 1 counts as two rising clock edges.
.model to_logic adc_bridge(in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=1n fall_delay=1n)
.model to_pin dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=3n t_fall=3n)

vclock DCLK 0 pulse(0 {vddd} 500n 3n 3n 497n 1u)
vreset DRST 0 pwl(0 0 {ramp_time} 0 {ramp_time + 3n} {vddd} 218u {vddd} 218.003u 0)
vrequest DREQ 0 pwl(0 0 126u 0 126.003u {vddd} 190u {vddd} 190.003u 0 204u 0 204.003u {vddd})
rclock DCLK CLK 500
rreset DRST RST_N 500
rrequest DREQ REQ 500
cclock CLK 0 20f
creset RST_N 0 20f
crequest REQ 0 20f

aread [REQ CMP RST_N CLK] [req_d cmp_d rst_d clk_d] to_logic
alogic [req_d cmp_d rst_d clk_d] [range_d busy_d strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cosim
adrive [range_d busy_d strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [DRANGE DBUSY DSTROBE DCAL DTRIM5 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0] to_pin
rrange DRANGE RANGE 500
rstrobe DSTROBE STROBE 500
rcal DCAL CAL 500
rtrim5 DTRIM5 TRIM5 500
rtrim4 DTRIM4 TRIM4 500
rtrim3 DTRIM3 TRIM3 500
rtrim2 DTRIM2 TRIM2 500
rtrim1 DTRIM1 TRIM1 500
rtrim0 DTRIM0 TRIM0 500
rbusy DBUSY BUSY 1meg

* gain test steps of 10 uA on the input
istep QUIET IIN dc 0 pwl(0 0 90u 0 90.05u 10u 95u 10u 95.05u 0 100u 0 100.05u 10u 105u 10u 105.05u 0
+ 110u 0 110.05u 10u 115u 10u 115.05u 0 120u 0 120.05u 10u 125u 10u 125.05u 0)

.control
set num_threads=1
save i(vload) v(vddd) v(busy) v(cal) v(strobe) v(range) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cmp)

* calibration at gain 1, then its gain from the first step
stop when time > 95u
tran 100n 223u uic
meas tran out_trimmed avg i(vload) from=88u to=90u
meas tran out_step avg i(vload) from=94u to=95u
let gain_full = (out_step - out_trimmed) / 10u
let residual_ua = out_trimmed / gain_full * 1e6
let offset_ua = abs(residual_ua)
set gain_full = $&gain_full
let ictrl_first = 12.5u * 0.5 / gain_full
set ictrl_first = $&ictrl_first
alter @ictrl[pwl] = [ 0 12.5u 95.1u 12.5u 95.2u $ictrl_first 1 $ictrl_first ]
delete all

* control current for gain 0.50, corrected once from the gain it gave
stop when time > 105u
resume
meas tran out_first avg i(vload) from=99u to=100u
meas tran step_first avg i(vload) from=104u to=105u
let gain_first = (step_first - out_first) / 10u
let ictrl_half = $ictrl_first * 0.5 / gain_first
set ictrl_half = $&ictrl_half
alter @ictrl[pwl] = [ 0 12.5u 95.1u 12.5u 95.2u $ictrl_first 105.1u $ictrl_first 105.2u $ictrl_half 115.1u $ictrl_half 115.2u 1u 125.1u 1u 125.2u 12.5u 180.1u 12.5u 180.2u 1u 187.1u 1u 187.2u 12.5u 1 12.5u ]
delete all
resume

* half gain, gain at 1 uA, the low range, then reset: code 32 at gain 1
meas tran out_half avg i(vload) from=109u to=110u
meas tran step_half avg i(vload) from=114u to=115u
meas tran out_low avg i(vload) from=119u to=120u
meas tran step_low avg i(vload) from=124u to=125u
meas tran out_untrimmed avg i(vload) from=222u to=223u
let gain_half = (step_half - out_half) / 10u
let gain_low = (step_low - out_low) / 10u
let ictrl_half_ua = $ictrl_half * 1e6
let half_gain_residual_ua = out_half / gain_half * 1e6
let half_gain_ua = abs(half_gain_residual_ua)
let low_gain_residual_ua = out_low / gain_low * 1e6
let low_gain_ua = abs(low_gain_residual_ua)
let untrimmed_residual_ua = out_untrimmed / gain_full * 1e6
let untrimmed_ua = abs(untrimmed_residual_ua)

* code found and end of calibration
let logic_threshold = v(vddd) / 2
meas tran cal_end when v(cal)=logic_threshold fall=1
let cal_end_us = cal_end * 1e6
let trim_levels = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)) / v(vddd)
meas tran trim_code find trim_levels at=88u
print gain_full gain_half gain_low ictrl_half_ua cal_end_us trim_code
print offset_ua half_gain_ua low_gain_ua untrimmed_ua
print residual_ua half_gain_residual_ua low_gain_residual_ua untrimmed_residual_ua

* low range after its own search, output referred, at 12.5 uA and at 1 uA
meas tran busy_low_start when v(busy)=logic_threshold rise=2
meas tran busy_low_end when v(busy)=logic_threshold fall=2
let busy_low_us = (busy_low_end - busy_low_start) * 1e6
meas tran trim_code_low find trim_levels at=178u
meas tran range_level find v(range) at=178u
meas tran vddd_level find v(vddd) at=178u
let range_active = range_level / vddd_level
meas tran out_low_range avg i(vload) from=178u to=180u
meas tran out_low_range_1ua avg i(vload) from=185u to=187u
let low_range_residual_ua = out_low_range * 1e6
let offset_low_range_ua = abs(low_range_residual_ua)
let low_range_1ua_residual_ua = out_low_range_1ua * 1e6
let offset_low_range_1ua_ua = abs(low_range_1ua_residual_ua)
print busy_low_us trim_code_low range_active
print offset_low_range_ua offset_low_range_1ua_ua low_range_residual_ua low_range_1ua_residual_ua

* range changes at zero input and 12.5 uA: the time from RANGE_REQ's edge until the output stays within
* 0.5 uA of the value it settles to
meas tran settled_full avg i(vload) from=202u to=204u
meas tran settled_low avg i(vload) from=216u to=218u
let away_full = abs(i(vload) - settled_full)
let away_low = abs(i(vload) - settled_low)
meas tran away_full_max max away_full from=190u to=204u
meas tran away_low_max max away_low from=204u to=218u
let change_to_full_us = 0
let change_to_low_us = 0
if away_full_max > 0.5u
  meas tran last_away_full when away_full=0.5u cross=LAST from=190u to=204u
  let change_to_full_us = (last_away_full - 190u) * 1e6
end
if away_low_max > 0.5u
  meas tran last_away_low when away_low=0.5u cross=LAST from=204u to=218u
  let change_to_low_us = (last_away_low - 204u) * 1e6
end
let range_change_us = change_to_full_us
if change_to_low_us > change_to_full_us
  let range_change_us = change_to_low_us
end
meas tran charge_to_full integ i(vload) from=190u to=204u
meas tran charge_to_low integ i(vload) from=204u to=218u
let range_charge_to_full_pc = (charge_to_full - settled_full * 14u) * 1e12
let range_charge_to_low_pc = (charge_to_low - settled_low * 14u) * 1e12
print change_to_full_us change_to_low_us range_change_us range_charge_to_full_pc range_charge_to_low_pc
.endc
.end
