# Counter clocks and context for OpenSTA, sourced by scripts/counter_sta.tcl and scripts/counter_flow.tcl
# Needs stages (the flip-flops of stages 0 to 5, in order) and period (ns).

create_clock -name clk -period $period [get_ports clk]

# Each later stage's CLK pin carries a clock at half its master's rate. Stage 0 toggles on
# the falling edges of clk (edges 2, 4, 6, ...), so the clock of stage 1 rises at edge 4.
# Later stages toggle on the rising edges of their own clock (edges 1, 3, 5, ...), so the
# next clock rises at edge 3. With the clocks on the CLK pins, each toggle loop is an
# ordinary register path.
set master clk
set source [get_ports clk]
set edges {4 6 8}
for {set k 1} {$k < 6} {incr k} {
    set pin [get_pins [lindex $stages $k]/CLK]
    create_generated_clock -name stage${k}_clk -source $source -master_clock $master \
        -edges $edges $pin
    set master stage${k}_clk
    set source $pin
    set edges {3 5 7}
}
set_propagated_clock [all_clocks]

# Clear is released only while the ring rests, a ring period before start, so it has no
# timing against the counted clock.
set_false_path -from [get_ports clear]

# driven and loaded by kit cells
set_input_transition 0.15 [all_inputs]
set liberty_name [get_name [lindex [get_libs *] 0]]
set load [get_property [get_lib_pins $liberty_name/sky130_fd_sc_hd__inv_1/A] capacitance]
set_load $load [all_outputs]
