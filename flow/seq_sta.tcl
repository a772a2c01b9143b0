# ---------------------------------------------------------------------------
# seq_sta.tcl   routed sequencer at one Liberty corner
# ---------------------------------------------------------------------------

read_liberty $::env(SEQ_LIB)
read_db      $::env(SEQ_ODB)
read_spef    $::env(SEQ_SPEF)

set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

# Loads that the SDC sets after a SPEF are timed wrongly until it is read
# again.
read_spef $::env(SEQ_SPEF)

# ---------------------------------------------------------------------------
# Timing or power
# ---------------------------------------------------------------------------

if {$::env(SEQ_REPORT) eq "timing"} {
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} elseif {$::env(SEQ_REPORT) eq "power"} {
    report_power -digits 6
    check_antennas
} else {
    error "SEQ_REPORT must be timing or power, not $::env(SEQ_REPORT)"
}
