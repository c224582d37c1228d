# Limits for the measurement tests

[[spec]]
name = "gain"
figure = "gain_mv_fc"
min = 1.0
max = 2.0

[[spec]]
name = "tpeak"
figure = "tpeak_ns"
min = 30.0
max = 50.0

[[spec]]
name = "enc"
figure = "enc_e"
min = 0.0
max = 1000.0
