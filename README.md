# BOOLA

BOOLA is a current-controlled current amplifier for the excitation loop of a capacitive-sensor ASIC, built
from the 5 V devices of SKY130 (nfet_g5v0d10v5, pfet_g5v0d10v5) on a 3.0 to 3.6 V analog supply. A current
into IIN comes out of IOUT multiplied by a gain that follows the control current, gain = ICTRL / 12.5 uA
over 1 to 12.5 uA, or ICTRL / 100 uA in the low range that the RANGE pin selects. It holds THD under
0.5 % across a +-100 uA input and trims its own input offset at power-up with a 6-bit DAC, a StrongARM
comparator and a small SAR sequencer on the 1.8 V logic supply, with a trim code of its own for the
low range.

We convert the input current to a differential voltage across two triode NMOS resistors and convert it
back with a triode NMOS transconductor of the same device type and length, whose drain voltage is held by
a local loop at a value set by ICTRL. The gain is then a ratio of like quantities, so the process
transconductance KP cancels between the two stages.

## Block diagram

```
                VREF (1.65 V at tt)                           ICTRL 1..12.5 uA
                   |                                              |
 IIN ---+---[boola_ccii: OTA + M_S]---SG---[boola_split x1/4]---ZP,ZN---[boola_core: boola_ti + boola_gm]--+
        |                                                                                                  |
  [boola_trim 6 bit] <--[boola_lsup x6]<-- TRIM[5:0]                                                     OUTC
                                                                                                           |
                                 IOUT <---[boola_calsw: pin switch | 200 kOhm to VCAL]<---------------------+
                                                             |
                                                  RCAL --[boola_cmp]--> CMP --> boola_cal (SAR) --> TRIM, CAL, STROBE, RANGE
```

| Cell | Contents |
|---|---|
| boola_bias | IREF mirrors, cascode bias lines, VREF to ground on the res_high_po (1.65 V at tt, 1.32 to 2.04 V over corner and temperature in the crossings record, schematic, commit e8abdd0), TI gate replica, VCAL divider |
| boola_ccii | two-stage Miller OTA with an NMOS input pair, cascoded class-A output M_S and its 160 uA sink, drawn in Magic by layout/boola_ccii.tcl |
| boola_split | cascoded quarter-size copies of M_S and the references that give I_P and I_N, drawn in Magic by layout/boola_split.tcl |
| boola_ti | the two triode NMOS transimpedance loads, eight interleaved units |
| boola_gm | level shifters, triode gm pair, drain regulation loops with their feeds, ICTRL steering, output copies in eight units with the range switches, output mirror |
| boola_trim | binary PMOS trim DAC, (code - 32) x 0.5 uA into IIN, drawn in Magic by layout/boola_trim.tcl |
| boola_cmp | StrongARM comparator with SR latch and a VDDD output |
| boola_lsup | VDDD to VDDA level shifter (nine in the top) |
| boola_calsw | pin switch, calibration switch and the 200 kOhm res_high_po |
| boola_core | boola_ti and boola_gm (spice/boola_core.spice), drawn in Magic by layout/boola_core.tcl |
| boola | the analog top (spice/boola.spice) |
| boola_cal | the calibration sequencer (rtl/boola_cal.sv) |

