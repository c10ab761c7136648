# Compiles and runs the reset test of boola_cal in Icarus; an RTL file may be given in place of rtl/boola_cal.sv

source [file join [file dirname [file normalize [info script]]] icarus.tcl]

set title "boola_cal reset test"
set names {edges_checked unknown_outputs calibration_done range_changes trim_code}
set output [icarus::run $title boola_cal_reset.vvp {tb/boola_cal_reset.sv} figure]
icarus::require $title figure $names $output

foreach name $names {
  puts "$name = $figure($name)"
}

# A test that never saw both searches end, or RANGE follow the request afterwards, did not cover them.
if {$figure(calibration_done) != 1} {
  icarus::fail $title "the low range's search did not end within $figure(edges_checked) clock edges of reset"
}
if {$figure(range_changes) < 2} {
  icarus::fail $title "RANGE changed $figure(range_changes) times after both searches, fewer than twice"
}
