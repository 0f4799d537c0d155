# Three block rows, for the crossings report's tests
kind = "models"
kit = "asap7"

[[spec]]
name = "ldo_bandwidth"
figure = "ldo.bw_mhz"
min = 200
unit = "MHz"
at = {temp = [0, 105], wire = [1, 2]}

[[spec]]
name = "tdc_step"
figure = "tdc.step_max_ps"
max = 12
unit = "ps"
at = {temp = [0, 105], wire = [1, 2]}

[[spec]]
name = "tdc_sequence"
figure = "tdc.seq_errors"
max = 0
at = {temp = [0, 105], wire = [1, 2]}
