* Lapsel DAC code pins from .param code_p and code_n, through kit buffers
vcp0 code_p0_src 0 {vdd*(code_p-2*floor(code_p/2))}
vcp1 code_p1_src 0 {vdd*(floor(code_p/2)-2*floor(code_p/4))}
vcp2 code_p2_src 0 {vdd*(floor(code_p/4)-2*floor(code_p/8))}
vcp3 code_p3_src 0 {vdd*(floor(code_p/8)-2*floor(code_p/16))}
vcp4 code_p4_src 0 {vdd*(floor(code_p/16)-2*floor(code_p/32))}
vcp5 code_p5_src 0 {vdd*(floor(code_p/32)-2*floor(code_p/64))}
vcp6 code_p6_src 0 {vdd*(floor(code_p/64)-2*floor(code_p/128))}
vcp7 code_p7_src 0 {vdd*floor(code_p/128)}
vcn0 code_n0_src 0 {vdd*(code_n-2*floor(code_n/2))}
vcn1 code_n1_src 0 {vdd*(floor(code_n/2)-2*floor(code_n/4))}
vcn2 code_n2_src 0 {vdd*(floor(code_n/4)-2*floor(code_n/8))}
vcn3 code_n3_src 0 {vdd*(floor(code_n/8)-2*floor(code_n/16))}
vcn4 code_n4_src 0 {vdd*(floor(code_n/16)-2*floor(code_n/32))}
vcn5 code_n5_src 0 {vdd*(floor(code_n/32)-2*floor(code_n/64))}
vcn6 code_n6_src 0 {vdd*(floor(code_n/64)-2*floor(code_n/128))}
vcn7 code_n7_src 0 {vdd*floor(code_n/128)}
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
