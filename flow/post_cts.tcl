# Timing repair after the clock tree

# The stock step has unset SDC_FILE by now, so the SDC comes in as TRIM_SDC. Read again with the tree built, it
# counts the port budgets from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(TRIM_SDC)

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
