# Counter clock periods, 3% below the shortest ring period of each paired corner
# Read by the convert bench (clock margin) and by the counter's timing flow.
# Shortest measurement-mode ring periods from the convert bench, schematic:
# ff_cold 603.6 ps, ss_hot 1354.6 ps, ss_cold 1394.1 ps.
set period_fast_ns 0.585
set period_ss_hot_ns 1.314
set period_ss_cold_ns 1.352