## Ports of the analog top

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 3.0 to 3.6 V, and ground |
| VDDD, VSSD | supply | logic supply for the level shifters and boola_cal, 1.62 to 1.98 V |
| IIN | in | signal current, +-100 uA, held at VREF |
| IOUT | out | output current, into a load at mid-supply |
| ICTRL | in | gain control, 1 to 12.5 uA into the pin |
| IREF | in | bias reference, 10 uA into the pin |
| TRIM[5:0] | in | trim code, offset binary, 32 is zero |
| CAL | in | 1 routes the core output to the 200 kOhm and opens IOUT |
| STROBE | in | comparator clock, evaluates while high |
| CMP | out | comparator decision, 1 when current flows out of the core |
| RANGE | in | 1 selects the low range, gain ICTRL / 100 uA |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit a59804e
(`signoff run signoff/boola.toml`), which ended SIGNOFF PASS for all three configurations. The core,
the conveyor, the splitter and the trim DAC are their Magic extractions (capacitance only), and the
bias, comparator, level shifters and calibration switch are xschem netlists with junction areas, with
estimated wire loads on the calibration path's nets (OUTC, RCAL, VCAL). The top's own wiring between the
drawn blocks (IIN, SG, ZP, ZN, RANGEH, RANGEB) is not drawn yet and carries no estimate, so it stays out
of these figures until the top is drawn and extracted. IIN sees the bench's source capacitance, which
ota_loop sweeps from 0.5 to 8 pF. The corners are the specification's: tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C). Rows with mismatch give the worst of
five fixed-seed samples. The model's rows compare the model with the whole chain at the same corner,
the loop's rows come from the model in the amplitude loop, and the logic's rows come from Icarus and
OpenROAD. Rows named without a limit of the specification (ota_gain_margin, vds_gain_margin,
frontend_peaking, model_ripple and every low-range, model_gain_low_range and loop row) are the project's
own, kept in signoff/boola.toml beside the locked ones. doc/datasheet.rst gives the same figures with
their least, typical and greatest values.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain_typical, gain_corners (A/A) | 0.95 to 1.05 at tt, 0.85 to 1.15 | 0.986 | 0.984 | 1.016 | 0.985 |
| thd at gain 0.5 (%) | at most 0.5 | 0.228 | 0.240 | 0.209 | 0.218 |
| thd_mismatch, 5 samples at tt (%) | at most 0.5 | 0.284 |  |  |  |
| thd_typical, stretch (%) | at most 0.25 | 0.228 |  |  |  |
| control_linearity (%) | at most 12 | 1.81 | 2.13 | 1.60 | 3.08 |
| offset after calibration, 5 samples (uA) | at most 1.5 | 0.49 | 0.42 | 0.25 | 0.42 |
| ripple at 1 MHz (uA/V) | at most 5 | 0.83 | 0.93 | 0.82 | 0.79 |
| bandwidth (kHz) | at least 400, stretch 1000 | 1913 | 1668 | 1862 | 2214 |
| front-end peaking above 1 MHz (dB), frontend_peaking | at most 3 | 0.96 | 0.72 | 2.27 | 1.23 |
| input_resistance at 1 kHz, worst of 3 cases (ohm) | at most 10 | 3.24 | 2.55 | 4.17 | 5.14 |
| power (mW) | at most 5, tt | 4.13 |  |  |  |
| ota_phase_margin, worst of 3 cases at 5 pF (deg) | at least 55 | 82.8 | 84.7 | 85.2 | 80.4 |
| ota_gain_margin, worst of 9 cases (dB) | at least 10 | 15.4 | 16.9 | 14.4 | 14.1 |
| vds_phase_margin, worst of 2 sides and 4 cases (deg) | at least 55 | 76.4 | 79.7 | 73.8 | 70.1 |
| vds_gain_margin, worst of 2 sides and 4 cases (dB) | at least 10 | 18.4 | 21.6 | 16.7 | 15.0 |
| startup, worse of 2 cases (us) | at most 20 | 6.5 | 6.8 | 6.6 | 6.3 |
| model_gain, model against chain at 7.5 uA (%) | at most 3 | 1.55 | 1.10 | 0.22 | 2.27 |
| model_ripple, model against chain at 1 MHz (%) | at most 20 | 0.04 | 0.04 | 0.04 | 0.04 |
| gain_low_range, low range at 12.5 uA (A/A) | 0.10625 to 0.14375 | 0.1235 | 0.1240 | 0.1272 | 0.1231 |
| thd_low_range, gain 0.0625 (%) | at most 0.5 | 0.234 | 0.258 | 0.215 | 0.226 |
| bandwidth_low_range (kHz) | at least 400 | 1840 | 1600 | 1794 | 2139 |
| vds_phase_margin_low_range, worst of 2 sides and 4 cases (deg) | at least 55 | 78.1 | 82.0 | 75.3 | 71.2 |
| offset_low_range, output, 5 samples (uA) | at most 0.25 | 0.044 | 0.046 | 0.060 | 0.050 |
| range_change, worse of both directions (us) | at most 10 | 2.22 | 2.12 | 2.20 | 2.21 |
| model_gain_low_range, model against chain at 7.5 uA (%) | at most 3 | 1.60 | 1.22 | 1.51 | 2.31 |
| loop_settle_periods, amplitude loop on the model (periods) | at most 50 | 9 | 9 | 9 | 9 |
| loop_amplitude_error_pct, amplitude loop on the model (%) | at most 1 | 0.078 | 0.084 | 0.198 | 0.060 |
| loop_range_changes, boundary cases on the model | at most 2 | 2 | 1 | 1 | 2 |
| logic_bench, logic_checked (Icarus) | 0 failures, at least 100 | 0, 120 |  |  |  |
| logic_reset, unknown outputs (Icarus) | 0 | 0 |  |  |  |
| flow_violations (OpenROAD) | 0 | 0 |  |  |  |
| flow setup / hold slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 4.50 / 0.39 slow, 4.86 / 0.08 fast |  |  |  |

The startup figure is the worse of two cases with IREF and ICTRL from the benches' PMOS sources: the
references rising with the supply (counted from the end of the 10 us ramp) and the references arriving
20 us later (counted from their arrival). The bench integrates with Gear's method, because the
trapezoidal rule rings from step to step on the extracted core (doc/failures.rst). The same run reports
these figures, which no row limits:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| offset before trim, worst of 5 samples (uA) | 3.46 | 5.11 | 2.92 | 2.47 |
| offset at gain 0.5 after calibration, worst of 5 (uA) | 3.24 | 4.38 | 2.31 | 2.11 |
| offset at ICTRL = 1 uA after calibration, worst of 5 (uA) | 39.1 | 58.1 | 29.5 | 24.9 |
| residual at gain 1, signed, over 5 samples (uA) | -0.49 to -0.24 | -0.42 to -0.01 | -0.25 to -0.00 | -0.42 to -0.11 |
| trim codes found over 5 samples | 29 to 38 | 30 to 41 | 30 to 38 | 29 to 37 |
| gain at ICTRL = 1 uA over 5 samples | 0.065 to 0.102 | 0.065 to 0.102 | 0.064 to 0.101 | 0.068 to 0.102 |
| low range: output offset at ICTRL = 1 uA after its search, worst of 5 (uA) | 0.319 | 0.470 | 0.253 | 0.230 |
| low range: trim codes found over 5 samples | 28 to 37 | 27 to 40 | 28 to 36 | 28 to 35 |
| low range: control linearity, 1 to 12.5 uA (%) | 1.48 | 0.70 | 1.35 | 3.06 |
| low range: ICTRL for gain 0.0625 (uA) | 6.25 | 6.26 | 6.08 | 6.21 |
| range change: charge into the output, to range 0 / to the low range (pC) | 0.85 / -1.03 | 3.31 / -1.48 | -0.02 / -1.04 | -1.34 / -0.69 |
| core supply current, range 0 / low range (uA) | 712 / 465 | 896 / 568 | 649 / 429 | 575 / 387 |
| ICTRL for gain 0.50 (uA) | 6.26 | 6.27 | 6.08 | 6.22 |
| THD at gain 1, 100 uA peak (%) | 0.167 | 0.182 | 0.148 | 0.155 |
| TI gate headroom below VDDA (V) | 1.02 | 0.79 | 0.41 | 1.24 |
| OTA margin with 8 pF / 0.5 pF on IIN, worst of 3 cases (deg) | 80.3 / 86.5 | 82.9 / 87.3 | 83.4 / 87.9 | 77.0 / 85.6 |
| drain-loop margin, P side / N side (deg) | 76.4 / 77.3 | 79.7 / 82.0 | 73.8 / 74.3 | 70.3 / 70.1 |
| front-end share of the ripple (uA/V) | 0.11 | 0.21 | 0.27 | 0.24 |
| ripple, chain / model (uA/V) | 0.827 / 0.827 | 0.932 / 0.932 | 0.821 / 0.820 | 0.786 / 0.786 |
| start-up with the references, from the ramp's end / late, from their arrival (us) | 3.7 / 6.5 | 5.0 / 6.8 | 4.7 / 6.6 | 2.6 / 6.3 |

