# A few rows in the form of the specification's limits, for the characteristics table's tests
[[spec]]
name = "lock_all_corners"
figure = "loop.locked"
min = 1

[[spec]]
name = "static_phase_error"
figure = "loop.spe_ps"
max = 20
unit = "ps"
corners = ["ss"]

[[spec]]
name = "supply_jitter"
figure = "model.sij_pp_ps"
max = 10
unit = "ps"

[[spec]]
name = "supply_jitter_stretch"
figure = "model.sij_pp_ps"
max = 5
unit = "ps"
stretch = true

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 15
max = 25
unit = "MHz"

[[spec]]
name = "tdc_step"
figure = "tdc.step_max_ps"
max = 12
unit = "ps"
at = {temp = [0, 105], wire = [1, 2]}

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
