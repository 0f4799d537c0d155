# Timing repair after the clock tree (SKIP_CTS_REPAIR_TIMING = 1)

# Setup is repaired for a bounded number of moves. The loop arithmetic misses the
# slow corner by far more than sizing can recover, and the stock repair spends
# many minutes on it for a few picoseconds.
repair_timing -setup -repair_tns 0 -max_iterations 100 -skip_last_gasp -verbose

repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose

detailed_placement
check_placement -verbose
