# Compiles and runs the self-checking testbench of boola_cal around the model in Icarus; an RTL file may
# be given in place of rtl/boola_cal.sv

source [file join [file dirname [file normalize [info script]]] icarus.tcl]

set title "boola_cal testbench"
set output [icarus::run $title boola_cal_tb.vvp {model/boola.sv tb/boola_cal_tb.sv} figure]
icarus::require $title figure {checked failures} $output

# misses are listed as the testbench prints them
set misses {}
foreach line [split $output \n] {
  if {[string match "miss: *" $line]} {
    lappend misses $line
  }
}
if {[llength $misses] != $figure(failures)} {
  icarus::fail $title "$figure(failures) failures counted but [llength $misses] listed:\n$output"
}

foreach line $misses {
  puts $line
}
puts "checked = $figure(checked)"
puts "failures = $figure(failures)"
