Design failures
===============

Each failure met while the design was built, with its cause and the fix. The block benches named are in
benches/blocks/, the chain benches in benches/.

Input conveyor and splitter
---------------------------

OTA margin at the top of the input range
   With 1.6 pF of compensation the OTA loop had 49 to 51 degrees of margin at +100 uA input with the trim
   DAC at code 63, where M_S carries the least current and its pole is lowest. Both compensation capacitors
   were enlarged to about 2.9 pF each, which gives 61.7 degrees or more at every corner
   (ccii_loop.sp, ota_loop.sp).

Gain margin of the conveyor loop
   The OTA loop read 61 to 69 degrees of phase margin, yet had only 4.4 to 5.6 dB of gain margin. From 6
   to 20 MHz its loop gain sat on a shelf at -4 to -6 dB while the phase passed -180 degrees, and IIN
   rang near 18 MHz. The benches had looked only at the first 0 dB crossing. Two paths made the shelf.
   The VCAS diodes returned to the pair's source nodes, so VCAS carried about half of SENSE, and MC2
   turned that into a current into SG wherever Cc holds NC2 still, above about 10 MHz. The pole of Cc
   into NC2, set by MC2's gm at 10 uA, also sat below the crossover of the local loop through Cc, MC2,
   SG and M_S, so that loop rang. The VCAS diodes now return to a replica of the source node (MR on
   VREF, 5 uA), two 10 uA feeds a side bring MC1 and MC2 to 30 uA, and the degeneration is 2 x 10 kOhm
   instead of 2 x 16 kOhm, which keeps the crossover near 3 MHz. A resistor in series with Cc made the
   margin worse, because it adds to the resistance at NC2. ccii_loop and ota_loop now take the gain at
   every -180 degree crossing up to 1 GHz and count any rise back through 0 dB, and row ota_gain_margin
   asks for 10 dB. With the front end as schematics (signoff sim at commit 71dc6f4), ota_loop gives 14.1
   to 16.7 dB and 79.9 to 85.0 degrees at the four corners over its nine cases, and ccii_loop at least
   17.1 dB at all eight corners of the block configuration. The input resistance rose from 0.8 to 1.8
   Ohm to 2.6 to 5.3 Ohm, because MC2 and ML2 at three times the current have less output resistance.
   Half of Cc left out now still gives 57.7 degrees at ff_hot, so the planted fault fault_miller leaves
   out about two thirds of it.

Supply reaching IIN at ss 105 C
   At ss 105 C VREF rises to 1.90 V, and the diode that sets the OTA's cascode bias pushed the PMOS feed of
   that bias into triode. VDDA then reached IIN through the cascode node and the compensation capacitors.
   The cascode diodes were widened from 1 to 3 um, which lowers the cascode bias by about 0.2 V.

Splitter ripple through its inverting mirror
   The node that inverts the second copy of M_S must follow VDDA, so its capacitance to ground drew a ripple
   current that the PMOS mirror copied into I_P only, about 1.3 to 1.5 uA/V at the output. A 100 fF MIM
   capacitor from VDDA to ZN now draws the same current into I_N, and the difference cancels.

Splitter mirror offset
   The PMOS mirror that returns I_P gave 1.24 uA of input-referred offset sigma at tt. Its devices were
   doubled in width and length, which brings it to 1.00 uA.

TI gate replica headroom
   The replica that sets the TI gates cannot give 1.6 V of overdrive at ss -40 C and still stay 0.35 V
   below VDDA at ss 105 C, because the overdrive scales as one over the square root of KP and the two
   corners pull in opposite directions. The replica was left at L = 2 um and 20 uA, which gives 1.37 to
   1.83 V of overdrive and at least 0.44 V of headroom. The thd bench shows that the distortion row holds
   with the lower overdrive.

Transconductor core
-------------------

