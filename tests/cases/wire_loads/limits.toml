# Two wire-load rows at two corners, for the wire-load report's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0, wire = 1}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {rfac = 1.15, cfac = 1.10, wire = 1}

[[spec]]
name = "tdc_step"
figure = "tdc.step_max_ps"
max = 12
unit = "ps"
at = {temp = [0, 105], wire = [1, 2]}

[[spec]]
name = "tdc_range"
figure = "tdc.range_ps"
min = 420
unit = "ps"
at = {temp = [0, 105], wire = [1, 2]}

[[spec]]
name = "tdc_sequence"
figure = "tdc.seq_errors"
max = 0
at = {temp = [0, 105], wire = [1, 2]}
