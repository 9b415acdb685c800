# Lapsel counter in the stock flow, at the ss_cold period

# The flow sets LAPSEL_COUNTER_CLOCK to rtl/lapsel_counter_clock.tcl, because the flow reads a
# copy of this file from its own results folder.
namespace eval counter_clock [list source $::env(LAPSEL_COUNTER_CLOCK)]

create_clock -name clk -period $counter_clock::period_ss_cold_ns [get_ports clk]

# The ripple nets are kept out of the clock tree because the tree builder crashes on a
# generated clock on a divider's own output. The routed timing adds a generated clock on each
# stage.

# Clear is released only while the ring rests, a ring period before start.
set_false_path -from [get_ports clear]

set_input_transition 0.15 [all_inputs]
