* Lapsel top with its pin drivers and loads, shared by the benches
* The deck sets .param code_p, code_n and drives nodes start_src, stop_src, clear_src, ctrl_src, en_src.

* levels above the leaf blocks; lapsel_core is not included here, since the sign-off
* netlist holds it (extracted, or the schematic with --schematic) and a second copy in a
* command bench's deck would only be ignored by ngspice
.include $ROOT/cells/lapsel.spice
.include $ROOT/cells/lapsel_counter.spice
* supplies, one branch a part; ramp = 1 brings them up from 0 V over t_ramp
.param ramp=0 t_ramp=100n
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vdd_tap vdd_tap 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vdd_count vdd_count 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vdd_bias vdd_bias 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vdd_drive vdd_drive 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vss vss 0 0

* DAC codes
.include $ROOT/benches/codes_buffered.inc

* pin drivers: kit buffers
xdstart start_src vss vss vdd_drive vdd_drive start sky130_fd_sc_hd__buf_2
xdstop stop_src vss vss vdd_drive vdd_drive stop sky130_fd_sc_hd__buf_2
xdclear clear_src vss vss vdd_drive vdd_drive clear sky130_fd_sc_hd__buf_2
xdctrl ctrl_src vss vss vdd_drive vdd_drive ctrl sky130_fd_sc_hd__buf_2
xden en_src vss vss vdd_drive vdd_drive en sky130_fd_sc_hd__buf_2

xdut start stop ctrl en clear
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ count0 count1 count2 count3 count4 count5
+ vdd vdd_tap vdd_count vdd_bias vss lapsel

* output loads: one kit inverter a pin, as the reading logic would present
xlt0 tap0 vss vss vdd_drive vdd_drive tap0_b sky130_fd_sc_hd__inv_1
xlt1 tap1 vss vss vdd_drive vdd_drive tap1_b sky130_fd_sc_hd__inv_1
xlt2 tap2 vss vss vdd_drive vdd_drive tap2_b sky130_fd_sc_hd__inv_1
xlt3 tap3 vss vss vdd_drive vdd_drive tap3_b sky130_fd_sc_hd__inv_1
xlt4 tap4 vss vss vdd_drive vdd_drive tap4_b sky130_fd_sc_hd__inv_1
xlt5 tap5 vss vss vdd_drive vdd_drive tap5_b sky130_fd_sc_hd__inv_1
xlt6 tap6 vss vss vdd_drive vdd_drive tap6_b sky130_fd_sc_hd__inv_1
xlc0 count0 vss vss vdd_drive vdd_drive count0_b sky130_fd_sc_hd__inv_1
xlc1 count1 vss vss vdd_drive vdd_drive count1_b sky130_fd_sc_hd__inv_1
xlc2 count2 vss vss vdd_drive vdd_drive count2_b sky130_fd_sc_hd__inv_1
xlc3 count3 vss vss vdd_drive vdd_drive count3_b sky130_fd_sc_hd__inv_1
xlc4 count4 vss vss vdd_drive vdd_drive count4_b sky130_fd_sc_hd__inv_1
xlc5 count5 vss vss vdd_drive vdd_drive count5_b sky130_fd_sc_hd__inv_1
