BOOLA current-controlled current amplifier
==========================================

BOOLA amplifies a current by a gain that a control current sets, gain = ICTRL / 12.5 uA over ICTRL from
1 to 12.5 uA (gain 0.08 to 1), or ICTRL / 100 uA (gain 0.01 to 0.125) in the low range that the RANGE pin
selects. It is made for the excitation loop of a capacitive-sensor ASIC, where it sets the amplitude of
the sine current, and it holds THD under 0.5 % across a +-100 uA input. It is built
from the 5 V devices of SKY130 (nfet_g5v0d10v5, pfet_g5v0d10v5) on a 3.0 to 3.6 V analog supply, and
trims its own offset with a 6-bit DAC, a StrongARM comparator and a small SAR sequencer (boola_cal) on the
1.8 V logic supply, with a code of its own for each range.

The input current is converted to a differential voltage across two triode NMOS loads and converted back
by a triode NMOS transconductor of the same device type and length, whose drain voltage is regulated at a
value that ICTRL sets. The gain is then a ratio of like quantities, so the process transconductance
cancels and the gain holds over process and temperature.

Block diagram
-------------

::

                  VREF (1.65 V at tt)                          ICTRL 1..12.5 uA
                     |                                              |
   IIN ---+---[conveyor: OTA + M_S]---[splitter x1/4]---ZP,ZN---[TI pair | gm stage, drain loops]---+
          |                                                                                          |
    [trim DAC 6 bit] <--[level shifters]<-- TRIM[5:0]                                                |
                                                                                                     |
                                   IOUT <---[pin switch | 200 kOhm to VCAL]<-------------------------+
                                                     |
                                          [StrongARM comparator]--> CMP --> boola_cal --> TRIM, CAL, STROBE, RANGE

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, 3.0 to 3.6 V, and ground
   * - VDDD, VSSD
     - supply
     - logic supply of the level shifters, the comparator's output stage and boola_cal, 1.62 to 1.98 V
   * - IIN
     - in
     - signal current, +-100 uA, held at VREF by the conveyor. VREF is 1.65 V at tt and follows the
       res_high_po with corner and temperature (1.32 to 2.04 V in the crossings record, schematic,
       commit e8abdd0)
   * - IOUT
     - out
     - output current into a load at mid-supply
   * - ICTRL
     - in
     - gain control, 1 to 12.5 uA into the pin
   * - IREF
     - in
     - bias reference, 10 uA into the pin
   * - TRIM[5:0]
     - in
     - trim code, offset binary, 32 is zero, (code - 32) x 0.5 uA at IIN
   * - CAL
     - in
     - 1 opens IOUT and returns the core's output through the 200 kOhm to VCAL
   * - STROBE
     - in
     - comparator clock, evaluates while high
   * - CMP
     - out
     - comparator decision, 1 when current flows out of the core
   * - RANGE
     - in
     - gain range, 1 selects the low range (gain ICTRL / 100 uA)

boola_cal takes CLK (1 MHz), RST_N, CMP and RANGE_REQ, and drives TRIM[5:0], CAL, STROBE, BUSY and RANGE,
all in the VDDD domain.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDA
     - 3.0 to 3.6 V
   * - VDDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - IREF
     - 10 uA from a source that comes up with VDDA
   * - ICTRL
     - 1 to 12.5 uA
   * - CLK
     - 1 MHz
   * - Load at IOUT
     - 10 kOhm to VDDA / 2, with 2 pF
   * - Source at IIN
     - 1 MOhm or more, at most 8 pF (see Conditions of use)

Gain ranges
-----------

RANGE selects one of two gain ranges, which overlap from gain 0.08 to 0.125.

.. list-table::
   :header-rows: 1

   * - RANGE
     - Gain
     - Output at +-100 uA input
   * - 0
     - ICTRL / 12.5 uA, 0.08 to 1
     - +-8 to +-100 uA
   * - 1
     - ICTRL / 100 uA, 0.01 to 0.125
     - +-1 to +-12.5 uA

In both ranges the gain follows the gm stage's square-root steering law, close to proportional to
ICTRL. In the low range seven of the eight units of each output copy are turned off at their cascode
gates, so the output carries one eighth of the range-0 current, and the core draws 190 to 330 uA less.
The drain loops and the input are the same in both ranges, so THD, bandwidth and loop margins are close
to those of range 0 (table below).

