# Lapsel counter clock periods, one missing
set period_ss_hot_ns 1.137
set period_ss_cold_ns 1.219
