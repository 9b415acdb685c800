* Lapsel top: buffers, reference, DACs, core, counter
* vdd_tap, vdd_count and vdd_bias are pins of the vdd domain, kept apart so each part's power can be measured.
.subckt lapsel start stop ctrl en clear
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ count0 count1 count2 count3 count4 count5
+ vdd vdd_tap vdd_count vdd_bias vss
* pin buffers
xbstart start start_i vdd vss lapsel_in_buf
xbstop stop stop_i vdd vss lapsel_in_buf
xbctrl ctrl ctrl_i vdd vss lapsel_in_buf

* bias
xref en pbias nbias vdd_bias vss lapsel_reference
xdacp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 en nbias vbp vdd_bias vss lapsel_dac_p
xdacn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 en pbias vbn vdd_bias vss lapsel_dac_n

* ring and latches
xcore start_i stop_i ctrl_i vbp vbn tap0 tap1 tap2 tap3 tap4 tap5 tap6 vdd vdd_tap vss lapsel_core

* counter on falling edges of latched t6
xcount tap6 clear count0 count1 count2 count3 count4 count5 vdd_count vss lapsel_counter
.ends lapsel
