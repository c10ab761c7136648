# timing repair on the built tree

# SDC_FILE is erased by this stage, so the flow's config passes the SDC as BOOLA_CAL_SDC.
set ::clock_tree_built 1
source $::env(BOOLA_CAL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
