Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the
plan and worked concrete cases through it by hand. A second reading of the plan added case S1. The table
keeps each failing case, how much it mattered, what changed, and the bench, row or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With a steering current I_0 of 20 uA the gain at ICTRL = 1 uA lies 12.6 % off the least-squares line
       on the square law alone, and 19 to 29 % with the steered device in moderate inversion. A straight-line
       model is 4 % off at 7.5 uA.
     - blocks control_linearity, model_gain
     - I_0 of at least 40 uA, the steered device at V_OV of at least 0.15 V, and a model that carries the
       square-root law with I_0.
     - ctrl bench (row control_linearity) at every corner; model_gain once the model exists
   * - R2
     - A PMOS-input first stage cannot bias M_S at ff 105 C: the second pole falls to 3 to 5 MHz against a
       5 MHz unity gain, 31 to 46 degrees of margin.
     - blocks ota_phase_margin
     - NMOS input pair with a PMOS mirror load, VREF_IN raised to 1.65 V and ground referenced.
     - ota_loop and rin benches at every corner
   * - R3
     - A Miller capacitor from M_S's gate to IIN holds the gate still while VDDA moves, which puts about
       9.4 uA/V of ripple into M_S and its copies.
     - blocks ripple
     - No capacitor from M_S's gate to IIN. The OTA is compensated through a cascode node, and M_S's gate
       follows VDDA through the PMOS mirror load.
     - psr bench, which prints the front end's share (ripple_frontend_uapv): the ripple that reaches the
       TI pair, carried to the output by the core's own transfer
   * - R4
     - M_S uncascoded against cascoded copies: V_SD differs by 1.3 to 2.1 V, giving 2.8 to 4.7 uA/V of ripple
       and 4 to 10 uA of systematic offset.
     - risks ripple, costs trim range
     - M_S is built from the copies' own devices and cascoded from the same gate bias.
     - psr bench; untrimmed offset of the cal bench
   * - R5
     - At V_PN = 0.4 V the TI pair alone gives 0.58 % THD, and its replica drives the TI gates above VDDA at
       ss 105 C, 3.0 V.
     - blocks thd
     - V_PN of 0.15 to 0.25 V peak, TI gates at least 0.35 V below VDDA. The replica cannot also give
       1.6 V of overdrive at ss -40 C, because the overdrive rises as KP falls and the two ss corners pull
       apart; it gives 1.37 V there and 1.47 V at tt in the bias block bench, and the THD rows
       hold with it.
     - thd bench, which prints ti_headroom_v
   * - R6
     - The gm stage needs about 0.8 mA, not 0.4 mA, which takes the circuit to 1.25 mA.
     - costs power margin
     - V_OV of the gm devices about 0.4 V, gm stage budgeted at 650 uA, circuit at 1.2 mA.
     - power bench; the gain bench prints each block's supply current
   * - R7
     - The untrimmed offset sigma comes to about 5.9 uA, so the 16 uA trim range covers only 2.7 sigma.
     - risks offset
     - Offset budget by block (sigma at most 3 uA) with device areas from the kit's mismatch coefficients.
     - cal bench on five mismatch samples a corner (offset_untrimmed); the recorded run of 30 samples at
       tt is still open (pending row mismatch_sigma)
   * - R8
     - IOUT compliance of VMID +- 0.9 V is less than the swing that the gain rows allow at 3.0 V.
     - costs margin
     - Compliance target VMID +- 1.15 V at 3.0 V with wide-swing cascodes and a pin switch sized for 115 uA.
       The pin switch drops at most 33 mV, and the output mirrors reach VDDA/2 +- 1.10 V with under 1 %
       loss. At the full +- 1.15 V about 1 % is still lost at ss 105 C, which stays open.
     - thd bench prints thd_fullscale_pct (gain 1, 100 uA) at every corner
   * - R9
     - The trim current was left out of the input stage's range: at +100 uA and code 63, M_S carries 24.5 uA
       and the OTA loses 6 to 9 degrees of margin.
     - risks ota_phase_margin
     - I_B0 of 160 uA; the loop is checked at (IIN, TRIM) of (-100 uA, 0), (0, 32) and (+100 uA, 63).
     - ota_loop bench
   * - R10
     - A THD bench at a fixed ICTRL of 6.25 uA runs at gains of 0.41 to 0.55, so a part could pass at a lower
       gain than the row's.
     - risks thd
     - The thd and cal benches search ICTRL for a DC gain of 0.50 +- 1 % and print the gain found.
     - thd bench (gain_half), cal bench
   * - R11
     - A start-up figure taken at zero input reads 0 us on a dead chain.
     - risks startup
     - Start-up at +50 uA input from zero initial conditions, judged against the deck's own operating point;
       a chain that never settles reads 1000.
     - startup bench
   * - S1
     - Calibration can decide its first bit before the chain has started: a chain settling 18 us after the
       supply ramp, with reset released at the ramp's end, has its MSB decided early and ends 4 uA off.
     - blocks offset
     - The first settling step of boola_cal is 20 cycles, not 8, so calibration ends 57.5 us after reset.
       The cal bench starts from the supply ramp with reset released at its end.
     - cal bench (row offset)

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists, benches and run logs and by simulating cases of the
reviewers' own. The failing cases below were simulated or read in the files, and each has its fix below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - No leaf schematic had a wire, and boola_ti and boola_gm were written by a script from a table of
       sizes, so nobody could read a pair, loop or mirror in them.
     - style, blocks the review of the core before its layout
     - Both cells are drawn in xschem with the signal path wired, the two halves mirrored and repeated
       units as vector instances; the script and its table are gone. Before any other change the gain,
       THD and drain-loop margin at tt agreed with the script's netlists within 0.5 %, and the sorted
       device lists were equal. The other leaf cells are still label grids (pending row
       schematics_drawn).
     - gain, thd and vds_loop at tt
   * - V2
     - An offset calibrated at gain 1 read 2.60 uA at gain 0.5 (ss -40 C), because the drain loops' offset
       is an output current and the trim corrects it at the input; at gain 0.08 the same sample reads
       eleven times the gain-0.5 figure. The drain loops gave 1.45 uA of untrimmed sigma against their
       1.2 uA budget.
     - reported only; matters to the user
     - The feeds of M_a and M_b are stacks of two 56/12 PMOS on a local diode line, M_a and M_b are
       13.5/20, and the ICTRL path is made of stacks of two 12/20. The drain loops give 0.88 uA of
       sigma over 30 samples at tt (core block bench). The layout puts M_a around the two M_b, and
       their feeds, in common centroid. The offset at gain 0.08 stays large, because it is the drain
       loops' output offset divided by the gain; the cal bench prints it for the datasheet.
     - cal bench (low_gain_ua beside half_gain_ua); core block bench with 30 samples
   * - V3
     - The conveyor's loop was shown with 5 pF of source capacitance only, while the application may
       hang more on IIN.
     - condition of use
     - The ota_loop bench also prints the worst margin at 8 pF (pm_cmax_deg), the largest source
       capacitance that keeps 55 degrees at every corner. The worst case,
       +100 uA with code 63 at ff 105 C, gave 61.1 degrees at 5 pF, 56.2 at 8 pF and 52.9 at 10 pF
       (schematic, ota_loop run once a corner with the source capacitance stepped from 7 to 15 pF).
     - ota_loop (pm_cmax_deg)
   * - V4
     - The block benches loaded the kit through a fixed path at tt, so they could not follow PDK_ROOT
       or run at another corner.
     - blocks the crossings
     - The block benches run through signoff sim from their own configuration,
       benches/blocks/blocks.toml, which also holds the crossings as corners.
     - make crossings
   * - V5
     - The bias loop had a zero-current state that it left only through a device from the IREF pin to
       VCN. With the pin held below 2.2 V at ss -40 C the chain started 31 us after the ramp, and below
       2.0 V it never started.
     - blocks startup and offset with a real reference
     - A start-up path from VDDA: an always-on string of eight long PMOS pulls a sense node high, which
       lifts VCN through a follower until a quarter bias unit on VBN pulls the sense node down. It no
       longer depends on the IREF pin, and it injects nothing once the bias runs.
     - startup at every corner; fault no_bias_startup
   * - V6
     - The startup bench judged the output against its own operating point, which at ss 105 C with the
       pin limited was itself the dead state, and so read 14.8 us on a chain that never started. The
       benches' ideal IREF pulled the pin past 1.2 V while VDDA was 3 mV.
     - a check that could pass a dead chain
     - IREF and ICTRL come from cascoded PMOS mirrors on VDDA in every chain bench
       (benches/references.spice). settle_us reads 1000 unless the final output is the working one,
       42.5 to 57.5 uA for 50 uA in, and a second case brings the references 20 us after VDDA.
     - startup; fault no_bias_startup reads 1000
   * - V7
     - rin ran at its best case only; the input source returned to a fixed 1.65 V and pushed up to
       0.38 uA into IIN; the loop decks left out the top's wire loads; the full-scale THD transient
       started with an ICTRL step; the residual's sign was not printed; two files named different runs;
       the TI replica's feed sat 61 mV above saturation at ss 105 C and moved the replica current by
       13 % between the ss corners.
     - small
     - rin runs the conveyor's three (input, code) cases and prints the worst. The input source returns
       to a filtered copy of VREF plus the conveyor's own offset. ota_loop and vds_loop open their loops
       inside the top's own netlist (the bench view brings SENSE, XP and XPG out). The thd bench sets
       both the DC value and the PWL of ICTRL. The cal bench prints signed residuals. The replica is fed
       by eight 8/2 units on a diode of its own, which leaves 0.22 V of margin over saturation at
       ss 105 C and moves the replica current by 1.2 % between the ss corners.
     - rin, ota_loop, vds_loop, thd, cal and the bias block bench