Range switch too weak for the supply ripple
   The first cut tied VCPS, the cascode gate of the seven switched output units, to VCPO through one
   4/0.5 PMOS with its gate at ground. At ss -40 C its on-resistance with the gates and wiring of VCPS
   made a pole near 1 MHz, so VCPS lagged VCPO, and the extracted chain's ripple rose from 0.90 to
   1.69 uA/V (CI run of 49e37e6), although it stayed at 0.87 at tt. Shorting VCPS to VCPO in the
   extracted netlist gave 0.89, a 40 um PMOS 1.03 and a 1 pF capacitor to VDDA 1.52. An NMOS of 4/0.5
   in parallel, its gate on RANGEB, makes the switch a transmission gate and brings the ripple to 0.79
   to 0.93 uA/V at the four corners (psr in the CI run of a59804e, drawn core extracted).

Drain regulation starved at low control current
   With M_b sized as the V_DS reference and carrying I_0 - ICTRL, its current also flows into the gm
   device's drain. At ICTRL = 1 uA the gm device carries only about 12 uA at 10 mV of V_DS, less than the
   39 uA that M_b injects, so the loop device would need a negative current. M_b is now one eighth of
   M_a and carries (I_0 - ICTRL) / 8, which keeps the loop device at 4 uA or more over the input range
   at every corner.

Drain-loop offset above its budget
   Sixteen mismatch samples of the whole chain gave 2.0 uA of untrimmed offset sigma, of which about
   1.45 uA came from the drain loops against a budget of 1.2 uA (a one-device sensitivity run put
   0.88 uA on M_b's feed, 0.47 uA on M_b and 0.38 uA on the ICTRL / 8 copy). The feeds and the ICTRL
   units are now stacks of two long devices, M_b and M_a are 13.5/20, and the core block bench gives
   0.88 uA for the drain loops over 30 samples at tt.

M_b as a stack
   Splitting M_b into two L = 20 um devices in series cut the drain loop's margin from 77 to 50 degrees
   at ICTRL = 12.5 uA and -100 uA, because the node between them puts a pole near the 2.3 MHz crossover.
   M_b stays one device, and the longer stacks sit in the feeds and the ICTRL path, outside the loop.
   The kit's 5 V models stop at L = 20.2 um, which is why every longer device is two in series.

Long feeds off the wrong gate line
   The long feed units first took their gate from VBP, whose diode is an L = 2 um device, and the two
   lengths drift apart over corners: I_0 rose about 5 % at ss -40 C and the gain fell to 0.908. The
   feeds now have a local diode of two feed units, VBL, fed by a 10 uA NMOS bias unit, and the gain
   there is 0.926.

Supply ripple of the extracted core
   With the core drawn and extracted, the chain's ripple at 1 MHz rose to 4.7 uA/V at tt, against 0.43 on
   the core's schematic without wire-load estimates (psr bench, one run each).
   The gates of the drain loops' PMOS devices, XP and XN, picked up ground capacitance along metal2
   tracks that ran the full width of the steering and feed rows, so they followed VDDA only to within
   27 mV/V instead of 4, and the two sides stopped cancelling. Ending each track at its last via, putting
   MCXP and MCXN at the start of their rows and placing the XP, XPG and XN spines between VDDA and VBL
   brought it to 3.5 uA/V at tt but left 5.1 at ss -40 C.
   Adding 10 fF from XP or from XN to any node but VDDA, one at a time in the extracted netlist, moved the
   ripple by 2.3 uA/V in opposite directions: what counts is the difference of the two sides'
   capacitance to nodes that do not follow VDDA, about 0.23 uA/V a femtofarad at tt. The N side carried
   about 16 fF more, most of it on XN's spine, which is 200 um longer than XP's, and on the M_b row's
   tracks, where XP and XN ran between DP, DN and G. Now an n-well on VDDA lies under the X spines, the
   M_b row runs XP and XN between VDDA shield tracks, and XN's spine sits between XPG and XP. The ripple with
   the extracted core is 0.39, 0.86, 0.27 and 0.09 uA/V at tt, ss -40 C, ss 105 C and ff 105 C (psr,
   one run a corner, from the chain's decks with the new extraction), and the chain now simulates the
   extracted core.

Ripple after the N side's break pins
   Bringing the N side's drain loop out on break pins of its own (XN and XNG, so that vds_loop and
   core_loop can open both sides) gave XNG a spine of its own in the left bay, and the two sides' loads
   to nodes that do not follow VDDA no longer matched. With XNG's spine between XPG and XN the ripple at
   tt rose from 0.38 to 0.74 uA/V (psr, core extracted, front end as schematics, one run a place), and next to VDDA it read
   1.04 uA/V. Between XP and VBL it reads 0.62 uA/V, which the layout keeps. The limit is 5 uA/V. The
   core's redraw for the second gain range must balance the four spines again.

Ripple after the core's folding
   With the core folded and redrawn for the second gain range, the ripple at tt was 0.96 uA/V (psr, one
   run, front end extracted). XP and XN were placed as mirror images in every folded array, yet whichever
   of their two spines ran outside the other carried about 1.6 fF more to quiet nets, most of it to DN
   and VSSA, because DN's spine came right after VBL. Five more nets that follow VDDA (CA, VCPO, VCPS,
   net1 and net4) now come after VBL, and the n-well under the spines reaches as far past VBL as past
   VDDA. The two sides' capacitance to quiet nets now differs by 0.10 fF, and the ripple at tt is
   0.87 uA/V.

