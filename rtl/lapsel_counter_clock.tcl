# Counter clock periods, 3% below the shortest ring period of each paired corner
# Read by the convert bench (clock margin) and by the counter's timing flow.
# Shortest measurement-mode ring periods, ring bench on the extracted core:
# ff_cold 595.7 ps, ss_hot 1172.3 ps, ss_cold 1256.4 ps.
set period_fast_ns 0.578
set period_ss_hot_ns 1.137
set period_ss_cold_ns 1.219