The mismatch draws differ from those of the schematic runs and of earlier releases, because the
extracted devices carry other names and each drawn finger gets its own draw. The offset at low gain is the drain loops' output offset divided by the gain (see Calibration),
and the gain at ICTRL = 1 uA spreads over the samples because the ICTRL / 8 copies and the steering set
it.

`make mismatch` (30 samples at tt, doc/mismatch.rst, schematic, commit bcb64d4) gives an untrimmed
offset of -0.11 uA mean and 2.96 uA sigma against the plan's 3 uA, 5.4 and 5.2 sigma of trim reach each
way, and at most 0.48 uA after calibration. The same runs read the low range's output offset after its
own search at 0.071 uA at worst (0.019 uA sigma), from the cal bench's offset_low_range_ua, for which
the record has no row of its own.

The drawn core alone passes `signoff run signoff/core.toml` (CI run of a59804e): DRC and LVS clean,
150,980 um2, 11.0 pF of extracted wiring capacitance, and drain-loop margins of 76.3, 79.7, 73.8
and 70.1 degrees and 18.5, 21.6, 16.7 and 15.0 dB at tt, ss_cold, ss_hot and ff_hot on the extracted
netlist.

The low range's offset after its own search is at most 0.060 uA at the output over five samples a
corner, a quarter of its row's limit, and its code differs from the range-0 code by up to 10 LSB in
a sample, which is why it has a code of its own. Read at ICTRL = 1 uA it is at most 0.47 uA.
A range change moves 0.7 to 3.3 pC into the output (largest at ss_cold, into range 0) and settles
within 2.3 us of the RANGE_REQ edge.

`make records` (doc/records.rst, revision 24741a7) runs the model at each corner with the parameters
that the model bench gives there: the control law in 0.25 uA steps is within 3.03 % of a straight line
in both ranges, THD at gain 0.5 and 100 uA is 0.20 to 0.22 % (against 0.21 to 0.24 % on the
transistors), and 1,000 calibrations a corner over offsets from -24 to +24 uA end at the right code every
time. It also lists every case of the amplitude loop at each corner: from reset each settles within 2 to
9 periods and after a step of C_S within 5, with a settled error of at most 0.2 %. `make plots` draws the
datasheet's curves from plot benches in benches/plots/, from those records and from the mismatch
record.

`make crossings` (doc/crossings.rst, commit e8abdd0, schematic netlists, one nominal run a block and
crossing) found every block working at all eight corners of its configuration, with the core in range
0. The closest figures are the drain loops' 68.9 degrees and 14.0 dB at ff_hot_rc_high, the TI gate
headroom of 0.41 V at ss_hot_rc_low, a THD at gain 0.5 of 0.275 % at ff_cold and the OTA loop's 79.4
degrees at ff_cold. The low range is not run at the crossings (signoff/pending).

## CI time

The whole of `.ci/run` took 24 min 59 s on 8 cores and 134.3 CPU-minutes (user plus sys, from `time`)
for commit a59804e on a clean clone with an empty HOME, against the 30 minutes and 180 CPU-minutes
that let a 2-core machine finish inside CI's 120 minutes. The table gives each bench's share, the sum
of its runs' times in that run. Each run is one ngspice or command process, but signoff starts more
runs than there are cores, so these times add to 148 minutes against the 134 CPU-minutes measured and
overstate each share by about a tenth. The rest is the build, the unit tests, DRC, LVS and extraction.
The cal bench sets the wall time: its 24 runs of a 223 us transient (the range-1 search and the range
changes added 93 us to each) take about 2.8 minutes each.

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| boola | cal | 24 | 66.3 |
| boola | thd | 9 | 16.3 |
| boola | vds_loop | 4 | 6.7 |
| boola | model | 4 | 5.0 |
| boola | ctrl | 4 | 4.8 |
| boola | ota_loop | 4 | 4.6 |
| boola | gain | 4 | 2.3 |
| boola | startup | 4 | 2.2 |
| boola | flow | 1 | 1.5 |
| boola | rin | 4 | 1.2 |
| boola | psr, power, bw, logic, reset | 11 | 2.1 |
| boola | faults (fault_steering, fault_miller, no_bias_startup, fault_comparator_sense, fault_range_code) | 19 | 22.0 |
| core | core_loop, fault_centroid | 5 | 1.7 |
| frontend | split | 4 | 8.2 |
| frontend | trim, ccii_loop, fault_dac_weight | 9 | 2.6 |

The CI run of commit 38d943a took 32 min 11 s and 223 CPU-minutes. Three changes brought it down, with
no row, sample or corner dropped. Each trim DAC unit is one 4.24/20 device instead of ten 4.24/2 slices
in series, which cut the time that ngspice spends expanding the chain's netlist from about 40 s to under
10 s a run. Every chain deck runs with the KLU solver (about a fifth faster, the same figures). The cal
bench shunts every node with 1 TOhm, without which its runs at ff 105 C took up to ten times as long
(doc/failures.rst). Every operating point of the whole chain still runs gmin stepping, which costs
about 2 s each; the split bench's 464-point sweep is the largest case, at over 2 minutes a corner.

