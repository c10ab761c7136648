#!/usr/bin/env tclsh
# The datasheet's plots, doc/plot_*.png, drawn by gnuplot from transistor benches (benches/plots/plots.toml),
# the records on the model (make records) and the mismatch record (doc/mismatch.rst)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/waveform.tcl

set corners {tt ss_cold ss_hot ff_hot}
set work build/plots
set records build/records
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

foreach tool {gnuplot signoff} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
foreach corner $corners {
    foreach name {law.txt law_low.txt thd.txt} {
        if {![file exists $records/$corner/$name]} {
            fail "$records/$corner/$name is missing: run make records first"
        }
    }
}
if {![file exists $records/tt/sequence.txt]} {
    fail "$records/tt/sequence.txt is missing: run make records first"
}

# Transistor benches, JOBS at a time. With --replot the runs already in build/plots are kept and only
# the missing ones are made.
set replot [expr {$argv eq "--replot"}]
if {!$replot && [llength $argv] > 0} {
    fail "usage: tclsh scripts/plots.tcl ?--replot?"
}
if {!$replot} {
    file delete -force $work
}
file mkdir $work
set runs {}
foreach corner $corners {
    lappend runs [list ctrl $corner] [list supply $corner] [list compliance $corner]
}
lappend runs {response tt}
if {$replot} {
    set missing {}
    foreach run $runs {
        lassign $run bench corner
        if {![file isdirectory $work/${bench}_$corner/spec/$bench/$corner]} {lappend missing $run}
    }
    set runs $missing
}
for {set first 0} {$first < [llength $runs]} {incr first $jobs} {
    set batch {}
    foreach run [lrange $runs $first [expr {$first + $jobs - 1}]] {
        lassign $run bench corner
        lappend batch "signoff sim benches/plots/plots.toml $bench --corner $corner --samples 0 --out $work/${bench}_$corner > $work/${bench}_$corner.log 2>&1 &"
    }
    puts "running [lrange $runs $first [expr {$first + $jobs - 1}]]"
    exec sh -c "[join $batch { }] wait"
}

proc bench_file {bench corner name} {
    set path $::work/${bench}_$corner/spec/$bench/$corner/$name
    if {![file exists $path]} {
        fail "the $bench bench at $corner wrote no $name (see $::work/${bench}_$corner.log)"
    }
    return $path
}

# THD of each amplitude's last period, from the model's record
source scripts/thd.tcl
foreach corner $corners {
    set periods [dict create]
    set handle [open $records/$corner/thd.txt]
    foreach line [split [string trim [read $handle]] \n] {
        lassign $line amplitude time current
        dict lappend periods $amplitude [list $time $current]
    }
    close $handle
    set handle [open $work/thd_$corner.txt w]
    dict for {amplitude pairs} $periods {
        puts $handle "[expr {$amplitude * 1e6}] [lindex [thd::percent $pairs 1e4] 0]"
    }
    close $handle
}

# Output compliance: the pin voltages over which the output stays within 1 % of full scale (1 uA) of
# its value at mid-supply, sourcing and sinking 100 uA.
set vdd {tt 3.3 ss_cold 3.0 ss_hot 3.0 ff_hot 3.6}
set handle [open $work/compliance.txt w]
foreach corner $corners {
    set middle [expr {[dict get $vdd $corner] / 2.0}]
    set range {}
    foreach side {source sink} {
        set pairs [waveform::signal [bench_file compliance $corner compliance_$side.txt]]
        set reference [waveform::at $pairs $middle]
        set low $middle
        set high $middle
        foreach pair $pairs {
            lassign $pair pin current
            if {abs($current - $reference) > 1e-6} continue
            if {$pin < $low} {set low $pin}
            if {$pin > $high} {set high $pin}
        }
        # the range must be unbroken about mid-supply
        foreach pair $pairs {
            lassign $pair pin current
            if {abs($current - $reference) > 1e-6 && $pin > $low && $pin < $high} {
                fail "$corner, $side: the output leaves 1 uA of its mid-supply value inside its range at $pin V"
            }
        }
        lappend range [format %.2f [expr {$low - $middle}]] [format %.2f [expr {$high - $middle}]]

        # edges: moving out from mid-supply, the last point before the output resistance falls under 100 kOhm
        set edges {}
        foreach direction {-1 1} {
            set ordered [lsort -real -index 0 [expr {$direction > 0 ? "-increasing" : "-decreasing"}] $pairs]
            set edge $middle
            set previous {}
            foreach pair $ordered {
                if {($direction > 0 && [lindex $pair 0] < $middle) || ($direction < 0 && [lindex $pair 0] > $middle)} continue
                if {$previous ne {}} {
                    set slope [expr {abs(([lindex $pair 1] - [lindex $previous 1]) / ([lindex $pair 0] - [lindex $previous 0]))}]
                    if {$slope > 10e-6} break
                }
                set edge [lindex $pair 0]
                set previous $pair
            }
            lappend edges [format %.2f [expr {$edge - $middle}]]
        }
        dict set edge_of $corner $side $edges
    }
    puts $handle "$corner $range [dict get $edge_of $corner source] [dict get $edge_of $corner sink]"
    puts "compliance at $corner (V from mid-supply, sourcing low high, sinking low high): within 1 uA $range, edges [dict get $edge_of $corner source] [dict get $edge_of $corner sink]"
}
close $handle