A change of RANGE at zero input settles within 2.3 us of the RANGE_REQ edge, which includes the two
synchroniser cycles of boola_cal. The switched cascodes move 0.7 to 3.3 pC into the output, most of it
within 200 ns of the change (cal bench, both directions, every corner, CI run of a59804e with the
drawn blocks extracted).

Electrical characteristics
--------------------------

Every figure comes from one run of ``.ci/run`` on a clean clone of commit a59804e (``signoff run signoff/boola.toml``),
at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C). "Least" and
"greatest" are over the four corners, and "tt" is the typical corner (for rows with mismatch samples, the worst sample
there). The transistor figures simulate the drawn blocks (the core, the conveyor, the splitter and the trim DAC) from
their Magic extractions (capacitance only) and the other cells from their xschem netlists. That run ended SIGNOFF PASS
for all three configurations, boola, core and frontend.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 12 10 12

   * - Figure
     - Limit
     - Least
     - tt
     - Greatest
     - From
   * - Gain at ICTRL 12.5 uA (A/A), rows gain_typical and gain_corners
     - 0.95 to 1.05 at tt, 0.85 to 1.15
     - 0.984
     - 0.986
     - 1.016
     - extracted blocks
   * - THD at 100 uA peak, 10 kHz, gain 0.5 (%), row thd
     - at most 0.5
     - 0.209
     - 0.228
     - 0.240
     - extracted blocks
   * - THD as above, 5 mismatch samples at tt (%), row thd_mismatch
     - at most 0.5
     - 0.208
     -
     - 0.284
     - extracted blocks
   * - THD at tt (%), row thd_typical, stretch
     - at most 0.25
     -
     - 0.228
     -
     - extracted blocks
   * - Control linearity, 1 to 12.5 uA (%), row control_linearity
     - at most 12
     - 1.60
     - 1.81
     - 3.08
     - extracted blocks
   * - Offset after calibration at gain 1, 5 samples a corner (uA), row offset
     - at most 1.5
     - 0.00
     - 0.49 (worst at tt)
     - 0.49
     - extracted blocks
   * - Offset before trim, 5 samples a corner (uA), reported
     - none
     - 0.19
     - 3.46 (worst at tt)
     - 5.11
     - extracted blocks
   * - Offset after calibration read at gain 0.5, 5 samples a corner (uA), reported
     - none
     - 0.05
     - 3.24 (worst at tt)
     - 4.38
     - extracted blocks
   * - Supply ripple at 1 MHz, gain 1 (uA/V), row ripple
     - at most 5
     - 0.79
     - 0.83
     - 0.93
     - extracted blocks
   * - -3 dB bandwidth at gain 1 (kHz), rows bandwidth and bandwidth_stretch
     - at least 400, stretch 1000
     - 1668
     - 1913
     - 2214
     - extracted blocks
   * - Front-end peaking above 1 MHz (dB), row frontend_peaking
     - at most 3
     - 0.72
     - 0.96
     - 2.27
     - extracted blocks
   * - Input resistance at 1 kHz, worst of 3 cases (Ohm), row input_resistance
     - at most 10
     - 2.55
     - 3.24
     - 5.14
     - extracted blocks
   * - Power at zero input, 3.3 V (mW), row power
     - at most 5, tt
     -
     - 4.13
     -
     - extracted blocks
   * - OTA loop phase margin, worst of 3 cases at 5 pF (deg), row ota_phase_margin
     - at least 55
     - 80.4
     - 82.8
     - 85.2
     - extracted blocks
   * - OTA loop gain margin, worst of 9 cases (dB), row ota_gain_margin
     - at least 10
     - 14.1
     - 15.4
     - 16.9
     - extracted blocks
   * - Drain-loop phase margin, both sides, worst of 4 cases (deg), row vds_phase_margin
     - at least 55
     - 70.1
     - 76.4
     - 79.7
     - extracted blocks
   * - Drain-loop gain margin, both sides, worst of 4 cases (dB), row vds_gain_margin
     - at least 10
     - 15.0
     - 18.4
     - 21.6
     - extracted blocks
   * - Start-up, worse of 2 cases (us), row startup
     - at most 20
     - 6.3
     - 6.5
     - 6.8
     - extracted blocks
   * - Model gain at 7.5 uA against the chain (%), row model_gain
     - at most 3
     - 0.22
     - 1.55
     - 2.27
     - model, extracted blocks
   * - Model ripple at 1 MHz against the chain (%), row model_ripple
     - at most 20
     - 0.04
     - 0.04
     - 0.04
     - model, extracted blocks
   * - Gain in the low range at ICTRL 12.5 uA (A/A), row gain_low_range
     - 0.10625 to 0.14375
     - 0.1231
     - 0.1235
     - 0.1272
     - extracted blocks
   * - THD in the low range at 100 uA peak, 10 kHz, gain 0.0625 (%), row thd_low_range
     - at most 0.5
     - 0.215
     - 0.234
     - 0.258
     - extracted blocks
   * - Control linearity in the low range, 1 to 12.5 uA (%), reported
     - none
     - 0.70
     - 1.48
     - 3.06
     - extracted blocks
   * - -3 dB bandwidth in the low range at 12.5 uA (kHz), row bandwidth_low_range
     - at least 400
     - 1600
     - 1840
     - 2139
     - extracted blocks
   * - Drain-loop phase margin in the low range, both sides (deg), row vds_phase_margin_low_range
     - at least 55
     - 71.2
     - 78.1
     - 82.0
     - extracted blocks
   * - Output offset in the low range after its search, 5 samples a corner (uA), row offset_low_range
     - at most 0.25
     - 0.005
     - 0.044 (worst at tt)
     - 0.060
     - extracted blocks
   * - Output offset in the low range read at ICTRL 1 uA, 5 samples a corner (uA), reported
     - none
     - 0.004
     - 0.319 (worst at tt)
     - 0.470
     - extracted blocks
   * - Range change at zero input, worse direction (us), row range_change
     - at most 10
     - 2.12
     - 2.22
     - 2.22
     - extracted blocks
   * - Model gain in the low range at 7.5 uA against the chain (%), row model_gain_low_range
     - at most 3
     - 1.22
     - 1.60
     - 2.31
     - model, extracted blocks
   * - Amplitude loop: periods to settle within 1 %, worst case (periods), row loop_settle_periods
     - at most 50
     - 9
     - 9
     - 9
     - model
   * - Amplitude loop: settled amplitude error, worst case (%), row loop_amplitude_error_pct
     - at most 1
     - 0.060
     - 0.078
     - 0.198
     - model
   * - Amplitude loop: range changes at the boundary, row loop_range_changes
     - at most 2
     - 1
     - 2
     - 2
     - model
   * - Logic testbench failures, row logic_bench
     - 0
     -
     - 0
     -
     - Icarus
   * - Calibrations checked, row logic_checked
     - at least 100
     -
     - 120
     -
     - Icarus
   * - Unknown outputs after reset, row logic_reset
     - 0
     -
     - 0
     -
     - Icarus
   * - Routing violations, row flow_violations
     - 0
     -
     - 0
     -
     - OpenROAD, sky130hd
   * - Setup / hold slack at ss_100C_1v60, 5 % derate (ns), rows flow_setup_slow, flow_hold_slow
     - at least 0
     -
     - 4.50 / 0.39
     -
     - OpenROAD, sky130hd
   * - Setup / hold slack at ff_n40C_1v95, 5 % derate (ns), rows flow_setup_fast, flow_hold_fast
     - at least 0
     -
     - 4.86 / 0.08
     -
     - OpenROAD, sky130hd