## Calibration

At reset boola_cal sets CAL, which opens IOUT and returns the core output through the 200 kOhm
res_high_po to VCAL (VDDA/2). The comparator then reads the sign of the output current, and the six trim
bits are searched from the MSB down with the input open and ICTRL at 12.5 uA. A decision of 1 means that
current flows out of the core, so the bit under test is cleared.

| Step | Cycles at 1 MHz | Ends at clock edge after RST_N rises |
|---|---|---|
| reset synchroniser, code 32 | 2 | 2 |
| settling in calibration mode, CAL = 1 | 20 | 22 |
| six bits: set, settle 4 cycles, strobe 1 cycle, decide | 36 | 58 |
| CAL = 0, BUSY = 0, code held | | 58 |

The first settling step is 20 cycles so that a chain still starting up when reset is released cannot
decide the MSB. In the cal bench RST_N rises at the end of the supply ramp, CAL falls 57.5 us later at
every corner, and the offset is read 80 us after reset.

The search keeps the largest code that still leaves the output current negative, so the residual lies
between -0.5 uA (one LSB) and zero. The cal bench prints it signed (residual_ua), and also reads the
offset after the same calibration at gain 0.5 and at ICTRL = 1 uA (gain 0.08). Those two are larger,
because most of what calibration cancels at gain 1 is an output current of the drain loops, which the
trim corrects at the input. Referred to the input it grows as (1 - gain) / gain. At ICTRL = 1 uA it is
an output current of up to about 4 uA in the five samples a corner of the CI run, which reads as 25 to
58 uA at the input (results table, worst sample of each corner).

The code is found at the temperature of the search and then held. After a move from 105 C to -40 C the
offset can exceed the offset row's 1.5 uA, so an application whose temperature moves widely after
power-up resets boola_cal to search again.

Calibrating at a low gain does not help. The offset there lies beyond the trim's reach (+16 and
-15.5 uA), and at gain 0.08 one LSB moves the 200 kOhm node by only 8 mV, less than the comparator's
offset budget of 10 mV. boola_cal must therefore run at ICTRL = 12.5 uA, and at low gain in range 0 the
output offset stays for the load to absorb. An application that needs small currents with a small
offset uses the low range, which has a trim code of its own.

The first time RANGE_REQ is high after the range-0 search, boola_cal searches the low range's code in
the same way, with RANGE = 1, ICTRL held at 12.5 uA and the input at zero by the digital core while
BUSY is high. One LSB is then 62.5 nA at the output and 12.5 mV on the 200 kOhm, above the comparator's
offset budget.

| Step of the low range's search | Cycles at 1 MHz |
|---|---|
| RANGE_REQ through two flops | 2 |
| RANGE = 1 and BUSY = 1, then CAL = 1 and settling | 9 |
| six bits as above | 36 |
| CAL = 0, BUSY = 0, code held | |

BUSY is high for 45 us. From then on RANGE follows RANGE_REQ through the two flops and TRIM shows the
active range's code, and no further search runs until the next reset. If RANGE_REQ is already high at
reset, the low range's search follows the range-0 search at once and BUSY falls 102.5 us after reset.
The range-0 search and its timing are as before, so the offset row's read at 80 us is unchanged.

## The low range

RANGE = 1 divides the output by eight, so the gain is ICTRL / 100 uA, 0.01 to 0.125 over the control
range. The two ranges overlap from gain 0.08 to 0.125, where an amplitude loop can change range with
hysteresis.

| RANGE | Gain | Output at +-100 uA input | Core supply current at tt, zero input (CI run of a59804e) |
|---|---|---|---|
| 0 | ICTRL / 12.5 uA, 0.08 to 1 | +-8 to +-100 uA | 712 uA |
| 1 | ICTRL / 100 uA, 0.01 to 0.125 | +-1 to +-12.5 uA | 465 uA |

The drain loops' output copies MOP and MON (600/1.5 um, 144 uA each at zero input) are each eight units
of 75 um with a cascode unit of their own. Units 7 to 1 have their cascode gates on VCPS, which a
transmission gate (MSP and MSN) ties to VCPO in range 0 and a PMOS switch (MSU) ties to VDDA in the low
range, where those units carry no current. The switches carry only gate charge, but VCPS must follow
VCPO at 1 MHz, or the seven cascodes turn supply ripple into output current: with the PMOS pass alone
the ripple at ss_cold was 1.69 uA/V (doc/failures.rst). The loop devices and the gate nodes XP and XN are as before, so the
loops see the low range only through the switched units' gate capacitance (vds_loop opens both loops in
both ranges). The NMOS output mirror stays whole and runs at one eighth of its density in the low range,
because a unit turned off at its cascode would still hang its gate on the mirror node, and its pole is
not the bandwidth's limit (doc/design_review.rst, departures from the plan).

A range change at zero input settles within 2.3 us, counted from the RANGE_REQ edge through the two
flops. The switched cascodes move 0.7 to 3.3 pC into the output, mostly in the first 200 ns after the
change (cal bench, range_charge_to_full_pc and range_charge_to_low_pc, CI run of commit a59804e). Into
a sensor of 50 pF that is a step of up to 66 mV, which its DC servo removes.

## Model and logic

