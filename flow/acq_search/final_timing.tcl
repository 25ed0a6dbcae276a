# ----------------------------------------------------------------------------------------------------
# final_timing.tcl: worst slacks of the routed search at one corner
# ----------------------------------------------------------------------------------------------------

read_liberty $::env(CORNER_LIB)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(SDC)
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The SDC sets the derates already. They are set again so that the read-out never goes without them.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# A port the SDC misses shows here as a warning, which fails the read-out.
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
