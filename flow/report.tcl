foreach library $::env(REPORT_LIBERTY) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ACQUIRE_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# constraints check
# flow/figures.py refuses a report with any finding, because an unclocked or unconstrained
# register would show no slack.
check_setup -verbose

# derated slack
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# power
# The held code leaves every register still, so the signals' activity is set to zero, and only
# the leakage column is read.
set_power_activity -global -activity 0
report_power -digits 6
