# ---------------------------------------------------------------------------
# post_cts.tcl  -  constraints again and timing repair after the tree
# ---------------------------------------------------------------------------
# The stock repair after the tree is skipped, and the SDC read again with the
# tree built, so that repair sees the propagated clock that the SDC sets then.
set ::clock_tree_built 1
source $::env(SOPRA_SDC_FILE)

# repair on placement parasitics
estimate_parasitics -placement
repair_timing_helper

# legal placement
detailed_placement
check_placement -verbose
