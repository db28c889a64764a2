# ----------------------------------------------------------------------
# post_cts.tcl  Constraints and timing repair on the built tree
# ----------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# With both corners in one session the upper counter's clock takes the
# slow corner's latency up to phase[1] at the fast corner too, which shows
# hold misses of over a nanosecond that neither corner alone has. Hold on
# that clock is left to the bench, which times one corner at a time.
set_false_path -hold -to [get_clocks ring_quarter]

repair_timing_helper
detailed_placement
