# Compile and run one Icarus testbench of boola_cal, and read the "name = integer" figures it prints.
# An RTL file given on the command line takes the place of rtl/boola_cal.sv.

namespace eval icarus {
  variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc icarus::fail {title message} {
  puts stderr "$title: $message"
  exit 1
}

# Returns the simulation's output and fills the caller's array figure.
proc icarus::run {title image sources figures_var} {
  variable root
  upvar 1 $figures_var figure
  global argc argv

  set rtl [file join $root rtl boola_cal.sv]
  if {$argc > 0} {
    set rtl [file normalize [lindex $argv 0]]
  }
  if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set out $::env(SIGNOFF_DIR)
  } else {
    set out [file join $root build [file rootname $image]]
  }
  file mkdir $out
  set image [file join $out $image]
  file delete -force $image

  foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
      fail $title "$tool is not on the PATH"
    }
  }
  set files [list $rtl]
  foreach source $sources {
    lappend files [file join $root $source]
  }
  if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} message]} {
    fail $title "compile failed:\n$message"
  }
  if {[catch {exec vvp -n $image 2>@1} output]} {
    fail $title "simulation failed:\n$output"
  }

  foreach line [split $output \n] {
    if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
      if {[info exists figure($name)]} {
        fail $title "$name printed twice:\n$output"
      }
      set figure($name) $value
    }
  }
  return $output
}

# Fails unless every name was printed.
proc icarus::require {title figures_var names output} {
  upvar 1 $figures_var figure
  foreach name $names {
    if {![info exists figure($name)]} {
      fail $title "no figure $name in the simulation's output:\n$output"
    }
  }
}
