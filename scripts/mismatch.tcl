#!/usr/bin/env tclsh
# Offset of the whole chain over fixed-seed mismatch samples at tt, written up as doc/mismatch.rst

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts figures.tcl]

set config benches/mismatch.toml
set work build/mismatch
set document doc/mismatch.rst

# offsets that codes 0 and 63 cancel, input referred (uA)
set reach_high 16.0
set reach_low -15.5
set sigma_budget 3
set calibrated_limit 1.5

# With --report-only the page is written again from the last run in build/mismatch, which keeps its
# output, exit status and source revision beside it.
set report_only [expr {$argv eq "--report-only"}]
if {!$report_only && [llength $argv] > 0} {
    puts stderr "usage: tclsh scripts/mismatch.tcl ?--report-only?"
    exit 2
}
# samples in parallel, two unless JOBS says otherwise
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]
set command [list signoff sim $config offset cal --corner tt -j $jobs --out $work]

if {$report_only} {
    foreach name {sim.log status revision} {
        if {![file exists $work/$name]} {
            puts stderr "no finished run in $work: $name is missing"
            exit 1
        }
    }
    set handle [open $work/sim.log]
    set output [split [string trimright [read $handle] \n] \n]
    close $handle
    set handle [open $work/status]
    set status [string trim [read $handle]]
    close $handle
    set handle [open $work/revision]
    set revision [string trim [read $handle]]
    close $handle
} else {
    # the sources as they are when the run starts
    set revision [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
        append revision " with uncommitted changes"
    }

    puts "running: $command"
    set pipe [open "|$command 2>@1" r]
    set output {}
    while {[gets $pipe line] >= 0} {
        puts $line
        lappend output $line
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts stderr "signoff sim could not run: $message"
            exit 1
        }
        set status [lindex $code 2]
    }
    foreach {name content} [list sim.log [join $output \n] status $status revision $revision] {
        set handle [open $work/$name w]
        puts $handle $content
        close $handle
    }
}

# figures printed by a deck as "name = number"

# signoff's verdict on each row, with its statistic or worst sample
set statistics {}
set verdicts {}
foreach line $output {
    if {[string match "row *" $line]} {lappend verdicts [string trim $line]}
    # A row without a limit leads with its first sample, so take the greatest of its values.
    if {[regexp {^row ([A-Za-z0-9_]+), [^:]*: ([-+0-9.eE]+) } $line -> row value]} {
        regexp {values from [-+0-9.eE]+ to ([-+0-9.eE]+)} $line -> value
        dict set statistics $row $value
        regexp {^row [A-Za-z0-9_]+, (met|missed)} $line -> judged($row)
    }
}
set problems {}
foreach row {untrimmed_mean untrimmed_sigma calibrated untrimmed_cal} {
    if {![dict exists $statistics $row]} {
        lappend problems "signoff gave no value for row $row"
    }
}

# per-sample figures
set samples {}
foreach folder [glob -nocomplain -directory $work/spec/offset -type d tt_sample_*] {
    lappend samples [string range [file tail $folder] 10 end]
}
set samples [lsort -integer $samples]
if {[llength $samples] < 30} {
    lappend problems "only [llength $samples] samples of the offset bench ran, 30 wanted"
}
set table {}
foreach sample $samples {
    set offset [read_figures $work/spec/offset/tt_sample_$sample/run.log]
    set cal [read_figures $work/spec/cal/tt_sample_$sample/run.log]
    set row [list $sample]
    foreach {figures name} {offset gain offset offset_ua cal untrimmed_ua cal trim_code cal offset_ua cal half_gain_ua} {
        set values [set $figures]
        if {[dict exists $values $name]} {
            lappend row [dict get $values $name]
        } else {
            lappend row ""
            lappend problems "sample $sample: the $figures bench printed no $name"
        }
    }
    lappend table $row
}

proc format_value {value digits} {
    if {$value eq ""} {return "none"}
    return [format %.${digits}f $value]
}

proc statistic {row} {
    global statistics
    if {![dict exists $statistics $row]} {return ""}
    return [dict get $statistics $row]
}

# reach of the trim range in sigma, each way
set mean [statistic untrimmed_mean]
set sigma [statistic untrimmed_sigma]
set worst [statistic calibrated]
if {$mean ne "" && $sigma ne "" && $sigma > 0} {
    set reach_up [expr {($reach_high - $mean) / $sigma}]
    set reach_down [expr {($mean - $reach_low) / $sigma}]
} else {
    set reach_up ""
    set reach_down ""
}

# the document
set simulator [lindex [regexp -inline {ngspice-[0-9A-Za-z.+-]+} [exec ngspice -v]] 0]

