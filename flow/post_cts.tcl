# Timing repair after the clock tree (SKIP_CTS_REPAIR_TIMING = 1)

# Nothing repairs setup after routing (SKIP_INCREMENTAL_REPAIR), so setup is
# repaired here toward 100 ps over every endpoint, which leaves room for the
# routed wires.
repair_timing -setup -setup_margin 100 -repair_tns 100 -skip_last_gasp -verbose

repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose

detailed_placement
check_placement -verbose