The same run reports these figures, which no row limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Offset before trim, worst of 5 samples (uA)
     - 3.46
     - 5.11
     - 2.92
     - 2.47
   * - Offset at gain 0.5 after calibration, worst of 5 (uA)
     - 3.24
     - 4.38
     - 2.31
     - 2.11
   * - Offset at ICTRL = 1 uA after calibration, worst of 5 (uA)
     - 39.1
     - 58.1
     - 29.5
     - 24.9
   * - Residual at gain 1, signed, over 5 samples (uA)
     - -0.49 to -0.24
     - -0.42 to -0.01
     - -0.25 to -0.00
     - -0.42 to -0.11
   * - Trim codes found over 5 samples
     - 29 to 38
     - 30 to 41
     - 30 to 38
     - 29 to 37
   * - Gain at ICTRL = 1 uA over 5 samples
     - 0.065 to 0.102
     - 0.065 to 0.102
     - 0.064 to 0.101
     - 0.068 to 0.102
   * - Low range: output offset at ICTRL = 1 uA after its search, worst of 5 (uA)
     - 0.319
     - 0.470
     - 0.253
     - 0.230
   * - Low range: trim codes found over 5 samples
     - 28 to 37
     - 27 to 40
     - 28 to 36
     - 28 to 35
   * - Low range: control linearity, 1 to 12.5 uA (%)
     - 1.48
     - 0.70
     - 1.35
     - 3.06
   * - Low range: ICTRL for gain 0.0625 (uA)
     - 6.25
     - 6.26
     - 6.08
     - 6.21
   * - Range change: charge into the output, to range 0 / to the low range (pC)
     - 0.85 / -1.03
     - 3.31 / -1.48
     - -0.02 / -1.04
     - -1.34 / -0.69
   * - Core supply current, range 0 / low range (uA)
     - 712 / 465
     - 896 / 568
     - 649 / 429
     - 575 / 387
   * - ICTRL for gain 0.50 (uA)
     - 6.26
     - 6.27
     - 6.08
     - 6.22
   * - THD at gain 1, 100 uA peak (%)
     - 0.167
     - 0.182
     - 0.148
     - 0.155
   * - TI gate headroom below VDDA (V)
     - 1.02
     - 0.79
     - 0.41
     - 1.24
   * - OTA margin with 8 pF / 0.5 pF on IIN, worst of 3 cases (deg)
     - 80.3 / 86.5
     - 82.9 / 87.3
     - 83.4 / 87.9
     - 77.0 / 85.6
   * - Drain-loop margin, P side / N side (deg)
     - 76.4 / 77.3
     - 79.7 / 82.0
     - 73.8 / 74.3
     - 70.3 / 70.1
   * - Front-end share of the ripple (uA/V)
     - 0.11
     - 0.21
     - 0.27
     - 0.24
   * - Ripple, chain / model (uA/V)
     - 0.827 / 0.827
     - 0.932 / 0.932
     - 0.821 / 0.820
     - 0.786 / 0.786
   * - Start-up with the references, from the ramp's end / late, from their arrival (us)
     - 3.7 / 6.5
     - 5.0 / 6.8
     - 4.7 / 6.6
     - 2.6 / 6.3

