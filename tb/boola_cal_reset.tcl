# Compiles and runs the reset test of boola_cal in Icarus; an RTL file may be given in place of rtl/boola_cal.sv

set tb [file dirname [file normalize [info script]]]
set root [file dirname $tb]

proc fail {message} {
  puts stderr "boola_cal reset test: $message"
  exit 1
}

set rtl [file join $root rtl boola_cal.sv]
if {$argc > 0} {
  set rtl [file normalize [lindex $argv 0]]
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set out $::env(SIGNOFF_DIR)
} else {
  set out [file join $root build reset]
}
file mkdir $out
set image [file join $out boola_cal_reset.vvp]
file delete -force $image

foreach tool {iverilog vvp} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on the PATH"
  }
}

if {[catch {exec iverilog -g2012 -o $image $rtl [file join $tb boola_cal_reset.sv] 2>@1} message]} {
  fail "compile failed:\n$message"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
  fail "simulation failed:\n$output"
}

set names {edges_checked unknown_outputs calibration_done trim_code}
foreach line [split $output \n] {
  if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
    if {[info exists figure($name)]} {
      fail "$name printed twice:\n$output"
    }
    set figure($name) $value
  }
}
foreach name $names {
  if {![info exists figure($name)]} {
    fail "no figure $name in the simulation's output:\n$output"
  }
}

foreach name $names {
  puts "$name = $figure($name)"
}

# A test that never saw the calibration end did not cover it.
if {$figure(calibration_done) != 1} {
  fail "BUSY did not fall within $figure(edges_checked) clock edges of reset"
}