model/boola.sv is a real-number SystemVerilog model of the analog top, with its pins, for Icarus. The
input and trim currents pass a cubic front end into the TI pair's differential current, and the core
turns that into the output current with a gain that follows the gm stage's square-root steering law,
gain(12.5 uA) x (sqrt(I_0 + ICTRL) - sqrt(I_0 - ICTRL)) / (sqrt(I_0 + 12.5 uA) - sqrt(I_0 - 12.5 uA)),
plus its own cubic terms and output offset. A front-end pole, a core pole and the supply feedthrough
follow, and CAL and STROBE act as on the circuit. The model bench (model/model.tcl, bench model)
simulates the blocks at each corner through signoff: the front end's DC sweep and bandwidth, the trim
DAC's bit weights, the core's sweeps at ICTRL 12.5 and 6.25 uA with its bandwidth, and a replica of the
bias unit that sets I_0 (four units, 40 uA). The supply feedthrough comes from the whole chain at gain 1
and zero input, as the psr bench reads it, because the front end's and the core's shares partly cancel
there and blocks driven by ideal sources do not show that. The bench writes the parameters, runs the
model at ICTRL = 7.5 uA and compares it with the whole chain simulated at the same point (row
model_gain), and runs the model with a 1 MHz sine on VDDA against the chain's ripple (row model_ripple,
model/boola_ripple_tb.sv). Since the ripple parameter is taken at that very point, model_ripple checks
the model's feedthrough path (its slow supply average and its start), not how the chain's ripple varies
with frequency or gain. The
gain law takes only I_0 and the full-scale gain, so a slip in the steering shows as a disagreement: the
planted fault fault_steering, which doubles the ICTRL copies into M_b in the schematic and the layout
alike, passes LVS and moves the error to 12 % at tt.

In the low range the model takes the core's gain factor, output offset and pole from the core's sweep
and bandwidth in RANGE = 1 at 12.5 uA (K1_LOW, K0_LOW, F_CORE_LOW), and the bench compares it with the
whole chain at 7.5 uA in that range too (row model_gain_low_range).

The model also runs inside a model of the sensor's amplitude loop (model/boola_loop_tb.sv, in the same
bench and at the same corner's parameters), with boola_cal driving RANGE. A 10 kHz sine of +-100 uA goes
into IIN, and IOUT drives a sensor capacitance C_S whose node a DC servo (50 Hz corner) holds at
mid-supply. A peak detector reads the sensor voltage once a period and an integrating controller sets
ICTRL, clamped to 1 to 12.5 uA, in log terms so that its loop gain does not follow C_S. It asks for the
low range below gain 0.09 and for range 0 above 0.11, inside the overlap of the two ranges, and while
BUSY is high it holds ICTRL at 12.5 uA and the excitation at zero. The first change into the low range
therefore runs the range-1 search, which the loop sees as 45 us with IOUT open. Each case starts from
reset at ICTRL = 1 uA in range 0 with C_S from 50 pF to 2.5 nF, and then takes a 20 % step of C_S
(inward at the ends of the sweep, both ways between them). scripts/settling.tcl reads the listing and
prints the periods to settle within 1 % of 0.5 V peak, the settled error and the range changes in two
cases placed at the switching points. The controller and the sensor belong to the testbench, not to
BOOLA.

boola_cal has three benches of its own, each a command bench with no corner:

| Bench | What it runs | Rows |
|---|---|---|
| logic | tb/boola_cal_tb.sv in Icarus around the model: 120 cases over seeded input offsets and low-range output offsets, in six sequences (plain, RANGE_REQ high at reset, RANGE_REQ toggled in either search, reset in either search), each followed by four more changes of RANGE_REQ. A monitor checks TRIM, RANGE, CAL and BUSY every cycle, each code against the largest that leaves its own range's output current negative, and the output current after each search and range change | logic_bench, logic_checked |
| reset | tb/boola_cal_reset.sv: every output bit checked for x or z at every clock edge from the first edge of reset, from an unknown start, with RANGE_REQ unknown before reset, high during it and toggled after both searches | logic_reset |
| flow | flow/boola_cal_flow.tcl: the stock OpenROAD flow on sky130hd at 1 MHz, its KLayout DRC, then routing violations and slack at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate | flow_* |

CMP is sampled once per bit, a whole clock period after STROBE rises, and the comparator's latch holds it
until the next strobe, so it needs no synchroniser; flow/boola_cal.sdc gives its input delay from the
comparator's decision time. The planted fault fault_comparator_sense inverts the comparator's sense in
boola_cal and must fail logic_bench, and fault_range_code, which puts the range-0 code on TRIM while
RANGE = 1 once both searches are done, must fail it too. RANGE_REQ passes two flops before it reaches
the state machine, since the digital core may change it at any time.

`make records` runs the long records on the model at each corner (doc/records.rst): the control law in
0.25 uA steps in both ranges, THD against amplitude at gain 0.5, 1,000 calibrations over seeded
offsets, and every case of the amplitude loop.

## The drawn core

boola_core is drawn by one Tcl script, layout/boola_core.tcl, which `make layout` runs in Magic into
build/layout/. The script places the kit's own device generators, one subcell a unit size, and draws
every wire itself. The core is a stack of rows. Each row is one line of units on a common axis, with its
gate tracks in metal2 on the side of the gate contacts, its source and drain tracks in metal2 across the
units' own diffusion (below the units where they are too short to carry them), and a tap strip above
and below. Every net that has tracks in more than one row is joined by a metal3 spine in the bay on the
left, where the ports are labelled. Long arrays are folded into two lines each, and wherever a unit
stands beside the device that it cascodes or feeds, their middle net stays inside the row: such nets
share one track slot, each with a short track of its own and no spine. The picture is doc/layout.png
(generated by layout/layout_png.py, `make doc/layout.png`).

