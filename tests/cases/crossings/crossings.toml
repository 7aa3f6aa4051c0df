# Three crossings for the tests of scripts/crossings.py

include = "limits.toml"

[[corner]]
name = "ss_hv"
process = "ss"
vdd = 1.89
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_rclow_lv"
process = "ss"
vdd = 1.71
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ss_rclow_hv"
process = "ss"
vdd = 1.89
temp = 85
res = "low"
cap = "low"
params = {vicm = 0.35}
