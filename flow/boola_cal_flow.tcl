# boola_cal through the stock OpenROAD flow on sky130hd, then its routing violations and slack

set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
set work [file join $root build flow]
set log [file join $work flow.log]

proc fail {message} {
  global log
  puts stderr "boola_cal flow: $message"
  if {[file exists $log]} {
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-40 end] \n]
  }
  exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
foreach tool {make openroad yosys klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on the PATH"
  }
}

# make tracks neither config.mk nor post_cts.tcl, so every run starts from an empty folder.
file delete -force $work
file mkdir $work

# Yosys's abc needs a TMPDIR that exists. The flow writes under HOME (.klayout, .local/state/yosys).
set ::env(TMPDIR) /tmp
if {![info exists ::env(HOME)] || $::env(HOME) eq "" || ![file writable $::env(HOME)]} {
  set ::env(HOME) [file join $work home]
  file mkdir $::env(HOME)
}

cd $work
set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work NUM_CORES=2]

# place and route, then the flow's KLayout DRC on the final GDS
foreach target {finish drc} {
  if {[catch {exec {*}$make $target >>& $log} message]} {
    fail "make $target failed: $message"
  }
}

set results [file join $work results sky130hd boola_cal base]
set reports [file join $work reports sky130hd boola_cal base]
foreach file [list $results/6_final.odb $results/6_final.gds $reports/5_route_drc.rpt $reports/6_drc_count.rpt] {
  if {![file exists $file]} {
    fail "the flow wrote no [file tail $file]"
  }
}

set channel [open $reports/6_drc_count.rpt]
set drc_errors [string trim [read $channel]]
close $channel
if {![string is integer -strict $drc_errors]} {
  fail "unreadable DRC count '$drc_errors'"
}

# figures from the routed database
set timing [file join $work timing]
file mkdir $timing
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
array set ::env [list \
  BOOLA_CAL_RESULTS $results \
  BOOLA_CAL_TIMING $timing \
  BOOLA_CAL_SDC $flow/boola_cal.sdc \
  BOOLA_CAL_RCX_MAX $rules/rules.openrcx.sky130A.max.calibre \
  BOOLA_CAL_RCX_MIN $rules/rules.openrcx.sky130A.min.calibre \
  SLOW_LIB_FILES $lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FAST_LIB_FILES $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib]
if {[catch {exec openroad -no_init -no_splash -exit $flow/figures.tcl 2>@1} output]} {
  set log [file join $timing figures.log]
  fail "the timing script failed: $output"
}

set names {route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
  cell_count die_width_um die_height_um}
foreach line [split $output \n] {
  if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
    set figure($name) $value
  }
}
foreach name $names {
  if {![info exists figure($name)]} {
    set log [file join $timing figures.log]
    fail "no figure $name in the timing script's output:\n$output"
  }
}

foreach name $names {
  puts "$name = $figure($name)"
}
puts "drc_errors = $drc_errors"

if {$drc_errors != 0} {
  fail "the flow's DRC found $drc_errors errors (reports/sky130hd/boola_cal/base/6_drc.lyrdb)"
}
