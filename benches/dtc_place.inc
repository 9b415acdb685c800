* Lapsel DTC in place: core in full-loop mode with its bias, latches transparent, for the DTC sweeps
* The deck sets .param code_p and code_n.

* lapsel_core comes from the sign-off netlist, as in top.inc

* supplies
vdd vdd 0 {vdd}
vdd_tap vdd_tap 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vss vss 0 0

* static codes; 512 runs, so no kit buffers on the code pins
.include $ROOT/benches/codes_static.inc

* bias, enabled
xref vdd pbias nbias vdd vss lapsel_reference
xdacp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 vdd nbias vbp vdd vss lapsel_dac_p
xdacn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 vdd pbias vbn vdd vss lapsel_dac_n

* core in full-loop mode, latches transparent
vstart start_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
xdstart start_src vss vss vdd_drive vdd_drive start sky130_fd_sc_hd__buf_2
xbstart start start_i vdd vss lapsel_in_buf
xbstop vss stop_i vdd vss lapsel_in_buf
xbctrl vss ctrl_i vdd vss lapsel_in_buf
xcore start_i stop_i ctrl_i vbp vbn q0 q1 q2 q3 q4 q5 q6 vdd vdd_tap vss lapsel_core

* tap loads
xlq0 q0 vss vss vdd_drive vdd_drive q0_b sky130_fd_sc_hd__inv_1
xlq1 q1 vss vss vdd_drive vdd_drive q1_b sky130_fd_sc_hd__inv_1
xlq2 q2 vss vss vdd_drive vdd_drive q2_b sky130_fd_sc_hd__inv_1
xlq3 q3 vss vss vdd_drive vdd_drive q3_b sky130_fd_sc_hd__inv_1
xlq4 q4 vss vss vdd_drive vdd_drive q4_b sky130_fd_sc_hd__inv_1
xlq5 q5 vss vss vdd_drive vdd_drive q5_b sky130_fd_sc_hd__inv_1
xlq6 q6 vss vss vdd_drive vdd_drive q6_b sky130_fd_sc_hd__inv_1
