* Lapsel DAC code pins from the code levels, held static through 1 kOhm, as a tester's drive
.include $ROOT/benches/codes.inc
rcp0 code_p0_src code_p0 1k
rcp1 code_p1_src code_p1 1k
rcp2 code_p2_src code_p2 1k
rcp3 code_p3_src code_p3 1k
rcp4 code_p4_src code_p4 1k
rcp5 code_p5_src code_p5 1k
rcp6 code_p6_src code_p6 1k
rcp7 code_p7_src code_p7 1k
rcn0 code_n0_src code_n0 1k
rcn1 code_n1_src code_n1 1k
rcn2 code_n2_src code_n2 1k
rcn3 code_n3_src code_n3 1k
rcn4 code_n4_src code_n4 1k
rcn5 code_n5_src code_n5 1k
rcn6 code_n6_src code_n6 1k
rcn7 code_n7_src code_n7 1k
