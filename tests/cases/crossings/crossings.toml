include = "signoff/sadring.toml"
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = 0
params = {rfac = 1.15, cfac = 1.10, wire = 1}
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 0.665
temp = 105
params = {rfac = 0.85, cfac = 0.90, wire = 1}