Start-up figure and trapezoidal ringing
   With the extracted core the startup row read 17.5 us at ss -40 C in the CI run of a202163, against 4.2
   to 5.9 us before. The output alternated by about +-1 uA from one 100 ns step to the next for over 10
   us, a ringing of the trapezoidal rule, not of the circuit, and the 1 uA band counted it as unsettled.
   With .option method=gear the same deck reads 4.3 and 6.1 us (signoff sim, one run), and the startup
   bench now integrates with Gear's method.

Output swing at 3.0 V
   The output mirrors' cascode gates came from narrow diodes, and the mirrors and cascodes were small, so
   at 3.0 V the copies fell into triode well inside VDDA/2 +- 1.15 V: at ss -40 C and +100 uA the output
   gave 81.5 uA at 2.55 V, and the gain-1 full-scale THD was 0.91 % at ss -40 C and 3.34 % at ss 105 C.
   The loop devices and copies went from W/L 160/2 to 600/1.5, their cascodes from 80/1 to 600/1, the
   NMOS mirror from 80/4 to 160/2 with 160/1 cascodes, and the cascode-gate diodes were widened to match.
   The output now reaches VDDA/2 +- 1.10 V with under 1 % loss, and the gain-1 full-scale THD is 0.16 to
   0.20 % except at ss 105 C, where 0.45 % remains because the full +- 1.15 V still costs about 1 %.

Bias
----

Start-up only from a high IREF pin
   The bias loop left its zero-current state only through a device from the IREF pin to VCN, so with
   a real reference whose pin cannot rise far the chain started late or never. The start-up now comes
   from VDDA: a string of eight long PMOS pulls a sense node high, which lifts VCN through a follower
   until a quarter bias unit on VBN pulls the node down. The string is eight devices because the 5 V
   models stop at L = 20 um.

TI replica feed
   The replica's feed, 16/4 against an 8/2 reference, sat 61 mV above saturation at ss 105 C and moved
   the replica current by 13 % between the ss corners. Changing it to 8/2 on VBP alone left 14 mV of
   margin. It is now eight 8/2 units on a diode of four of its own, fed by a 10 uA unit stack, with
   0.22 V of margin at ss 105 C and 1.2 % between the ss corners.

Trim DAC and calibration path
-----------------------------

DAC units as series slices
   Each 0.5 uA unit was ten 4.24/2 slices in series, 739 devices in all, and every chain run spent most
   of its time expanding them: ngspice took 40 s to expand the whole chain's subcircuits and parameters
   against 9.5 s without the slices, and the gain bench took 68 s at tt against 29 s. Each unit is now one
   4.24/20 device, close to the longest length that the 5 V models take, which keeps the LSB at 0.499 uA
   at tt (0.475 to 0.523 uA over the corners) and the DNL under 0.02 LSB on the schematic.