# untrimmed offsets of the mismatch record's samples
set handle [open doc/mismatch.rst]
set lines [split [read $handle] \n]
close $handle
set start [lsearch -exact $lines "Samples"]
if {$start < 0} {
    fail "doc/mismatch.rst has no Samples section"
}
set offsets {}
set values {}
foreach line [lrange $lines $start end] {
    if {[regexp {^   \* - (\d+)$} $line]} {
        set values {}
    } elseif {[regexp {^     - (\S+)$} $line -> value]} {
        lappend values $value
        if {[llength $values] == 2} {lappend offsets $value}
    }
}
if {[llength $offsets] < 30} {
    fail "doc/mismatch.rst lists [llength $offsets] untrimmed offsets, 30 wanted"
}
set handle [open $work/offsets.txt w]
puts $handle [join $offsets \n]
close $handle

# gnuplot
set style {set terminal pngcairo noenhanced size 640,400 font "DejaVu Sans,9"
set grid
set key top left}
set colours {tt "#1f77b4" ss_cold "#2ca02c" ss_hot "#d62728" ff_hot "#9467bd"}

proc plot {name text} {
    set script $::work/$name.gp
    set handle [open $script w]
    puts $handle "$::style\nset output 'doc/$name.png'\n$text"
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot on $name: $message"
    }
    puts "wrote doc/$name.png"
}

set lines {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    lappend lines "'$records/$corner/law.txt' using (\$1*1e6):2 with lines lc rgb '$colour' title '$corner, model'"
    lappend lines "'[bench_file ctrl $corner ctrl_gain.txt]' using (\$1*1e6):2 with points pt 7 lc rgb '$colour' title '$corner, transistors'"
    lappend lines "'$records/$corner/law_low.txt' using (\$1*1e6):2 with lines dt 2 lc rgb '$colour' notitle"
    lappend lines "'[bench_file ctrl $corner ctrl_gain_low.txt]' using (\$1*1e6):2 with points pt 6 lc rgb '$colour' notitle"
}
plot plot_gain "set title 'Gain against ICTRL, range 0 (solid) and the low range (dashed)'
set xlabel 'ICTRL (uA)'
set ylabel 'Gain (A/A)'
set logscale xy
set xrange \[0.9:14\]
set yrange \[0.007:1.5\]
set key bottom right
plot [join $lines {, }]"

set lines {}
foreach corner $corners {
    lappend lines "'$work/thd_$corner.txt' using 1:2 with linespoints pt 7 lc rgb '[dict get $colours $corner]' title '$corner'"
}
plot plot_thd "set title 'THD against input amplitude, gain 0.5, 10 kHz (model)'
set xlabel 'Input amplitude (uA peak)'
set ylabel 'THD (%)'
plot [join $lines {, }]"

set lines {}
foreach {name value label} {low 1 0.08 half 6.25 0.5 full 12.5 1} {
    lappend lines "'[bench_file response tt response_$name.txt]' using 1:(20*log10(\$2)) with lines title 'ICTRL $value uA, gain $label'"
}
plot plot_response "set title 'Frequency response into 10 kOhm and 2 pF, tt (transistors, drawn blocks extracted)'
set logscale x
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set key bottom left
plot [join $lines {, }]"

set lines {}
foreach corner $corners {
    lappend lines "'[bench_file supply $corner supply.txt]' using 1:2 with lines lc rgb '[dict get $colours $corner]' title '$corner'"
}
plot plot_supply "set title 'Output current per volt of VDDA ripple, gain 1 (transistors, drawn blocks extracted)'
set logscale xy
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'Ripple (uA/V)'
plot [join $lines {, }]"

plot plot_calibration "set title 'Calibration from reset, offset +3.3 uA on IIN, tt (model and boola_cal)'
set xlabel 'Time after RST_N rises (us)'
set ylabel 'TRIM code'
set y2label 'Core current (uA)'
set y2tics
set ytics nomirror
set key top right
plot '$records/tt/sequence.txt' using 1:2 with steps lw 2 title 'TRIM', \
     '' using 1:(\$3*63) with steps title 'CAL (x 63)', \
     '' using 1:(\$5*1e6) axes x1y2 with lines title 'core current'"

set lines {}
foreach corner $corners {
    foreach side {source sink} {
        lappend lines "'[bench_file compliance $corner compliance_$side.txt]' using 1:(\$2*1e6) with lines lc rgb '[dict get $colours $corner]' title '$corner, $side'"
    }
}
plot plot_compliance "set title 'Output current against the IOUT pin voltage, gain 1, +-100 uA in (transistors)'
set xlabel 'IOUT pin voltage (V)'
set ylabel 'Output current (uA)'
set xrange \[0:3.6\]
set yrange \[-140:140\]
set key center left
plot [join $lines {, }]"

plot plot_offset "set title 'Untrimmed input offset, 30 mismatch samples at tt'
set xlabel 'Offset (uA)'
set xrange \[-8:8\]
set ylabel 'Samples'
set style fill solid 0.5
set boxwidth 0.9
set key off
width = 1.0
bin(x) = width * floor(x / width) + width / 2
plot '$work/offsets.txt' using (bin(\$1)):(1.0) smooth frequency with boxes"
