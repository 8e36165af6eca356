# Rows for tests/test_sample_figures.py: one bench with samples, one without
[[spec]]
name = "edge"
figure = "passband.low_hz"
max = 1
samples = 3

[[spec]]
name = "edge_agree"
figure = "passband.op_agree_mv"
max = 1
samples = 3
stretch = true

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
