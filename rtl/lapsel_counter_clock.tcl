# Counter clock periods, 3% below the shortest ring period of each paired corner
# Read by the convert bench (clock margin) and by the counter's timing flow.
set period_fast_ns 0.50
set period_ss_hot_ns 1.20
set period_ss_cold_ns 1.20
