* Lapsel core alone: element delays in place, measurement mode, codes 128
.param ctrl=1 en=1 code_p=128 code_n=128
.param t_start=3n t_stop_ring=13n

* supplies, one branch a part
vdd vdd 0 {vdd}
vdd_tap vdd_tap 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vss vss 0 0

* bias from the schematic reference and DACs
.include $ROOT/cells/lapsel_reference.spice
.include $ROOT/cells/lapsel_dac_p.spice
.include $ROOT/cells/lapsel_dac_n.spice
.include $ROOT/cells/lapsel_in_buf.spice
.include $ROOT/benches/codes_buffered.inc
xden en_src vss vss vdd_drive vdd_drive en sky130_fd_sc_hd__buf_2
xref en pbias nbias vdd_bias vss lapsel_reference
xdacp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 en nbias vbp vdd_bias vss lapsel_dac_p
xdacn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 en pbias vbn vdd_bias vss lapsel_dac_n

* pin drivers and input buffers
xdstart start_src vss vss vdd_drive vdd_drive start sky130_fd_sc_hd__buf_2
xdstop stop_src vss vss vdd_drive vdd_drive stop sky130_fd_sc_hd__buf_2
xdctrl ctrl_src vss vss vdd_drive vdd_drive ctrl sky130_fd_sc_hd__buf_2
xbstart start start_i vdd vss lapsel_in_buf
xbstop stop stop_i vdd vss lapsel_in_buf
xbctrl ctrl ctrl_i vdd vss lapsel_in_buf

xcore start_i stop_i ctrl_i vbp vbn q0 q1 q2 q3 q4 q5 q6 vdd vdd_tap vss lapsel_core

* output loads, one kit inverter a tap
xlq0 q0 vss vss vdd_drive vdd_drive q0_b sky130_fd_sc_hd__inv_1
xlq1 q1 vss vss vdd_drive vdd_drive q1_b sky130_fd_sc_hd__inv_1
xlq2 q2 vss vss vdd_drive vdd_drive q2_b sky130_fd_sc_hd__inv_1
xlq3 q3 vss vss vdd_drive vdd_drive q3_b sky130_fd_sc_hd__inv_1
xlq4 q4 vss vss vdd_drive vdd_drive q4_b sky130_fd_sc_hd__inv_1
xlq5 q5 vss vss vdd_drive vdd_drive q5_b sky130_fd_sc_hd__inv_1
xlq6 q6 vss vss vdd_drive vdd_drive q6_b sky130_fd_sc_hd__inv_1

vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+50p} {vdd} {t_stop_ring} {vdd} {t_stop_ring+50p} 0)
vstop stop_src 0 0
vctrl ctrl_src 0 {ctrl*vdd}
ven en_src 0 {en*vdd}
.tran 1p 17n 0 5p

.control
set num_threads=1
save v(vdd) v(start_i) v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6)
run
let half = v(vdd)[0]/2

* e0 and e1: start rising then falling
meas tran e0_rise trig v(start_i) val=$&half rise=1 targ v(xcore.t0) val=$&half fall=1
meas tran e0_fall trig v(start_i) val=$&half fall=1 targ v(xcore.t0) val=$&half rise=1
meas tran e1_fall trig v(xcore.t0) val=$&half fall=1 targ v(xcore.t1) val=$&half rise=1
meas tran e1_rise trig v(xcore.t0) val=$&half rise=1 targ v(xcore.t1) val=$&half fall=1

* loop elements, averaged over loops 2 to 4
let e2_rise = 0
let e2_fall = 0
let e3_rise = 0
let e3_fall = 0
let e4_rise = 0
let e4_fall = 0
let e5_rise = 0
let e5_fall = 0
let e6_rise = 0
let e6_fall = 0
let loops = 0
foreach k 2 3 4
  let next = $k + 1
  meas tran a trig v(xcore.t6) val=$&half fall=$k targ v(xcore.t2) val=$&half rise=$k
  meas tran b trig v(xcore.t6) val=$&half rise=$k targ v(xcore.t2) val=$&half fall=$&next
  let e2_fall = e2_fall + a
  let e2_rise = e2_rise + b
  meas tran a trig v(xcore.t2) val=$&half fall=$k targ v(xcore.t3) val=$&half rise=$k
  meas tran b trig v(xcore.t2) val=$&half rise=$k targ v(xcore.t3) val=$&half fall=$k
  let e3_fall = e3_fall + a
  let e3_rise = e3_rise + b
  meas tran a trig v(xcore.t3) val=$&half rise=$k targ v(xcore.t4) val=$&half fall=$k
  meas tran b trig v(xcore.t3) val=$&half fall=$k targ v(xcore.t4) val=$&half rise=$k
  let e4_rise = e4_rise + a
  let e4_fall = e4_fall + b
  meas tran a trig v(xcore.t4) val=$&half fall=$k targ v(xcore.t5) val=$&half rise=$k
  meas tran b trig v(xcore.t4) val=$&half rise=$k targ v(xcore.t5) val=$&half fall=$k
  let e5_fall = e5_fall + a
  let e5_rise = e5_rise + b
  meas tran a trig v(xcore.t5) val=$&half rise=$k targ v(xcore.t6) val=$&half fall=$k
  meas tran b trig v(xcore.t5) val=$&half fall=$k targ v(xcore.t6) val=$&half rise=$k
  let e6_rise = e6_rise + a
  let e6_fall = e6_fall + b
  let loops = loops + 1
end
meas tran t6_first when v(xcore.t6)=$&half fall=2
meas tran t6_last when v(xcore.t6)=$&half fall=5

* figures in ps
let scale = 1e12/loops
let e2 = (e2_rise + e2_fall)*scale/2
let e3 = (e3_rise + e3_fall)*scale/2
let e4 = (e4_rise + e4_fall)*scale/2
let e5 = (e5_rise + e5_fall)*scale/2
let e6 = (e6_rise + e6_fall)*scale/2
let e0 = (e0_rise + e0_fall)*1e12/2
let e1 = (e1_rise + e1_fall)*1e12/2
let mean = (e0 + e1 + e2 + e3 + e4 + e5 + e6)/7
let period = (t6_last - t6_first)*1e12/3
echo "mean_delay_ps = $&mean"
echo "period_ps = $&period"
echo "e0_ps = $&e0"
echo "e1_ps = $&e1"
echo "e2_ps = $&e2"
echo "e3_ps = $&e3"
echo "e4_ps = $&e4"
echo "e5_ps = $&e5"
echo "e6_ps = $&e6"
.endc
.end
