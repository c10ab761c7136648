#!/usr/bin/env tclsh
# Records on the model, written up as doc/records.rst: the control law in fine steps, THD against input
# amplitude, many calibrations and the amplitude loop's settling, at each corner with the parameters that
# the model bench gives there

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/waveform.tcl
source scripts/linearity.tcl
source scripts/thd.tcl
source scripts/figures.tcl
source scripts/settling.tcl

set corners {tt ss_cold ss_hot ff_hot}
set work build/records
set document doc/records.rst
set calibrations 1000
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc read_rows {path columns} {
    set rows {}
    set handle [open $path]
    foreach line [split [string trim [read $handle]] \n] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            close $handle
            fail "$path: expected $columns columns, got '$line'"
        }
        lappend rows $row
    }
    close $handle
    return $rows
}

set revision [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append revision " with uncommitted changes"
}
file delete -force $work
file mkdir $work

# model bench at each corner, JOBS at a time
for {set first 0} {$first < [llength $corners]} {incr first $jobs} {
    set batch {}
    foreach corner [lrange $corners $first [expr {$first + $jobs - 1}]] {
        lappend batch "signoff sim signoff/boola.toml model --corner $corner --samples 0 --out $work/$corner > $work/$corner.log 2>&1 &"
    }
    puts "model bench at [lrange $corners $first [expr {$first + $jobs - 1}]]"
    exec sh -c "[join $batch { }] wait"
}

set summary {}
foreach corner $corners {
    set run $work/$corner/spec/model/$corner
    set bench [read_figures $run/command.log]
    foreach name {gain_error_pct chain_gain_7p5 model_gain_7p5 gain_low_error_pct chain_gain_low_7p5
            model_gain_low_7p5 loop_settle_periods loop_amplitude_error_pct loop_range_changes} {
        if {![dict exists $bench $name]} {
            fail "the model bench at $corner printed no $name (see $work/$corner.log)"
        }
    }

    # the three records in Icarus
    set image $work/$corner/records.vvp
    if {[catch {exec iverilog -g2012 -I $run -o $image rtl/boola_cal.sv model/boola.sv model/boola_records_tb.sv 2>@1} message]} {
        fail "iverilog at $corner: $message"
    }
    set records {law law_low thd cal}
    if {$corner eq "tt"} {lappend records sequence}
    foreach record $records {
        puts "$record at $corner"
        if {[catch {exec vvp -n $image +record=$record +out=$work/$corner/$record.txt +count=$calibrations 2>@1} output]} {
            fail "the $record record at $corner failed: $output"
        }
    }

    # control law
    set law [read_rows $work/$corner/law.txt 2]
    set linearity [linearity::percent $law]
    set gains [dict create]
    foreach row $law {
        dict set gains [format %.2f [expr {[lindex $row 0] * 1e6}]] [lindex $row 1]
    }
    set law_low [read_rows $work/$corner/law_low.txt 2]
    set linearity_low [linearity::percent $law_low]
    set gains_low [dict create]
    foreach row $law_low {
        dict set gains_low [format %.2f [expr {[lindex $row 0] * 1e6}]] [lindex $row 1]
    }

    # THD of the last period at each amplitude
    set periods [dict create]
    foreach row [read_rows $work/$corner/thd.txt 3] {
        lassign $row amplitude time current
        dict lappend periods [format %.0f [expr {$amplitude * 1e6}]] [list $time $current]
    }
    set distortion {}
    dict for {amplitude pairs} $periods {
        lappend distortion $amplitude [lindex [thd::percent $pairs 1e4] 0]
    }

    # calibrations
    set wrong {}
    set worst 0.0
    set low_end 0
    set high_end 0
    set rows [read_rows $work/$corner/cal.txt 4]
    foreach row $rows {
        lassign $row offset code residual right
        if {!$right} {lappend wrong $row}
        if {$code == 0} {incr low_end}
        if {$code == 63} {incr high_end}
        if {$code > 0 && $code < 63} {set worst [expr {max($worst, abs($residual))}]}
    }
    if {[llength $rows] < $calibrations} {
        fail "only [llength $rows] calibrations at $corner"
    }

    # the amplitude loop, from the model bench's listings
    set loop [settling::summary $run/loop.txt 1e4 0.5 0.01]
    set boundary [settling::summary $run/loop_boundary.txt 1e4 0.5 0.01]

    dict set summary $corner [dict create bench $bench linearity $linearity gains $gains \
        linearity_low $linearity_low gains_low $gains_low \
        distortion $distortion count [llength $rows] wrong $wrong worst $worst \
        low_end $low_end high_end $high_end loop $loop boundary $boundary]
}