Conditions of use
-----------------

Source capacitance at IIN
   With 0.5 to 8 pF on IIN the conveyor's loop keeps at least 77 degrees of phase margin and 14 dB of gain
   margin at every crossing of -180 degrees up to 1 GHz, at every corner and in each (input, trim code)
   case (ota_loop bench, pm_cmax_deg, pm_cmin_deg and gm_min_db). The pin's own wiring counts against
   this.

Offset at gains other than 1
   Calibration runs at gain 1 and cancels, at the input, an offset that is mostly an output current of the
   drain loops. Read at the input that residue grows as (1 - gain) / gain. In the CI run of a59804e the
   worst of five samples a corner after calibration was 0.49 uA at gain 1, 4.4 uA at gain 0.5 and 58 uA
   at ICTRL = 1 uA (ss_cold, in a sample whose gain there was 0.066), an output current of about 3.8 uA.
   Calibrating at the low gain instead does not work: that offset lies beyond the trim's +16 and
   -15.5 uA, and at gain 0.08 one LSB moves the 200 kOhm node by only 8 mV, less than the comparator's
   10 mV offset budget. Calibrate at ICTRL = 12.5 uA. At low gain an output offset of a few microamperes
   stays, and the load (for example a sensor's DC servo) must absorb it, unless the low range is used,
   whose own trim leaves at most 0.060 uA at the output at ICTRL = 12.5 uA and 0.47 uA at 1 uA (five
   samples a corner, same run).

Use in an amplitude loop
   The model bench runs the model closed-loop in a sensor's amplitude loop with boola_cal: a 10 kHz sine
   of 100 uA peak into IIN, IOUT into the sensor's capacitance C_S (50 pF to 2.5 nF) with a DC servo on
   its node, a peak detector and an integrating controller on ICTRL (1 to 12.5 uA) that changes range at
   gains 0.09 and 0.11. Every case settles within 1 % of 0.5 V peak in at most 9 periods from
   reset and after 20 % steps of C_S, with a settled error of at most 0.2 %, and the cases placed at
   the switching points change range at most two times (rows loop_settle_periods,
   loop_amplitude_error_pct and loop_range_changes, model, CI run of a59804e). The first change into the low range runs
   its 45 us search, which the loop rides through with ICTRL held at 12.5 uA and the excitation at zero.
   doc/records.rst lists every case at each corner.

Reset and calibration timing
   Hold RST_N low until VDDA, VDDD, IREF and ICTRL are up, and release it no earlier than the end of the
   supply ramp. The chain starts within 5.0 us of the ramp's end, and within 6.8 us of the references' arrival
   when they come 20 us later (startup bench, both cases). boola_cal waits 22 cycles before its first decision, so a
   chain still starting when RST_N rises is covered. CAL falls 58 cycles (58 us at 1 MHz) after RST_N
   rises, and the output is settled within 80 us of it. While BUSY is high IIN must carry no signal and
   ICTRL must sit at 12.5 uA, in the low range's search too, which starts when RANGE_REQ is first high
   after reset and holds BUSY for 45 us. Hold RANGE_REQ low until the application can spare that time.
   After a move from 105 C to -40 C with the code held, the offset can exceed the offset row's 1.5 uA, so
   an application whose temperature moves widely after power-up resets boola_cal to search again.

Output compliance
   With 100 uA sourced or sunk at gain 1, the output holds its current up to the pin voltages below, from
   mid-supply, before its output resistance falls under 100 kOhm (compliance bench of ``make plots``, 0.2 V
   steps, transistors with the drawn blocks extracted, commit 24741a7). The architecture's target was VDDA / 2 +-
   1.15 V at 3.0 V, which the 0.2 V steps show only to 1.1 V; it stays listed in signoff/pending. Within 1 uA
   of its mid-supply value the current holds only from -0.5 to +0.7 V at ss_cold, and the output
   resistance falls from about 1 MOhm near mid-supply to 100 kOhm at the limits in the table.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sourcing, highest pin voltage
        - Sinking, lowest pin voltage
      * - tt (3.3 V)
        - +1.35 V
        - -1.25 V
      * - ss_cold (3.0 V)
        - +1.10 V
        - -1.10 V
      * - ss_hot (3.0 V)
        - +1.10 V
        - -1.10 V
      * - ff_hot (3.6 V)
        - +1.40 V
        - -1.40 V

References
   IREF and ICTRL must come from sources with real compliance, such as PMOS mirrors on VDDA; the benches use
   cascoded mirrors. The bias has a start-up path of its own and does not rely on the IREF pin rising.

Typical curves
--------------

Each plot is made by ``make plots`` (scripts/plots.tcl, gnuplot) after ``make records``, and its title
says whether it comes from the transistors or the model. They were made on the circuits of commit 24741a7,
which equal those of the CI run above, with the drawn blocks extracted, and with the model's records of
doc/records.rst (the same revision).

.. image:: plot_gain.png

Gain against ICTRL at the four corners in both ranges, on logarithmic axes: the transistors at the ctrl
bench's six points, and the model's square-root steering law in 0.25 uA steps. At 7.5 uA the model lies
within 2.27 % of the transistors at every corner in range 0 (row model_gain) and within 2.31 % in the
low range (row model_gain_low_range), mostly below them, because the law leaves out what bends the real
steering.

.. image:: plot_thd.png

THD at gain 0.5 against input amplitude, from the model's cubic transfers. At 100 uA the model gives
0.20 to 0.22 %, against 0.21 to 0.24 % from the transistors' transient.

.. image:: plot_response.png

Frequency response at gains 0.08, 0.5 and 1 into the specified load, at tt, to 200 MHz. Above 10 MHz the
response falls without a peak. Near 20 to 30 MHz it flattens into a shoulder about 20 dB below the
low-frequency gain at gain 1, and beyond 40 MHz it falls steeply, with a notch between 100 and 150 MHz
more than 75 dB down. The bump near 18 MHz that the conveyor's poorly damped loop gave the earlier
design is gone (front-end peaking 0.7 to 2.3 dB in the CI run, against about 7 dB before).

.. image:: plot_supply.png

Output current per volt of VDDA ripple at gain 1 and zero input, at the four corners.

.. image:: plot_compliance.png

Output current against the IOUT pin's voltage at gain 1 with +100 and -100 uA in.

.. image:: plot_calibration.png

One calibration from reset with +3.3 uA of offset on IIN, on the model with boola_cal: the code under
search, CAL, and the core's current into the 200 kOhm.

.. image:: plot_offset.png

Untrimmed input offset of 30 fixed-seed mismatch samples at tt (doc/mismatch.rst, schematic netlists,
commit bcb64d4).

.. image:: layout.png

The drawn core, boola_core (the TI pair and the gm stage), folded, with the output copies in eight units
each, 150,980 um2.

.. image:: layout_ccii.png

The drawn conveyor, boola_ccii, 21,904 um2.

.. image:: layout_split.png

The drawn splitter, boola_split, 10,376 um2.

.. image:: layout_trim.png

The drawn trim DAC, boola_trim, 31,671 um2.

Calibration
-----------

At reset boola_cal sets CAL, which opens IOUT and returns the core output through the 200 kOhm res_high_po
to VCAL (VDDA / 2). After 20 cycles it searches the six trim bits from the MSB down, each bit set, left to
settle for four cycles, and read by the comparator on one strobe. A decision of 1 means that current
flows out of the core, so the bit is cleared. The code found is the largest that leaves the output current
negative, so the residual lies between -0.5 uA (one LSB) and zero at the temperature of the search, where
the code is then held (see Reset and calibration timing).

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles at 1 MHz
     - Ends at clock edge after RST_N rises
   * - reset synchroniser, code 32
     - 2
     - 2
   * - settling in calibration mode, CAL = 1
     - 20
     - 22
   * - six bits: set, settle 4 cycles, strobe 1 cycle, decide
     - 36
     - 58
   * - CAL = 0, BUSY = 0, code held
     -
     - 58

The calibration needs the input open (no current into IIN) and ICTRL at 12.5 uA while BUSY is high.

The low range has a trim code of its own, because the range-0 code cancels an offset of which the output
copies' share scales with the copies, and one unit of eight leaves a different residue. The first time
RANGE_REQ is high after the range-0 search, boola_cal raises RANGE and BUSY, waits nine cycles with CAL
high and searches the six bits again, 45 cycles in all. One LSB is then 62.5 nA at the output and 12.5 mV
on the 200 kOhm. After that search RANGE follows RANGE_REQ through two flops and TRIM shows the active
range's code. No further search runs until the next reset.

.. list-table::
   :header-rows: 1

   * - Step of the low range's search
     - Cycles at 1 MHz
   * - RANGE_REQ through two flops
     - 2
   * - RANGE = 1, BUSY = 1, then CAL = 1 and settling
     - 9
   * - six bits as above
     - 36
   * - CAL = 0, BUSY = 0, code held
     -

If RANGE_REQ is high already at reset, the low range's search follows the range-0 search at once and
BUSY falls 102.5 us after RST_N rises. A change of RANGE_REQ during either search takes effect when the
search ends.

Model
-----

model/boola.sv is a real-number SystemVerilog model of the analog top with the same pins, for system
simulation in Icarus. The input and trim currents pass a cubic front end into the TI pair's differential
current, the core applies a gain that follows the square-root steering law

   gain(ICTRL) = gain(12.5 uA) x (sqrt(I_0 + ICTRL) - sqrt(I_0 - ICTRL)) / (sqrt(I_0 + 12.5 uA) - sqrt(I_0 - 12.5 uA))

with its own cubic terms and output offset, then a front-end pole and a core pole follow, and the supply
feedthrough at the ripple figure. CAL opens the pin and the comparator reads the sign of the core's
current on STROBE's rising edge. The model bench (signoff/boola.toml, bench model) simulates the blocks at
each corner, writes the parameters, and compares the model's gain at ICTRL = 7.5 uA with the whole chain's
(row model_gain), in the low range too with that range's gain factor, offset and pole (row
model_gain_low_range). The records of doc/records.rst and the amplitude loop run on it.
