# Routing violations and slack of the routed boola_cal, run by openroad from boola_cal_flow.tcl

set results $::env(BOOLA_CAL_RESULTS)
set work $::env(BOOLA_CAL_TIMING)

# OpenROAD's messages go to the log, so that stdout holds only the figures.
utl::redirectFileBegin $work/figures.log

read_db $results/6_final.odb
set block [ord::get_db_block]

# routing violations
# The detailed router leaves a DRC marker category even when it is empty, so a missing one is an error.
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  utl::redirectFileEnd
  puts stderr "6_final.odb has no DRC marker category"
  exit 1
}
set violations [$category getMarkerCount]

# cells, without fill, taps and decaps
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} {
    incr cells
  }
}
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
set die_width [expr {double([$die dx]) / $dbu}]
set die_height [expr {double([$die dy]) / $dbu}]

# corners and parasitics
# The slow corner takes the kit's maximum RC rules and the fast corner its minimum ones.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

extract_parasitics -ext_model_file $::env(BOOLA_CAL_RCX_MAX)
write_spef $work/boola_cal_max.spef
extract_parasitics -ext_model_file $::env(BOOLA_CAL_RCX_MIN)
write_spef $work/boola_cal_min.spef
read_spef -corner slow $work/boola_cal_max.spef
read_spef -corner fast $work/boola_cal_min.spef

set ::clock_tree_built 1
source $::env(BOOLA_CAL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reports for the log
check_setup -verbose
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap}
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set figures [list \
  route_violations $violations \
  setup_slack_slow_ns [format %.4f [worst_slack -corner slow -max]] \
  hold_slack_slow_ns [format %.4f [worst_slack -corner slow -min]] \
  setup_slack_fast_ns [format %.4f [worst_slack -corner fast -max]] \
  hold_slack_fast_ns [format %.4f [worst_slack -corner fast -min]] \
  cell_count $cells \
  die_width_um $die_width \
  die_height_um $die_height]

utl::redirectFileEnd

foreach {name value} $figures {
  puts "$name = $value"
}
