# ---------------------------------------------------------------------------
# post_cts.tcl   port budgets on the built tree, then timing repair
# ---------------------------------------------------------------------------

# The SDC is read again so that its port delays count from the mean clock
# arrival of the built tree.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

repair_timing_helper
detailed_placement