DAC ripple and zero error
   The first DAC coupled 0.52 uA/V of 1 MHz ripple into IIN at ss 105 C through the drain-to-well
   capacitance of one cascode per unit, and its 16 uA sink, a separate NMOS stack, drifted against the
   PMOS units so that code 32 was 1.5 uA off at ss -40 C. Each bit now has one narrow cascode, and the
   sink is eight of the DAC's own units mirrored four times, so code 32 gives zero at every corner. The
   ripple is now 0.15 uA/V at most.

Comparator kick-back
   A 50 kOhm and 1 pF filter in front of the StrongARM only spread its kick-back, which left 17 to 37 mV
   on the 200 kOhm node and read as up to 15 mV of offset at ff 105 C. The inputs are now sampled onto
   0.5 pF MIM capacitors by switches that open before the tail turns on, which brings the kick to about
   5 mV peak-to-peak and the error at the decision to under 2 mV.

Pin switch drop
   The first transmission gate dropped up to 65 mV at 115 uA at ss 105 C. It was doubled in width, and
   the worst drop is now 33 mV.

Level shifter idle current
   The 1.8 V input inverter leaked 58 to 116 nA at ff 105 C. Its length is now 0.5 um.

Benches
-------

THD measured at the wrong gain
   The thd bench searched ICTRL with `alter ictrl dc`, but the control source also carries a PWL waveform,
   which the transient analysis uses in place of the DC value. The transient therefore ran at the nominal
   6.25 uA (gain 0.52), and the gain-1 run repeated the gain-0.5 one. The bench now sets the PWL waveform
   with `alter @ictrl[pwl]` before each transient.

Figures lost between plots
   Vectors made after an operating point belong to that analysis's plot, and a later analysis cannot read
   them. The startup and ota_loop benches read zero-length vectors and printed nothing. They now carry such
   values in control variables (`set name = $&vector`).

Supply ramp stalling on the schematic core
   With the range level shifter added to the top (commit 22a7f41 on), the power and startup benches'
   supply-ramp transients stalled at time steps near 1e-19 s between 4 and 11 us when the core was
   simulated from its schematic (tt, every other cell schematic too). They run as before on the extracted core, which every chain bench in CI uses. The
   stall went away with the shifter replaced by ideal levels, or with a 1 TOhm shunt on every node, and
   stayed with the range switches removed or 20 fF on RANGEH and RANGEB, so some node of the shifter or
   of the core floats while the supplies are low. It is not found yet. On the schematic core the chain's
   operating points at ss_cold also fall back from dynamic to true gmin stepping, which the extracted
   core does not need. Runs on the schematic core
   (make mismatch, the plot benches) may need `.option rshunt=1e12`, which moves no figure of the cal
   bench by more than 0.05 nA.

Input current missing from transients
   The input source carried its DC value only for the operating point, and a sine of zero offset in the
   transient. The startup bench therefore saw no input, the chain sat at zero output and read 1000 us.
   The sine now takes the DC value as its offset.

Two clock edges for one
   The bridge from the analog clock to Icarus had a band between its 0 and 1 thresholds, so every edge
   passed through x. Icarus counts 0 to x and x to 1 as two rising edges, so boola_cal ran at twice the
   rate, its strobe was 10 ns long and the comparator never evaluated. The bridge now has one threshold
   at half of VDDD.

Icarus runs once a session
   The cal bench ran operating points before its transient. An Icarus simulation cannot restart inside
   one ngspice session, so every analysis after the first had a co-simulator with no ports. The bench now
   does everything in one transient, paused to set each control current.

Icarus time reversal with a digital clock
   To save simulation time the cal bench was tried with the clock made inside XSPICE instead of an
   analog source. ngspice then stepped past clock events, rejected the step and went back in time, which
   the Icarus shim refuses, and two of five samples stopped with a time reversal error. The clock stays
   an analog pulse through 500 ohm, whose edges are breakpoints, and the time saving came instead from a
   100 ns step limit and the default tolerance outside the thd bench.

