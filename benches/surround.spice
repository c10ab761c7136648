* Supplies, references and load around the analog top, as an application drives it

.include ../build/bench/boola_bench.spice

* the top, with each block's VDDA fed through its own 0 V source, for per-block currents and ripple
xdut VDDA 0 VDDD 0 IIN IOUT ICTRL IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL STROBE CMP RANGE SENSE XP XPG XN XNG
+ SUP_bias SUP_ccii SUP_split SUP_core SUP_shiftrange SUP_trim SUP_shift0 SUP_shift1 SUP_shift2 SUP_shift3
+ SUP_shift4 SUP_shift5 SUP_shiftcal SUP_shiftstrobe SUP_calsw SUP_cmp boola_bench
vsup_bias VDDA SUP_bias dc 0 ac 0
vsup_ccii VDDA SUP_ccii dc 0 ac 0
vsup_split VDDA SUP_split dc 0 ac 0
vsup_core VDDA SUP_core dc 0 ac 0
vsup_shiftrange VDDA SUP_shiftrange dc 0 ac 0
vsup_trim VDDA SUP_trim dc 0 ac 0
vsup_shift0 VDDA SUP_shift0 dc 0 ac 0
vsup_shift1 VDDA SUP_shift1 dc 0 ac 0
vsup_shift2 VDDA SUP_shift2 dc 0 ac 0
vsup_shift3 VDDA SUP_shift3 dc 0 ac 0
vsup_shift4 VDDA SUP_shift4 dc 0 ac 0
vsup_shift5 VDDA SUP_shift5 dc 0 ac 0
vsup_shiftcal VDDA SUP_shiftcal dc 0 ac 0
vsup_shiftstrobe VDDA SUP_shiftstrobe dc 0 ac 0
vsup_calsw VDDA SUP_calsw dc 0 ac 0
vsup_cmp VDDA SUP_cmp dc 0 ac 0

* the two local loops, closed through 0 V sources that the loop benches drive
vbreak_ota SENSE IIN dc 0 ac 0
vbreak_vds_p XPG XP dc 0 ac 0
vbreak_vds_n XNG XN dc 0 ac 0

* supplies; ramp = 1 brings them up from zero in ramp_time, for start-up
vdda VDDA 0 dc {vdd} ac {vdda_ac} pwl(0 {vdd * (1 - ramp)} {ramp_time} {vdd})
vddd VDDD 0 dc {vddd} pwl(0 {vddd * (1 - ramp)} {ramp_time} {vddd})

* input current from a 1 MOhm, 5 pF source
* The 1 MOhm returns to VREF, the level that the conveyor holds IIN at, filtered so that no ripple rides
* on it, plus a slow copy of the conveyor's own offset, so that no DC flows in it at the operating point.
* A transient from zero starts that copy at zero and leaves only the offset, a few mV.
evref VREF_COPY 0 xdut.VREF 0 1
rvref VREF_COPY VREF_FILTERED 2k
cvref VREF_FILTERED 0 1n
eoffset OFFSET 0 IIN VREF_FILTERED 1
roffset OFFSET OFFSET_SLOW 1meg
coffset OFFSET_SLOW 0 1u
bquiet QUIET 0 v = v(VREF_FILTERED) + v(OFFSET_SLOW)
iin QUIET IIN dc {iin_dc} ac {iin_ac} sin({iin_dc} {iin_amp} 10k)
rin_source IIN QUIET 1meg
cin_source IIN 0 5p

* bias and control currents into the pins
.include references.spice

* load: 10 kOhm to a quiet mid-supply, sensed by a 0 V source
vmid MID 0 {vdd / 2}
vload IOUT LOAD 0
rload LOAD MID 10k
cload LOAD 0 {cload}

* comparator output load
ccmp CMP 0 20f