| Row, top to bottom | Units and pattern | Why |
|---|---|---|
| matched row | gm pair (P N) - TI pair (P N N P) - gm pair (N P), dummies at the ends of each array | both stages in common centroid about one axis, so a gradient of KP cancels between them |
| drain-loop array, two lines | M47P, MOP, M47N, MON (A B C D), eight 75 um units each, every unit beside its cascode; B A C D D C A B B A C D D C A B over D C A B B A C D D C A B B A C D | all four devices share one unit and one common centroid; the second line is the first turned about the centre with P and N swapped, and MOP0 and MON0 sit at the centre, one on each line |
| NMOS output mirror and its cascodes, one line | D O O D, each unit beside its cascode | |
| ICTRL steering, four lines | MC and MCA stacks C A A C, A C C A, A C C A, C A A C, with MCXP and MCXN first on the middle lines | a 4 x 4 common centroid; the copies for XP and XN next to the spines |
| ICTRL turn | MPD and MPG, D G G D four times | |
| M_a and M_b, two lines | two M_a, M_b, two M_a on each line, M_b of P over M_b of N | M_b each in an isolated p-well in deep n-well, body on its source; XP and XN tracks between VDDA tracks, running on to the side's zero resistor and MIM capacitor at the line's end |
| feeds of M_a and M_b, four lines | stacks R S S, S P S, S N S, S S R, each two series devices and their cascode | the feeds of M_a and M_b, and VBL's diode, in common centroid |
| level shifters, two rows | MFP and MFN, each side in an n-well on its own source | |
| bias units | the level shifters' sources and the NMOS cascode gate's feed beside their cascodes, MQP, and the range switches MSU and MSP | the switches' nets take the middle tracks, which their short units reach |
| small NMOS devices | MQN, the sinks of VCPO and VBL, and the range switch's NMOS half MSN | |

Each switched output unit keeps its own middle net between copy and cascode (FPS[1] to FPS[7] and
FNS[1] to FNS[7]), apart from net3 and net6 of the always-on units, because joined to those the one
cascode that stays on in the low range would carry every copy's current. The core measures 150,980 um2
against 314,140 um2 before the folding (`signoff run signoff/core.toml` in the CI run of commit a59804e,
with the range switch's NMOS half added to the small NMOS row of the first fold's 305 by 493 um).

`signoff run signoff/core.toml` checks the core alone: zero DRC errors in Magic's full rules and
KLayout's deck, an LVS match against build/core/boola_core.spice (both cells and the level above), and
both drain loops' margins on the extracted netlist at the four corners (bench core_loop, rows
core_vds_phase_margin and core_vds_gain_margin, each side opened in turn at its break pins XP / XPG and
XN / XNG). The planted fault fault_centroid moves one TI unit to the other side and must fail LVS.

Every chain bench simulates the extracted core. The drain loops' nodes, XP and XN with their gate sides
XPG and XNG, are its most sensitive nets. At 1 MHz the output ripple moves by about 0.23 uA/V for each
femtofarad by which one side's capacitance to nodes that do not follow VDDA exceeds the other's,
because the loops have little gain left there and the two sides' errors must cancel at the output.
Their spines therefore lie over an n-well on VDDA, the M_b lines run XP and XN between VDDA tracks, and
the spines run VDDA, XPG, XN, XP, XNG, VBL, followed by CA, VCPO, VCPS, net1 and net4, which also
follow VDDA. P and N are placed as mirror images in every folded array, so each side's tracks see the
same neighbours. In the extracted core the two sides' capacitance to quiet nets differs by 0.10 fF on
XP and XN and by 0.12 fF on XPG and XNG (commit fc1b143), and the ripple is 0.79 to 0.93 uA/V at the
four corners (CI run of commit a59804e). How the first floorplan and the first folding missed the
balance, and how the range switch upset it at ss_cold, is in doc/failures.rst.

## The drawn splitter

boola_split is drawn by layout/boola_split.tcl in the same manner as the core, with the same shared
procedures (layout/drawing.tcl), and `make layout` writes it to build/layout/boola_split.gds. Its five
rows share one spine bay on the left, and CRP sits beside the copies, where their row is shorter than
the mirror's. The picture is doc/layout_split.png (`make doc/layout_split.png`).

| Row, top to bottom | Units and pattern | Why |
|---|---|---|
| quarter copies MK1 and MK2 | two 20/2.5 units a copy, A B B A, a dummy at each end | common centroid, so I_N and the copy into Y see the same gradient |
| cascodes | MK1C, MK2C, MM1C, MM2C (A B C D), two 16/1 two-finger units each, A B C D D C B A | each pair in common centroid about the row's centre |
| Y mirror | MM1 and MM2, two 20/5 two-finger units each, A B B A | the diode and its copy into ZP in common centroid |
| 80 uA sink, two rows | MRC[k] (8/2) beside MR[k] (8/4) on its own R[k], four stacks a row, alternate stacks mirrored | the eight units in one array with dummies at both ends |

Every unit stands on its own diffusion, so the dummies have every terminal on their well or substrate,
LVS drops them as shorted, and the schematic needs none. The schematic keeps each device's W and L, and
LVS merges the drawn units back into them.

The kit's model of the 5 V PMOS depends on each device's own width and finger count, and Magic extracts
every finger as a device of its own. The copies drawn as 20 um units therefore carry a little more than a
quarter of the 40 um schematic stacks of M_S, and the extracted transfer at tt is 1.0074 against the
schematic's 1.0030. boola_ccii therefore draws M_S in the same 20/2.5 units.

`signoff run signoff/frontend.toml` finds zero DRC errors in both rule sets and an LVS match, 10,376 um2
and 761 fF of extracted wiring capacitance (406 fF of it between VDDA and VSSA, in the wells and tap
strips). On the extraction the split bench gives a transfer of 1.0074, 1.0088, 1.0087 and 1.0069 at tt,
ss_cold, ss_hot and ff_hot, with the conveyor still simulated as its schematic. With the conveyor
drawn as well, the transfer comes back to the schematic's (see The drawn conveyor).

## The drawn trim DAC

boola_trim is drawn by layout/boola_trim.tcl with the same row and spine procedures as the core
(layout/drawing.tcl), into build/layout/boola_trim. Its 63 DAC units and the sink's eight reference
units are one array of 4.24/20 PMOS, eight rows of nine, with their tracks over the units' diffusion.
The pattern below (top row first, k for a unit of bit k, R for the reference, D for a dummy) is point
symmetric about the array's centre, so the centroid of every bit and of the reference lies on it. The
exception is bit 0, whose single unit sits half a row above the centre with the inner dummy as its
mirror image.

