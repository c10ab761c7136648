# Compiles and runs the self-checking testbench of boola_cal around the model in Icarus; an RTL file may
# be given in place of rtl/boola_cal.sv

set tb [file dirname [file normalize [info script]]]
set root [file dirname $tb]

proc fail {message} {
  puts stderr "boola_cal testbench: $message"
  exit 1
}

set rtl [file join $root rtl boola_cal.sv]
if {$argc > 0} {
  set rtl [file normalize [lindex $argv 0]]
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set out $::env(SIGNOFF_DIR)
} else {
  set out [file join $root build logic]
}
file mkdir $out
set image [file join $out boola_cal_tb.vvp]
file delete -force $image

foreach tool {iverilog vvp} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on the PATH"
  }
}

set sources [list $rtl [file join $root model boola.sv] [file join $tb boola_cal_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
  fail "compile failed:\n$message"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
  fail "simulation failed:\n$output"
}

# misses are listed as the testbench prints them
set misses {}
foreach line [split $output \n] {
  if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
    if {[info exists figure($name)]} {
      fail "$name printed twice:\n$output"
    }
    set figure($name) $value
  } elseif {[string match "miss: *" $line]} {
    lappend misses $line
  }
}
foreach name {checked failures} {
  if {![info exists figure($name)]} {
    fail "no figure $name in the simulation's output:\n$output"
  }
}
if {[llength $misses] != $figure(failures)} {
  fail "$figure(failures) failures counted but [llength $misses] listed:\n$output"
}

foreach line $misses {
  puts $line
}
puts "checked = $figure(checked)"
puts "failures = $figure(failures)"
