#!/usr/bin/env tclsh
# Block benches at the crossings of the specification's ranges, written up as doc/crossings.rst

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts figures.tcl]

set config benches/blocks/blocks.toml
set work build/crossings
set document doc/crossings.rst
# signoff runs at a time, two unless JOBS says otherwise
set parallel [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

# typical first, as the reference column
set corners {tt ss_cold ff_hot_low ff_cold ss_cold_rc_low ss_hot_rc_low ff_hot_rc_high ff_cold_rc_high}

# The level shifter runs at both ends of the logic supply, so that every corner's analog supply meets
# 1.62 V and 1.98 V; the other benches take the corner's own vddd.
set logic_levels {1.62 1.98}

# block, bench, figures shown with their labels
set blocks {
    {bias bias {
        vref "VREF (V)"
        tig_headroom "TI gate headroom below VDDA (V)"
        vov_tig "TI replica overdrive (V)"
        idd_ua "supply current (uA)"
        startup_us "start-up after the ramp (us)"}}
    {ccii ccii {
        rin_ohm "input resistance at 1 kHz (ohm)"
        i_s_ua "M_S current at zero input (uA)"
        hold_mv "IIN minus VREF (mV)"
        ripple_uapv "front-end ripple at 1 MHz (uA/V)"
        startup_us "start-up with +50 uA in (us)"}}
    {ccii ccii_loop {
        pm_min_deg "OTA loop margin, worst case (deg)"
        unity_zero_mhz "OTA unity gain at zero input (MHz)"}}
    {split split {
        i_p_min_ua "I_P floor over the input and trim range (uA)"
        i_n_min_ua "I_N floor over the input and trim range (uA)"
        transfer "transfer at gain 1 (A/A)"
        bend_ua "largest miss from a straight line (uA)"}}
    {core core {
        gain_12p5 "gain at 12.5 uA (A/A)"
        gain_1 "gain at 1 uA (A/A)"
        linearity_pct "gain against ICTRL, off the line (%)"
        thd_pct "THD at gain 0.5, 100 uA peak (%)"
        bandwidth_mhz "-3 dB bandwidth (MHz)"
        loop_min_1_ua "drain loop device floor at 1 uA (uA)"
        idd_core_ua "core supply current (uA)"}}
    {core core_loop {
        pm_p_deg "drain loop phase margin, side P, worst case (deg)"
        pm_n_deg "drain loop phase margin, side N, worst case (deg)"
        gm_db "drain loop gain margin, both sides, worst crossing (dB)"}}
    {trim trim {
        lsb_ua "step (uA)"
        i_code32_ua "zero, code 32 (uA)"
        i_code0_ua "code 0 (uA)"
        i_code63_ua "code 63 (uA)"
        dnl_msb "DNL at the MSB step (LSB)"
        ripple_max_ua_per_v "ripple into IIN at 1 MHz, worst code (uA/V)"}}
    {cmp cmp {
        decisions_ok "all seven decisions right (1 = yes)"
        delay_fall_ns "delay, falling decision (ns)"
        delay_rise_ns "delay, rising decision (ns)"
        late_cycles "decisions a cycle late"
        kick_inp_mv "kickback on the RCAL node (mV)"
        idle_na "idle current (nA)"}}
    {lsup lsup {
        delay_max_ns "delay, worst edge (ns)"
        high_loss "high level below VDDA (V)"
        low_level "low level (V)"
        idle_na "idle current (nA)"}}
    {calsw calsw {
        drop_max_mv "pin switch drop at 115 uA (mV)"
        ron_max_ohm "pin switch resistance, worst (ohm)"
        rcal_kohm "calibration resistor (kOhm)"
        pin_leak_na "pin leakage in calibration (nA)"}}
}

# the sources as they are when the run starts
set revision [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append revision " with uncommitted changes"
}

# run list, longest benches first so that the lanes finish together
set order {trim core cmp split core_loop bias ccii ccii_loop calsw lsup}
set jobs {}
foreach bench $order {
    foreach corner $corners {
        if {$bench eq "lsup"} {
            foreach level $logic_levels {
                lappend jobs [list $bench $corner "vddd=$level" "$bench/${corner}_vddd_$level"]
            }
        } else {
            lappend jobs [list $bench $corner "" "$bench/$corner"]
        }
    }
}

# one signoff run a lane, each with its own folder
proc start_next {} {
    global jobs running work config
    if {[llength $jobs] == 0} return
    set jobs [lassign $jobs job]
    lassign $job bench corner at key
    set out $work/$key
    file mkdir [file dirname $out]
    # the mismatch rows belong to the typical corner, so each crossing runs the nominal circuit once
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out]
    if {$at ne ""} {lappend command --at $at}
    puts "started: $command"
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    dict set running $pipe [list $key ""]
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running results
    lassign [dict get $running $pipe] key text
    append text [read $pipe]
    if {![eof $pipe]} {
        dict set running $pipe [list $key $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    dict unset running $pipe
    dict set results $key [list $status $text]
    puts "finished: $key (exit $status)"
    start_next
}

set running {}
set results {}
set total [llength $jobs]
file delete -force $work
file mkdir $work
for {set lane 0} {$lane < $parallel} {incr lane} {
    start_next
}
while {[dict size $results] < $total} {
    vwait results
}

# figures printed by the deck as "name = number"

proc format_value {value} {
    if {$value == 0} {return 0}
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1000 || $magnitude < 0.001} {return [format %.3g $value]}
    if {$magnitude >= 100} {return [format %.1f $value]}
    if {$magnitude >= 10} {return [format %.2f $value]}
    return [format %.3f $value]
}

# figures of each run; a run that signoff did not pass shows as failed
set failures {}
set figures {}
dict for {key result} $results {
    lassign $result status text
    set logs [glob -nocomplain $work/$key/spec/*/*/run.log]
    if {$status != 0 || [llength $logs] != 1} {
        # keep signoff's verdicts and messages, not its list of printed figures
        set reason {}
        foreach line [split [string trim $text] \n] {
            if {[string match "Not a sign-off*" $line] || [regexp {^\S+ [^:]*: [A-Za-z_][A-Za-z0-9_]*=} $line]} {
                continue
            }
            lappend reason [string trim $line]
        }
        if {[llength $logs] != 1} {lappend reason "no single run log in $work/$key"}
        lappend failures [list $key $status $reason]
        dict set figures $key {}
        continue
    }
    # the deck's own figures, then those of its post-processing script
    set log [lindex $logs 0]
    dict set figures $key [dict merge [read_figures $log] [read_figures [file join [file dirname $log] post.log]]]
}

proc cell {key name} {
    global figures failures
    foreach failure $failures {
        if {[lindex $failure 0] eq $key} {return "failed"}
    }
    if {![dict exists $figures $key]} {
        lappend failures [list $key 0 [list "not run"]]
        return "not run"
    }
    set values [dict get $figures $key]
    if {![dict exists $values $name]} {
        lappend failures [list $key 0 [list "figure $name was not printed"]]
        return "missing"
    }
    return [format_value [dict get $values $name]]
}

# corner table from the configuration
set corner_rows {}
set handle [open $config]
set current {}
foreach line [split [read $handle] \n] {
    if {[string match {\[\[corner\]\]*} $line]} {
        if {[dict size $current]} {lappend corner_rows $current}
        set current {res "" vddd ""}
        continue
    }
    if {[string match {\[*} $line]} {
        if {[dict size $current]} {lappend corner_rows $current}
        set current {}
        continue
    }
    if {[dict size $current] == 0} continue
    if {[regexp {^(name|process|vdd|temp|res)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
        dict set current $key $value
    } elseif {[regexp {vddd\s*=\s*([0-9.]+)} $line -> value]} {
        dict set current vddd $value
    }
}
close $handle

# the document
set text {}
lappend text {.. Generated by scripts/crossings.tcl (make crossings). Do not edit by hand.}
lappend text {}
lappend text {Crossings}
lappend text {=========}
lappend text {}
lappend text [join {
    "Each block's own testbench runs once at the crossings of the specification's ranges, with the"
    "schematic netlists of the leaf cells (xschem, junction areas on every device), through the block"
    "configuration benches/blocks/blocks.toml. The typical corner is shown first for reference. We use"
    "these runs to find a block that stops working, or misses a row of the specification, at a"
    "combination of process, supply, temperature and passives that the four sign-off corners do not"
    "reach."} \n]
lappend text {}
lappend text "This page is written by scripts/crossings.tcl, which ``make crossings`` runs, and every figure in"
lappend text "it comes from that run, made on commit $revision. The script runs each bench at each corner as"
lappend text {``signoff sim benches/blocks/blocks.toml BENCH --corner CORNER --samples 0 --out build/crossings/BENCH/CORNER``,}
lappend text "$parallel at a time, and the level shifter adds ``--at vddd=1.62`` or ``--at vddd=1.98``."
lappend text {}
lappend text {Corners}
lappend text {-------}
lappend text {}
lappend text {.. list-table::}
lappend text {   :header-rows: 1}
lappend text {}
lappend text {   * - Corner}
lappend text {     - Process}
lappend text {     - VDDA (V)}
lappend text {     - VDDD (V)}
lappend text {     - Temperature (C)}
lappend text {     - Passives}
foreach corner $corners {
    set row {}
    foreach candidate $corner_rows {
        if {[dict get $candidate name] eq $corner} {set row $candidate}
    }
    if {$row eq ""} {error "corner $corner is not in $config"}
    set passives [expr {[dict get $row res] eq "" ? "typical" : [dict get $row res]}]
    lappend text "   * - $corner"
    lappend text "     - [dict get $row process]"
    lappend text "     - [dict get $row vdd]"
    lappend text "     - [dict get $row vddd]"
    lappend text "     - [dict get $row temp]"
    lappend text "     - $passives"
}
lappend text {}
lappend text [join {
    "The level shifter runs at every corner with the logic supply at both 1.62 V and 1.98 V, so that each"
    "analog supply meets both ends of the logic range. Its figures are given for each."} \n]
lappend text {}
lappend text {Results}
lappend text {-------}
lappend text {}
lappend text {.. list-table::}
lappend text {   :header-rows: 1}
lappend text {}
lappend text {   * - Block}
lappend text {     - Bench}
lappend text {     - Figure}
foreach corner $corners {lappend text "     - $corner"}

foreach block $blocks {
    lassign $block name bench shown
    set variants [expr {$bench eq "lsup" ? $logic_levels : {""}}]
    foreach level $variants {
        foreach {figure label} $shown {
            set bench_label $bench
            if {$level ne ""} {set bench_label "$bench, VDDD $level V"}
            lappend text "   * - $name"
            lappend text "     - $bench_label"
            lappend text "     - $label"
            foreach corner $corners {
                set key [expr {$level eq "" ? "$bench/$corner" : "$bench/${corner}_vddd_$level"}]
                lappend text "     - [cell $key $figure]"
            }
        }
    }
}
lappend text {}

lappend text {Figures}
lappend text {-------}
lappend text {}
foreach paragraph {
    {The bias (bias bench) gives VREF, the ground-referenced input level, and the TI gate replica. The
headroom is VDDA less the TI gate voltage, and must stay at least 0.35 V. Start-up is the time after the
end of a 10 us supply ramp until VBN and VREF stay within 1 % of their final values, zero when they settle
during the ramp.}
    {The conveyor (ccii bench) runs with the bias and splitter and two 5 kOhm loads in place of the TI pair.
It gives the input resistance at 1 kHz, the current in M_S at zero input, how closely IIN is held at
VREF, the front end's share of the supply ripple at the output at gain 1, and the start-up time with
+50 uA in. The ccii_loop bench opens the OTA loop between IIN and SENSE and gives the worst phase margin
of the three cases (-100 uA, code 0), (0, code 32) and (+100 uA, code 63).}
    {The splitter (split bench) is swept from -116 uA to +115.5 uA, the input plus the trim range. It gives
the least current in each branch, the gain-1 transfer of the branch difference and its largest miss from
a straight line through the ends.}
    {The core (core bench) runs the whole signal chain into 10 kOhm and 2 pF. It gives the gain at 12.5 and
1 uA of control, the largest deviation of the six control points from their least-squares line, the THD at
gain 0.5 and 100 uA peak, the -3 dB bandwidth at gain 1, the least current in the drain loop device at
1 uA over the input range, and the core's supply current. The core_loop bench opens each side's drain loop
in turn at (ICTRL, input) = (1 and 12.5 uA, -100 and +100 uA) and gives each side's worst phase margin
and the worst gain margin at any crossing of -180 degrees.}
    {The trim DAC (trim bench) steps all 64 codes through real level shifters. It gives the mean step, the
current at codes 32, 0 and 63 (positive into IIN), the MSB step's error, and the worst 1 MHz supply ripple
that reaches IIN.}
    {The comparator (cmp bench) is strobed at 1 MHz with its input stepped by +-20 and +-100 mV through
200 kOhm and 1 pF. It gives whether all seven decisions came out right, the delay from the clock edge
to a flip of CMP, decisions that came a cycle late, the kickback on the RCAL node and the idle current.}
    {The level shifter (lsup bench) drives the calibration switch gates. It gives the worst delay over a
2 ns and a 5 ns input edge, how far its high level falls below VDDA, its low level and its idle current.}
    {The pin switch (calsw bench) carries 115 uA each way with IOUT at mid-supply +-1.15 V. It gives the
largest drop across the switch, its worst on-resistance, the 200 kOhm calibration resistor as measured,
and the pin leakage while CAL is high.}
} {
    lappend text $paragraph
    lappend text {}
}

lappend text {Rows}
lappend text {----}
lappend text {}
set verdicts {}
dict for {key result} $results {
    foreach line [split [lindex $result 1] \n] {
        if {[string match "row *" $line]} {lappend verdicts "- [string trim $line]"}
    }
}
if {[llength $verdicts] == 0} {
    lappend text {No row of the block configuration applies to these runs.}
} else {
    lappend text {The block configuration holds these figures to rows of their own, and signoff judged them:}
    lappend text {}
    lappend text {*}[lsort $verdicts]
}
lappend text {}

lappend text {Failed runs}
lappend text {-----------}
lappend text {}
if {[llength $failures] == 0} {
    lappend text {Every run completed and printed every figure shown above.}
} else {
    lappend text {These runs did not complete, missed a row, or left out a figure shown above:}
    lappend text {}
    foreach failure [lsort -unique $failures] {
        lassign $failure key status reason
        set reason [join $reason { }]
        if {$status != 0} {set reason "signoff exit $status. $reason"}
        lappend text "- $key: $reason"
    }
}
lappend text {}

set handle [open $document w]
puts -nonewline $handle [join $text \n]
close $handle
puts "wrote $document"

if {[llength $failures] > 0} {
    puts stderr "[llength [lsort -unique $failures]] run(s) failed, listed in $document"
    exit 1
}
