# Corners and rows for the tests of scripts/crossings.py

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "edge_low"
figure = "tune.edge_low_mhz"
max = 25

[[spec]]
name = "edge_high"
figure = "tune.edge_high_mhz"
min = 50

[[spec]]
name = "edge_high_60"
figure = "tune.edge_high_mhz"
min = 60
stretch = true

[[spec]]
name = "thd_25"
figure = "thd25.thd_db"
max = -40

[[spec]]
name = "thd_50"
figure = "thd50.thd_db"
max = -40

[[spec]]
name = "group_delay"
figure = "gd40.gd_dev_pct"
max = 10

[[spec]]
name = "bq1_qp"
figure = "bq1.pole_qp"
min = 0.97
max = 1.13

[[spec]]
name = "power"
figure = "power.power_mw"
max = 40
corners = ["tt"]

[[spec]]
name = "edge_sigma"
figure = "mc40.edge_mhz"
samples = 30
max = 0.03
