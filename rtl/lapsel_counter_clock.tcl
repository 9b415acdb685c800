# Counter clock periods, 3% below the shortest ring period of each paired corner
# Read by the convert bench (clock margin) and by the counter's timing flow.
# Ring periods from the convert bench on the schematic: ff_cold 604 ps, ss_hot 1355 ps, ss_cold 1395 ps.
set period_fast_ns 0.58
set period_ss_hot_ns 1.30
set period_ss_cold_ns 1.34