```
D D D D D D D D D D D
D 5 4 5 R 5 4 5 5 4 D
D 3 5 2 5 3 R 3 2 5 D
D 5 4 1 4 5 4 5 3 5 D
D 4 R 5 5 0 5 4 5 R D
D R 5 4 5 D 5 5 R 4 D
D 5 3 5 4 5 4 1 4 5 D
D 5 2 3 R 3 5 2 5 3 D
D 4 5 5 4 5 R 5 4 5 D
D D D D D D D D D D D
```

The 39 dummies have their gates on VBP and their channels on VDDA, so they carry no current and are
kept by LVS. The schematic has them as MDU[38:0]. Left of the array, within its height, is a stack of
rows: the cascodes (MC5 as four 4 um fingers, MC4 as two), the steering switches to IIN in one n-well
on IIN, the dump switches, each in an n-well of its own on its source, and the midscale sink with its
reference diode in the middle of each row (C C R C C over M M R M M). The stack's nets have their metal3
spines over the stack itself. The array's nets have theirs in a bay between the stack and the array,
and the cascodes' tracks of those nets (S0 to S5, SR and VDDA) rise to metal4 past the cascode row and
cross to them. The picture is doc/layout_trim.png (`make doc/layout_trim.png`).

`signoff run signoff/frontend.toml` checks the DAC alone: zero DRC errors in Magic's full rules and
KLayout's deck, an LVS match against build/xschem/boola_trim.spice, and the trim bench's DNL (row
frontend_trim_dnl, at most 0.5 LSB) on the extracted block. The planted fault fault_dac_weight wires one
unit of bit 4 into bit 3 and must fail LVS. Every chain bench simulates the DAC's extraction.

The figures below come from one run of `signoff run signoff/frontend.toml -j 2` on commit 1dc7f90, on
the extracted block (capacitance only). The block is 31,671 um2, down from 57,987 um2 when the rows
were stacked under the array, with 4.78 pF of extracted wiring capacitance (4.86 pF before). Most of it
is the n-well's 2.85 pF from VDDA to VSSA and 1.06 pF from VBP to VDDA. The schematic at tt
(`signoff sim benches/blocks/blocks.toml trim --corner tt`) gives an LSB of 0.4989 uA, a DNL of
0.015 LSB and a ripple of at most 0.184 uA/V, or 0.155 uA/V with the wire-load estimates that it had
before the block was drawn. The extracted ripple is higher but within the DAC's 0.5 uA/V share of the
budget.

| Trim bench, extracted block | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lsb_ua (uA) | 0.499 | 0.523 | 0.487 | 0.475 |
| dnl_max (LSB) | 0.0085 | 0.0117 | 0.0069 | 0.0068 |
| ripple_max_ua_per_v (uA/V at 1 MHz) | 0.251 | 0.261 | 0.275 | 0.246 |

## The drawn conveyor

boola_ccii is drawn by layout/boola_ccii.tcl with the same row and spine procedures as the other blocks
(layout/drawing.tcl), into build/layout/boola_ccii. Its eleven rows share one spine bay on the left. RD1
and RD2 stand side by side to the right of the input pair, and CC1 sits over CC2 beyond them. The
picture is doc/layout_ccii.png (`make doc/layout_ccii.png`).

| Row, top to bottom | Units and pattern | Why |
|---|---|---|
| M_S | MS1 to MS4, two 20/2.5 units each, A B C D D C B A, a dummy at each end | the splitter's copy units, so that each finger of M_S has the copies' width |
| its cascodes | MS1C to MS4C, two 16/1 two-finger units each, the same pattern | as on the splitter |
| mirror load | ML1 and ML2, two 12/2 units each, each beside its cascode (12/1) on its own PL1 or PL2, A B B A, then MPD beside MPDC | load and cascode matched side to side |
| cascodes | MC1 and MC2, two 15/1 two-finger units each, A B B A | matched side to side |
| input pair | MI1 and MI2, two 20/1 units each, A B B A with the sides mirrored, dummies at both ends; MR beyond a dummy | common centroid |
| tails | MT1 and the MCF1 units, each beside its cascode on its own middle net (CF1[1] T1 CF1[2]), then side 2 as their mirror image | the two sides' tails mirrored about the pair's axis |
| replica tails | MD1, MH1, MH3, MH2, MD2, mirrored about MH3 | |
| 160 uA sink, four rows | MBC[k] (8/2) beside MB[k] (8/4) on its own B[k], four stacks a row, alternate stacks mirrored | the sixteen units in one array with dummies at both ends of each row |

The four stacks of M_S share every net, so LVS merges them and the pattern only fixes where each
stack's units lie. CC1 and CC2 have their bottom plates on NC2, joined by a metal3 bar that meets the
pair's NC2 track, and their top plates on IIN, joined by a metal4 bar that runs down to the first sink
row. IIN thus never comes near SG, whose spine is at the other end of the bay. The dummies have every
terminal on their well or substrate, and LVS drops them, so the schematic needs none. The schematic
has lost its wire-load estimates (CW*), which the extraction now supplies. The planted fault
fault_miller shrinks CC1 and CC2 to 16 x 16 um in both the schematic and layout/boola_ccii.tcl.

The figures below come from one run of `signoff run signoff/frontend.toml -j 2` on commit fcf436f, on
the extracted blocks (capacitance only). It finds zero DRC errors in both rule sets and an LVS match for
all three cells. The conveyor is 21,904 um2 with 1,252 fF of extracted wiring capacitance, 362 fF of it
from VDDA to VSSA. SG carries 68 fF, of which 0.06 fF goes to IIN. IIN carries 248 fF, 130 fF of it to
NC2, in parallel with Cc.

