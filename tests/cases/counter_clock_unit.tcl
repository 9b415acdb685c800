# Lapsel counter clock periods, one not a number
set period_fast_ns 0.578ns
set period_ss_hot_ns 1.137
set period_ss_cold_ns 1.219
