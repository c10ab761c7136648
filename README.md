# BOOLA

BOOLA is a current-controlled current amplifier for the excitation loop of a capacitive-sensor ASIC, built
from the 5 V devices of SKY130 (nfet_g5v0d10v5, pfet_g5v0d10v5) on a 3.0 to 3.6 V analog supply. A current
into IIN comes out of IOUT multiplied by a gain that follows the control current, gain = ICTRL / 12.5 uA
over 1 to 12.5 uA. It holds THD under 0.5 % across a +-100 uA input and trims its own input offset at
power-up with a 6-bit DAC, a StrongARM comparator and a small SAR sequencer on the 1.8 V logic supply.

We convert the input current to a differential voltage across two triode NMOS resistors and convert it
back with a triode NMOS transconductor of the same device type and length, whose drain voltage is held by
a local loop at a value set by ICTRL. The gain is then a ratio of like quantities, so the process
transconductance KP cancels between the two stages.

## Block diagram

```
                VREF 1.65 V                                   ICTRL 1..12.5 uA
                   |                                              |
 IIN ---+---[boola_ccii: OTA + M_S]---SG---[boola_split x1/4]---ZP,ZN---[boola_core: boola_ti + boola_gm]--+
        |                                                                                                  |
  [boola_trim 6 bit] <--[boola_lsup x6]<-- TRIM[5:0]                                                     OUTC
                                                                                                           |
                                 IOUT <---[boola_calsw: pin switch | 200 kOhm to VCAL]<---------------------+
                                                             |
                                                  RCAL --[boola_cmp]--> CMP --> boola_cal (SAR) --> TRIM, CAL, STROBE
```

| Cell | Contents |
|---|---|
| boola_bias | IREF mirrors, cascode bias lines, VREF (1.65 V, ground referenced), TI gate replica, VCAL divider |
| boola_ccii | two-stage Miller OTA with an NMOS input pair, cascoded class-A output M_S and its 160 uA sink |
| boola_split | cascoded quarter-size copies of M_S and the references that give I_P and I_N |
| boola_ti | the two triode NMOS transimpedance loads |
| boola_gm | level shifters, triode gm pair, drain regulation loops, ICTRL steering, output mirrors |
| boola_trim | binary PMOS trim DAC, (code - 32) x 0.5 uA into IIN |
| boola_cmp | StrongARM comparator with SR latch and a VDDD output |
| boola_lsup | VDDD to VDDA level shifter (eight in the top) |
| boola_calsw | pin switch, calibration switch and the 200 kOhm res_high_po |
| boola_core | boola_ti and boola_gm, the block to be drawn (spice/boola_core.spice) |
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

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the logic for d_cosim and runs the whole-chain demo at tt (gain, thd, cal) |
| `make test` | runs the measurement scripts' own tests, then `signoff run` on every configuration in signoff/ |
| `make sim BENCH=psr CORNER=ss_hot` | one bench at one corner |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| ngspice (45) | every bench, with d_cosim for the logic in the cal bench |
| xschem | netlists of the leaf cells |
| Icarus Verilog | boola_cal inside ngspice through d_cosim |
| tclsh | the measurement scripts and their tests |
| `signoff` | the project's sign-off: corners, rows and pending list. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending |

The SKY130 kit is expected in $PDK_ROOT (default /opt/pdk).

## Pending

PENDING_TEXT