| Extracted, frontend run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ccii_loop pm_min_deg (deg) | 82.9 | 84.8 | 85.3 | 80.6 |
| ccii_loop gm_min_db (dB) | 18.4 | 19.8 | 17.5 | 17.1 |
| split transfer (A/A) | 1.0029 | 1.0049 | 1.0057 | 1.0017 |
| trim dnl_max (LSB) | 0.0085 | 0.0117 | 0.0069 | 0.0068 |

The schematic without its wire-load estimates (`signoff sim signoff/frontend.toml ccii_loop --corner tt
--schematic`) gives 83.0 deg and 18.2 dB at tt, so the drawn conveyor keeps its loop. The split
transfer at tt comes back to the schematic's 1.0030, since M_S and its copies now have the same
fingers. With fault_miller applied, `signoff sim signoff/boola.toml ota_loop --corner ff_hot` gives a
phase margin of 43.2 deg on the extraction, below the row's 55, and the faults check of the CI run of
commit a59804e found the fault caught.

## Area

The drawn blocks' areas, as `signoff run` reports them in the CI run of commit a59804e (boola_core
from signoff/core.toml, the others from signoff/frontend.toml):

| Block | Area (um2) | Extracted wiring capacitance (pF) |
|---|---|---|
| boola_core | 150,980 | 11.00 |
| boola_ccii | 21,904 | 1.25 |
| boola_split | 10,376 | 0.76 |
| boola_trim | 31,671 | 4.78 |
| total | 214,931 | |

The plan's target for the whole macro is 0.3 mm2 with the core folded, which leaves about 85,000 um2
for the bias, the comparator, the nine level shifters, the calibration switch and the top's own wiring,
none of them drawn yet.

## Where the design departs from the plan

The design follows the architecture except where simulation showed that its circuit could not work.
M_b, which sets the gm devices' drain voltage, is one eighth of M_a and carries (I_0 - ICTRL) / 8,
because its current also flows into the gm device and at ICTRL = 1 uA a full-size M_b would need more
current than the gm device carries. The feeds of M_a and M_b are stacks of two 56/12 PMOS on a local
diode line of their own, which brings the drain loops' share of the untrimmed offset to 0.83 uA sigma.
The TI replica gives less than 1.6 V of overdrive at ss_cold (1.37 V in the first cut's bias bench),
because the headroom limit at ss_hot forbids more, and the OTA and drain loops cross over lower than
budgeted. In the conveyor the VCAS diodes return to a replica of the input pair's source node, and the
cascodes MC1 and MC2 carry 30 uA, because the plan's indirect compensation through the cascode node
left the loop on a shelf at about -5 dB from 6 to 20 MHz, with only 4.4 dB of gain margin. The loop now
keeps more than 10 dB at every crossing of -180 degrees from 0.5 to 8 pF of source capacitance, and
the input resistance is a few ohms instead of about one, because the cascodes at three times the
current have less output resistance. In the low range only the PMOS output copies are switched, and
the NMOS output mirror stays whole (The low range, above). The design review in doc/ keeps each
departure with its reason,
and doc/failures.rst each failure met on the way.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the core, builds the logic for d_cosim and runs the whole-chain demo at tt (gain, thd, cal) |
| `make test` | runs the measurement scripts' own tests, then `signoff run` on every configuration in signoff/ |
| `make sim BENCH=psr CORNER=ss_hot` | one bench at one corner |
| `make layout` | draws boola_core, boola_split, boola_trim and boola_ccii in Magic into build/layout/ |
| `make crossings` | each block's bench at the crossings of the specification's ranges, into doc/crossings.rst |
| `make mismatch` | 30 fixed-seed mismatch samples of the whole chain at tt, into doc/mismatch.rst |
| `make records` | long records on the model at each corner (control law in both ranges, THD against amplitude, 1,000 calibrations, the amplitude loop's cases), into doc/records.rst |
| `make plots` | the datasheet's plots, doc/plot_*.png, from plot benches (benches/plots/), the records and the mismatch record; needs gnuplot |

The block benches in benches/blocks/ run through their own configuration,
`signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`, which holds the crossings as corners.
CI runs `.ci/run`, which installs what it needs and calls `make test`; `make crossings`, `make mismatch`,
`make records` and `make plots` do not run in CI.

## Tools

| Tool | Used for |
|---|---|
| ngspice (45) | every bench, with d_cosim for the logic in the cal bench |
| xschem | netlists of the leaf cells |
| Icarus Verilog | boola_cal inside ngspice through d_cosim, the model, the logic's testbench and reset test |
| OpenROAD flow scripts, Yosys, OpenROAD | boola_cal through the stock sky130hd flow (flow/), with its DRC and slack at the slow and fast Liberty corners |
| gnuplot | the datasheet's plots (`make plots` only; `apt-get install gnuplot-nox`) |
| tclsh | the measurement scripts and their tests |
| Magic, Netgen, KLayout | the drawn blocks' layouts, their DRC, LVS and extraction (through `signoff`) |
| python3 | the layout pictures (KLayout's Python module; KLayout has no Tcl), and the OpenROAD flow's own scripts |
| `signoff` | the project's sign-off: corners, rows and pending list. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending |

The SKY130 kit is expected in $PDK_ROOT (default /opt/pdk).

## Pending

Everything not met is listed in signoff/pending, which `make test` prints after the sign-off. Every row
of the specification is built and met at every corner, and so is every row of the project's own,
the low range's included, on the extracted core and front end. Two targets of the architecture stay
open, each measured: the output compliance at 3.0 V (about +-1.1 V from mid-supply against the +-1.15 V
aimed at) and the output copies' and mirror's share of the untrimmed offset (2.05 uA sigma against a
1.5 uA share of the 3 uA budget, which the whole chain meets at 2.96 uA). The bias, the comparator, the level shifters,
the calibration switch and the top are not drawn yet.