# the page
proc cell {value {format %.3f}} {
    return [format $format $value]
}

set page {}
lappend page ".. Generated by model/records.tcl (make records). Do not edit by hand." ""
lappend page "Records on the model" "====================" ""
lappend page {The records below are too long for CI, so they run on the real-number model of the analog top
(model/boola.sv) in Icarus. At each corner the model bench simulates the blocks on transistors, with the
core extracted, and writes the model's parameters. The same bench compares the model's gain at
ICTRL = 7.5 uA in each range with the whole chain's (rows model_gain, the specification's, and
model_gain_low_range, the project's, at most 3 % each). The figures here come from the
model unless a column says otherwise.}
lappend page ""
lappend page "They were made by ``make records`` (model/records.tcl) on revision $revision, with\n$calibrations calibrations a corner." ""

lappend page "Model against transistors" "-------------------------" ""
lappend page ".. list-table::" "   :header-rows: 1" ""
lappend page "   * - Corner" "     - Range" "     - Chain gain at 7.5 uA (transistors)" "     - Model gain at 7.5 uA" \
    "     - Error (%)"
foreach corner $corners {
    set bench [dict get $summary $corner bench]
    foreach {range suffix} {0 "" 1 _low} {
        lappend page "   * - $corner" "     - $range" "     - [cell [dict get $bench chain_gain${suffix}_7p5] %.4f]" \
            "     - [cell [dict get $bench model_gain${suffix}_7p5] %.4f]" \
            "     - [cell [dict get $bench gain${suffix}_error_pct] %.2f]"
    }
}
lappend page ""

lappend page "Control law" "-----------" ""
lappend page {Gain against ICTRL from 1 to 12.5 uA in 0.25 uA steps, in range 0 and in the low range. Linearity
is the largest deviation from the least-squares straight line through all 47 points, in percent of the
line's value; the specification's row holds the transistors to 12 % over six points in range 0.}
lappend page ""
lappend page ".. list-table::" "   :header-rows: 1" ""
lappend page "   * - Corner" "     - Range" "     - Gain at 1 uA" "     - Gain at 7.5 uA" "     - Gain at 12.5 uA" \
    "     - Linearity (%)"
foreach corner $corners {
    foreach {range suffix} {0 "" 1 _low} {
        set gains [dict get $summary $corner gains$suffix]
        lappend page "   * - $corner" "     - $range" "     - [cell [dict get $gains 1.00] %.4f]" \
            "     - [cell [dict get $gains 7.50] %.4f]" "     - [cell [dict get $gains 12.50] %.4f]" \
            "     - [cell [dict get $summary $corner linearity$suffix] %.2f]"
    }
}
lappend page ""