Calibration runs at ff 105 C
   A cal run at ff 105 C took 440 to 1,200 s against about 100 s at the other corners. From a few
   microseconds after reset the trapezoidal rule needed about 11 Newton iterations a time point there,
   against 4 elsewhere. Comparing every node with and without a shunt to ground showed the comparator's
   source node, which floats while STROBE is low and whose level only leakage sets at 105 C. Gear's
   method halved the iterations but stopped on a time step too small once the conveyor was extracted. A
   1 TOhm shunt from every node to ground (rshunt in the cal bench) brings the run to about 75 s and moves
   no figure by more than 0.05 nA (one mismatch sample at tt and at ff 105 C, with and without it).

Operating points that never converge directly
   Every operating point of the whole chain runs dynamic gmin stepping, also at the second point of a
   DC sweep, which starts from the first point's solution. With the core's schematic in its place, a
   sweep of the bias, front end and core converges directly after its first point, and with the
   extracted core it does not, though the extraction matches the schematic in LVS and no net of it is
   left without a DC path. A single nested sweep of ICTRL in 0.5 uA steps therefore ran gmin stepping at
   each of its 48 points and took twice as long as six separate sweeps, and was dropped. The cause in
   the extracted netlist is not yet found. With KLU each stepping costs about 2 s of a run.

A VCVS that drove VREF
   The first return of the input source to the pin's level was a controlled source between QUIET and
   xdut.VREF, which drove VREF itself to -5 V and gave 95 uA out. QUIET is now a source to ground that
   copies a filtered VREF.

Ripple through the input source
   Returning the source to unfiltered VREF put VREF's ripple onto IIN through the 5 pF, and the ripple
   at ss 105 C rose from 1.45 to 1.79 uA/V. The copy of VREF is filtered and the 5 pF returns to ground,
   which gives 1.54 uA/V.

A probe that a fault turned into a crash
   The startup bench read the start-up devices by name, so with the start-up removed ngspice stopped on
   a missing device, and a crash is no catch. The probes moved to the bias block bench.

Parameters of vector instances
   ngspice cannot read a parameter of a device named with brackets (@m.xmp4[0]...), so the benches probe
   single devices, or a probe unit placed beside a vector.


Schematics
----------

Nets named only by a cached label
   The first wired boola_lsup netlisted INB, X and XB as net1 to net3, which cut its wire-load
   capacitors off those nodes, and the first boola_cmp had Q and QB as text captions only. The lab= of
   a wire is a cache that xschem rewrites, so every named wire now carries a label instance. netgen
   compared each redrawn cell with its old netlist and found the mistake.

Pin direction against the symbol
   boola_trim's bias pins were drawn as inputs while its symbol declares them inout, and xschem counted
   each as an error and exited with status 10, which stopped `make netlists`. They are inout pins again.
   xschem reports such errors only into a log given with -l.

Model
-----

Supply feedthrough that started from zero
   The model's ripple term is the supply's deviation from its own slow average. The average started at
   0 V, so for tens of microseconds after start-up the model carried an output current of several tenths
   of a microampere, and its gain read 2.5 % low in the model bench. The average now starts once the
   chain is alive, at the supply's level.

Block sweeps through the trim DAC
   With the trim DAC in the front end's deck every DC point took about 10 s, because ngspice steps gmin
   at each point of a sweep on the whole front end and the DAC has 739 devices. The trim DAC is now
   simulated alone into IIN held at VREF, and the front end without it, which brings the model bench to
   under two minutes a corner.

Supply feedthrough from blocks on ideal sources
   The model took its ripple from two block runs: the front end into 0 V sources at ZP and ZN, and the
   core driven by ideal currents there, added with their phases. The chain's own run cancels part of the
   front end's share in the core, which ideal sources at ZP and ZN cannot show, so the model read 2 to 5
   times the chain's ripple (1.07 against 0.38 uA/V at tt). The model bench now takes the ripple from
   the whole chain at gain 1 and zero input, as the psr bench does, runs the model with a 1 MHz sine on
   VDDA, and prints both (row model_ripple, at most 20 % apart).

Strings in a case statement
   Icarus 13 fails at run time on a case statement over a string (vvp stops on an operand width
   mismatch), so the records testbench picks its record with if and else.
