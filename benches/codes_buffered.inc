* Lapsel DAC code pins from the code levels, through kit buffers
.include $ROOT/benches/codes.inc
xdcp0 code_p0_src vss vss vdd_drive vdd_drive code_p0 sky130_fd_sc_hd__buf_2
xdcp1 code_p1_src vss vss vdd_drive vdd_drive code_p1 sky130_fd_sc_hd__buf_2
xdcp2 code_p2_src vss vss vdd_drive vdd_drive code_p2 sky130_fd_sc_hd__buf_2
xdcp3 code_p3_src vss vss vdd_drive vdd_drive code_p3 sky130_fd_sc_hd__buf_2
xdcp4 code_p4_src vss vss vdd_drive vdd_drive code_p4 sky130_fd_sc_hd__buf_2
xdcp5 code_p5_src vss vss vdd_drive vdd_drive code_p5 sky130_fd_sc_hd__buf_2
xdcp6 code_p6_src vss vss vdd_drive vdd_drive code_p6 sky130_fd_sc_hd__buf_2
xdcp7 code_p7_src vss vss vdd_drive vdd_drive code_p7 sky130_fd_sc_hd__buf_2
xdcn0 code_n0_src vss vss vdd_drive vdd_drive code_n0 sky130_fd_sc_hd__buf_2
xdcn1 code_n1_src vss vss vdd_drive vdd_drive code_n1 sky130_fd_sc_hd__buf_2
xdcn2 code_n2_src vss vss vdd_drive vdd_drive code_n2 sky130_fd_sc_hd__buf_2
xdcn3 code_n3_src vss vss vdd_drive vdd_drive code_n3 sky130_fd_sc_hd__buf_2
xdcn4 code_n4_src vss vss vdd_drive vdd_drive code_n4 sky130_fd_sc_hd__buf_2
xdcn5 code_n5_src vss vss vdd_drive vdd_drive code_n5 sky130_fd_sc_hd__buf_2
xdcn6 code_n6_src vss vss vdd_drive vdd_drive code_n6 sky130_fd_sc_hd__buf_2
xdcn7 code_n7_src vss vss vdd_drive vdd_drive code_n7 sky130_fd_sc_hd__buf_2