lappend page "Distortion against amplitude" "----------------------------" ""
lappend page {THD of a 10 kHz sine at gain 0.5 (the model's ICTRL for a gain of 0.5, found by bisection), harmonics
2 to 9 of the last period. The model's distortion is its two cubic transfers, fitted to the front end's
and the core's DC sweeps, so it leaves out the transistors' dynamic distortion. The thd bench reads the
transistors at 100 uA.}
lappend page ""
lappend page ".. list-table::" "   :header-rows: 1" ""
set header "   * - Amplitude (uA)"
lappend page $header
foreach corner $corners {lappend page "     - $corner (%)"}
foreach {amplitude value} [dict get $summary tt distortion] {
    lappend page "   * - $amplitude"
    foreach corner $corners {
        lappend page "     - [cell [dict get [dict get $summary $corner distortion] $amplitude] %.3f]"
    }
}
lappend page ""

lappend page "Calibration" "-----------" ""
lappend page {Each calibration starts from a reset with a seeded offset current on IIN, uniform over -24 to +24 uA,
so about a third of the cases lie beyond the trim range. boola_cal runs on the model, with the model's
trim DAC weights and offsets from the corner. A code is counted right when the output current is
negative at it and not negative one code up (code 0 or 63 at the ends). The residual is the output
current after calibration divided by the gain, for codes inside the range.}
lappend page ""
lappend page ".. list-table::" "   :header-rows: 1" ""
lappend page "   * - Corner" "     - Calibrations" "     - Wrong codes" "     - Worst residual (uA)" "     - At code 0" "     - At code 63"
foreach corner $corners {
    set entry [dict get $summary $corner]
    lappend page "   * - $corner" "     - [dict get $entry count]" "     - [llength [dict get $entry wrong]]" \
        "     - [cell [expr {[dict get $entry worst] * 1e6}]]" "     - [dict get $entry low_end]" "     - [dict get $entry high_end]"
}
lappend page ""
set misses {}
foreach corner $corners {
    foreach row [dict get $summary $corner wrong] {
        lassign $row offset code residual
        lappend misses "- $corner: offset [format %.3f [expr {$offset * 1e6}]] uA, code $code, residual [format %.3f [expr {$residual * 1e6}]] uA"
    }
}
if {[llength $misses] > 0} {
    lappend page "Wrong codes:" "" {*}$misses ""
} else {
    lappend page "No calibration ended at a wrong code." ""
}

lappend page "Amplitude loop" "--------------" ""
lappend page {The model bench also runs the model in the amplitude loop of the sensor ASIC
(model/boola_loop_tb.sv), with boola_cal doing both calibrations. A 10 kHz sine of 100 uA peak drives
IIN, and IOUT drives a sensor capacitance C_S whose node is held at mid-supply by a servo with a 50 Hz
corner. Once a period, a controller reads the node's peak detector and sets ICTRL and the range for
0.5 V peak. It changes to the low range when the gain falls below 0.09 and back when it rises above
0.11. Each case starts from reset at ICTRL = 1 uA in range 0, so the first change into the low range
runs its calibration. C_S then steps by 20 %, inward at the ends of the sweep and up and then down
between them.}
lappend page ""
lappend page {The periods to settle are counted from reset or from the step to the first period after which
the sensor's amplitude (the fundamental of each period) stays within 1 % of 0.5 V. The error is the
worst of the phase's last ten periods, and ICTRL and the range are read at its end. The project's row
loop_settle_periods allows at most 50 periods.}
lappend page ""
lappend page ".. list-table::" "   :header-rows: 1" ""
lappend page "   * - Corner" "     - C_S (pF)" "     - From" "     - Periods to settle" "     - ICTRL (uA)" "     - Range" \
    "     - Error (%)"
set starts {0 reset 1 "step up" -1 "step down"}
foreach corner $corners {
    foreach phase [dict get $summary $corner loop] {
        lappend page "   * - $corner" "     - [cell [expr {[dict get $phase capacitance] * 1e12}] %.0f]" \
            "     - [dict get $starts [dict get $phase kind]]" "     - [dict get $phase periods]" \
            "     - [cell [expr {[dict get $phase ictrl] * 1e6}] %.3f]" "     - [dict get $phase range]" \
            "     - [cell [dict get $phase error_pct] %.3f]"
    }
}
lappend page ""
lappend page {Two more cases place C_S where the settled gain lies on a switching point, found from the model's
gain there, and reach it by a 20 % step from the range that the loop would leave. The case at the upper
point enters the low range once on its way there, so it may change range twice in all. The project's
row loop_range_changes allows at most two changes.}
lappend page ""
lappend page ".. list-table::" "   :header-rows: 1" ""
lappend page "   * - Corner" "     - Switching point" "     - C_S (pF)" "     - Periods to settle" "     - ICTRL (uA)" \
    "     - Range" "     - Range changes"
foreach corner $corners {
    set boundary [dict get $summary $corner boundary]
    set changes [settling::case_changes $boundary]
    foreach phase $boundary {
        if {[dict get $phase kind] == 0} continue
        lappend page "   * - $corner" "     - [expr {[dict get $phase kind] < 0 ? {gain 0.09} : {gain 0.11}}]" \
            "     - [cell [expr {[dict get $phase capacitance] * 1e12}] %.1f]" "     - [dict get $phase periods]" \
            "     - [cell [expr {[dict get $phase ictrl] * 1e6}] %.3f]" "     - [dict get $phase range]" \
            "     - [dict get $changes [dict get $phase case]]"
    }
}
lappend page ""

set handle [open $document w]
puts $handle [join $page \n]
close $handle
puts "wrote $document"
