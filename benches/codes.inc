* Lapsel DAC code levels from .param code_p and code_n, at nodes code_p0_src ...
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
