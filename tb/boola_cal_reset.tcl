# Compiles and runs the reset test of boola_cal in Icarus; an RTL file may be given in place of rtl/boola_cal.sv

source [file join [file dirname [file normalize [info script]]] icarus.tcl]

set title "boola_cal reset test"
set names {edges_checked unknown_outputs calibration_done trim_code}
set output [icarus::run $title boola_cal_reset.vvp {tb/boola_cal_reset.sv} figure]
icarus::require $title figure $names $output

foreach name $names {
  puts "$name = $figure($name)"
}

# A test that never saw the calibration end did not cover it.
if {$figure(calibration_done) != 1} {
  icarus::fail $title "BUSY did not fall within $figure(edges_checked) clock edges of reset"
}