set text {}
lappend text {.. Generated by scripts/mismatch.tcl (make mismatch). Do not edit by hand.}
lappend text {}
lappend text {Mismatch}
lappend text {========}
lappend text {}
lappend text {The offset of the whole chain comes from device mismatch, and the 6-bit trim DAC must cancel it at
every power-up. The architecture budgets the untrimmed offset at a sigma of 3 uA or less, input referred
at gain 1, so that the trim range covers at least 5 sigma each way. Code 0 cancels an offset of
+16 uA and code 63 one of -15.5 uA, because the DAC adds (code - 32) x 0.5 uA at IIN. Here the offset is
positive when current flows out of IOUT with no input, and is divided by the gain to refer it to IIN.}
lappend text {}
lappend text [join [list \
    "We run [llength $samples] fixed-seed mismatch samples of the whole chain at the typical corner (3.3 V, 27 C)," \
    "with the schematic netlists of every cell, through two benches. The offset bench takes the" \
    "output at code 32, ICTRL 12.5 uA and zero input from a DC operating point, and the gain from a" \
    "2 uA step about it. The cal bench powers the circuit up with boola_cal in Icarus, lets it trim" \
    "itself, and reads the offset 80 us after reset at gain 1 and then at gain 0.5. It also reads the" \
    "untrimmed offset with the logic held in reset. Sample N has the same seed in both benches, so both" \
    "see the same draw, and the untrimmed offsets that they read agree."] \n]
lappend text {}
lappend text {Results}
lappend text {-------}
lappend text {}
lappend text {.. list-table::}
lappend text {   :header-rows: 1}
lappend text {}
lappend text {   * - Figure}
lappend text {     - Value}
lappend text {     - Bar}
lappend text {     - Result}
proc reach_verdict {value} {
    if {$value eq ""} {return "not measured"}
    return [expr {$value >= 5 ? "met" : "missed"}]
}
proc row_verdict {row} {
    global judged
    if {![info exists judged($row)]} {return "not measured"}
    return $judged($row)
}
set summary [list \
    [list "Untrimmed offset, mean (uA)" [format_value $mean 3] "none" "reported"] \
    [list "Untrimmed offset, sigma (uA)" [format_value $sigma 3] "at most $sigma_budget (the architecture's offset budget)" [row_verdict untrimmed_sigma]] \
    [list "Trim reach toward positive offsets (sigma)" [format_value $reach_up 1] "at least 5" [reach_verdict $reach_up]] \
    [list "Trim reach toward negative offsets (sigma)" [format_value $reach_down 1] "at least 5" [reach_verdict $reach_down]] \
    [list "Calibrated offset at gain 1, worst sample (uA)" [format_value $worst 3] "at most $calibrated_limit (the specification's row)" [row_verdict calibrated]] \
    [list "Untrimmed offset read by the cal bench, worst sample (uA)" [format_value [statistic untrimmed_cal] 3] "none" "reported"]]
foreach item $summary {
    lassign $item label value bar result
    lappend text "   * - $label"
    lappend text "     - $value"
    lappend text "     - $bar"
    lappend text "     - $result"
}
lappend text {}
lappend text {The reach is the distance from the mean to the end of the trim range, in sigma. signoff judged the
rows of the mismatch configuration (benches/mismatch.toml) as follows:}
lappend text {}
foreach verdict $verdicts {lappend text "- $verdict"}
lappend text {}

lappend text {Samples}
lappend text {-------}
lappend text {}
lappend text {The untrimmed offset is signed in the offset bench and a magnitude in the cal bench. The calibrated
offsets are magnitudes, read 80 us after reset.}
lappend text {}
lappend text {.. list-table::}
lappend text {   :header-rows: 1}
lappend text {}
lappend text {   * - Sample}
lappend text {     - Gain (A/A)}
lappend text {     - Untrimmed (uA)}
lappend text {     - Untrimmed, cal bench (uA)}
lappend text {     - Code}
lappend text {     - Calibrated, gain 1 (uA)}
lappend text {     - Calibrated, gain 0.5 (uA)}
foreach row $table {
    lassign $row sample gain offset untrimmed code calibrated half
    lappend text "   * - $sample"
    lappend text "     - [format_value $gain 4]"
    lappend text "     - [format_value $offset 3]"
    lappend text "     - [format_value $untrimmed 3]"
    lappend text "     - [format_value $code 0]"
    lappend text "     - [format_value $calibrated 3]"
    lappend text "     - [format_value $half 3]"
}
lappend text {}

lappend text {Run}
lappend text {---}
lappend text {}
lappend text "This page is written by scripts/mismatch.tcl, which ``make mismatch`` runs. The script calls"
lappend text {}
lappend text "   ``[join $command { }]``"
lappend text {}
lappend text [join [list \
    "The run used commit $revision, $simulator, the kit's mismatch models at tt with seeds 1 to" \
    "[llength $samples] (one per sample), and the schematic netlists of the leaf cells. The core is not" \
    "yet extracted. signoff exited with status $status."] \n]
if {$report_only} {
    lappend text {This page was written again from that run's saved output with}
    lappend text {``tclsh scripts/mismatch.tcl --report-only``.}
}
lappend text {}
if {[llength $problems] > 0} {
    lappend text {These figures are missing from the run:}
    lappend text {}
    foreach problem $problems {lappend text "- $problem"}
    lappend text {}
}

set handle [open $document w]
puts -nonewline $handle [join $text \n]
close $handle
puts "wrote $document"

if {[llength $problems] > 0} {
    puts stderr "[llength $problems] figure(s) missing, listed in $document"
    exit 1
}
exit $status