Review of the signed-off design
-------------------------------

The design that first ended SIGNOFF PASS on both configurations was reviewed by rerunning CI on a clean
clone, reading its netlists, layout and run folders, and simulating cases of the reviewer's own (the
conveyor's loop to 200 MHz, both drain loops broken in the extracted core). The plan's later sections,
for the CI budget, the whole macro drawn, the second gain range and the model in the amplitude loop, were
reviewed by reading and hand calculation (W1 to W4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - The conveyor's loop had 4.4 to 5.6 dB of gain margin. From 6 to 20 MHz its loop gain sat on a
       shelf at -4 to -6 dB while the phase passed -180 degrees, IIN rang near 18 MHz and the front end
       peaked by about 7 dB. The benches read 61 to 69 degrees because they looked at the first 0 dB
       crossing only.
     - risks the stability the specification asks to be shown
     - The VCAS diodes return to a replica of the pair's source node instead of the pair's own, MC1 and
       MC2 carry 30 uA, and the degeneration is 2 x 10 kOhm (doc/failures.rst, "Gain margin of the
       conveyor loop"). A resistor in series with Cc was tried and made the margin worse.
     - ota_loop over three (input, code) cases and 0.5, 5 and 8 pF, row ota_gain_margin (at least
       10 dB, every -180 degree crossing to 1 GHz, a return through 0 dB reads negative); ccii_loop;
       bw prints frontend_peaking_db; the response plot
   * - X2
     - The model's supply feedthrough was 2 to 5 times the transistors' (1.07 against 0.38 uA/V at tt),
       because the core's share was taken with ideal sources on ZP and ZN.
     - risks the model's use in the amplitude loop
     - The model bench takes the ripple from the whole chain at gain 1 and runs the model with a 1 MHz
       sine on VDDA (model/boola_ripple_tb.sv).
     - model bench, row model_ripple (at most 20 %)
   * - X3
     - The README advised calibrating at low gain, which cannot work: the offset there lies beyond the
       trim's reach, and one LSB at gain 0.08 is 8 mV on the 200 kOhm against the comparator's 10 mV.
     - misleads the user
     - The README and the datasheet say what the offset at low gain is and why, and that boola_cal must
       run at ICTRL = 12.5 uA. The second gain range gets a trim code of its own.
     - documents
   * - X4
     - The drawn core is 546.5 x 573.5 um with 11 % of it in gate, because the one-line feed rows and
       the M_a row set its width.
     - costs area
     - The core is redrawn for the low range's switched units with its long rows folded into two lines
       each, every common-centroid pattern kept.
     - core.area_um2, printed by signoff run signoff/core.toml, and the README's floorplan table
   * - X5
     - vds_loop and core_loop broke only the P side's drain loop.
     - coverage
     - The core brings both sides out on break pins (XP / XPG and XN / XNG), and both benches open each
       side in turn and print pm_p_deg, pm_n_deg and the worse. Both also print the gain margin over the
       whole band. The N side's new spine moved the ripple (doc/failures.rst).
     - vds_loop (rows vds_phase_margin and vds_gain_margin), core_loop (row core_vds_phase_margin)
   * - W1
     - The low range's offset could not hold on the range-0 trim. The output copies' and NMOS mirror's
       mismatch is 1.35 % sigma of the 144 uA branch, and with one copy unit of eight left on, 0.45 to
       0.64 uA sigma remains at the output, so five samples pass a corner by chance.
     - blocks offset_low_range
     - boola_cal keeps a trim code for each range. The range-1 code is searched the first time RANGE_REQ
       rises after reset (one LSB is 62.5 nA at the output and 12.5 mV on the 200 kOhm), and the row is
       0.25 uA after that search.
     - cal bench (rows offset_low_range and range_change, 5 samples a corner), logic bench, reset test,
       fault_range_code
   * - W2
     - The amplitude loop's sweep ends needed gains outside both ranges (3.2 nF + 20 % needs gain 1.21,
       32 pF - 20 % needs 0.008), and at 3.2 nF full scale reaches only 0.490 V.
     - blocks those loop cases
     - The sweep runs from 50 pF to 2.5 nF with the steps inward at the ends, and the testbench's
       controller clamps ICTRL to 1 to 12.5 uA.
     - the amplitude-loop testbench in the model bench (rows loop_settle_periods,
       loop_amplitude_error_pct and loop_range_changes)
   * - W3
     - A macro of 0.35 mm2 leaves too little beside the 313,000 um2 core for the other blocks.
     - blocks the area target
     - Target 0.45 mm2 with the core as first drawn. The front-end blocks are drawn with their areas
       printed by signoff; the whole macro is measured once the top is drawn.
     - CELL.area_um2 of each drawn block; boola.area_um2 later
   * - W4
     - CI took 223 CPU-minutes against the 180 that a 2-core machine can finish in 120 minutes. Each
       chain run spent about 40 s expanding the trim DAC's 739 series slices, and every operating point
       runs gmin stepping.
     - risks the CI budget
     - Each DAC unit is one 4.24/20 device in the schematic and the layout, every chain deck runs with
       KLU, and the README keeps the CPU time of each bench from the last clean-clone CI run. The gmin
       stepping is not yet removed (doc/failures.rst, "Operating points that never converge directly").
     - clean-clone CI run, CPU table in the README

Where the design departs from the plan
--------------------------------------

The first cut follows the plan except where a simulation showed the plan's circuit could not work. Each
departure below was chosen for the design's sake, and no row was eased for it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plan
     - Design, and why
   * - M_a and M_b equal, carrying I_0 + ICTRL and I_0 - ICTRL
     - M_b is one eighth of M_a and carries (I_0 - ICTRL) / 8. M_b's current also flows into the gm
       device's drain, and at ICTRL = 1 uA the gm device carries only about 12 uA, so a full-size M_b would
       need the loop device to carry a negative current. V_DS still follows the square-root law with
       I_0 = 40 uA.
   * - V_OV,TI of at least 1.6 V
     - 1.37 V at ss -40 C and 1.47 V at tt, because the headroom row at ss 105 C forbids more (R5 above).
   * - OTA unity gain of at least 5 MHz
     - 2.4 to 3.4 MHz. The compensation was enlarged so that the margin at +100 uA with code 63 is at
       least 61.7 degrees. The input resistance is under 1.1 ohm at every corner, so the lower crossover
       costs no row.
   * - VDS loop unity gain of at least 10 MHz
     - 2.0 to 2.7 MHz at 12.5 uA and 0.13 to 0.23 MHz at 1 uA. The loop is compensated by a capacitor
       and a zero resistor at M_b's drain, which gives at least 70.7 degrees of margin, and the chain's
       -3 dB bandwidth is still above 1.8 MHz at every corner.
   * - Low range: the NMOS output mirror follows the copies with seven of eight units off
     - The mirror stays whole and runs at one eighth of its current density in the low range. A
       unit turned off at its cascode would still hang its gate on the mirror node (in triode, with its
       whole channel capacitance), so the node would carry about 1.4 times its capacitance at one eighth
       of the transconductance. The whole mirror keeps all of its area for matching, and its pole is
       not the bandwidth's limit: the low range's -3 dB bandwidth is 1.84 MHz at tt against 1.91 MHz in
       range 0 (bw bench, CI run of a59804e, core extracted). Only the PMOS copies are switched.
   * - Trim DAC with a 16 uA NMOS sink of its own
     - The NMOS sink copies eight of the DAC's own PMOS units four times, so code 32 gives zero current
       at every corner instead of drifting by up to 1.5 uA.
