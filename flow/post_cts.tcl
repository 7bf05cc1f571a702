# ---------------------------------------------------------------------------
# post_cts.tcl             Timing repair on the built clock tree
# ---------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)

# Hold repair on the macro inputs takes several delay cells per port
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
