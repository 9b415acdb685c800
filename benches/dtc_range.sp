* Lapsel DTC range: each DAC at codes 0 and 255, the other at 128, DTC in place
.param ctrl=1 en=1 code_p=128 code_n=128
.param t_start=3n t_stop_ring=13n
.include $ROOT/benches/top.inc
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+50p} {vdd} {t_stop_ring} {vdd} {t_stop_ring+50p} 0)
vstop stop_src 0 0
vctrl ctrl_src 0 {ctrl*vdd}
ven en_src 0 {en*vdd}
vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
.tran 1p 15n 0 5p

.control
set num_threads=1
save v(vdd) v(xdut.start_i) v(xdut.xcore.t0) v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3) v(xdut.xcore.t4) v(xdut.xcore.t5) v(xdut.xcore.t6)

* codes 128: mean element delay, as the ring bench takes it
run
let half = v(vdd)[0]/2
meas tran e0_rise trig v(xdut.start_i) val=$&half rise=1 targ v(xdut.xcore.t0) val=$&half fall=1
meas tran e0_fall trig v(xdut.start_i) val=$&half fall=1 targ v(xdut.xcore.t0) val=$&half rise=1
meas tran e1_fall trig v(xdut.xcore.t0) val=$&half fall=1 targ v(xdut.xcore.t1) val=$&half rise=1
meas tran e1_rise trig v(xdut.xcore.t0) val=$&half rise=1 targ v(xdut.xcore.t1) val=$&half fall=1
meas tran t2_first when v(xdut.xcore.t2)=$&half fall=2
meas tran t2_last when v(xdut.xcore.t2)=$&half fall=5
let loop = (t2_last - t2_first)/3
let mean = (e0_rise + e0_fall + e1_rise + e1_fall + loop)/14
set mean_s = "$&mean"

* rising DTC input: code_n 0 and 255, in full-loop mode as in the calibration, where the
* input rises as the edge returns through t6 (in measurement mode it would rise at a phase
* of the running loop that e2's B input feels). Codes and mode go in by alter: alterparam
* and reset re-parse the whole netlist. Each run ends before start falls, 3.5 ns after it rose.
let vdd_v = v(vdd)[0]
set vdd_s = "$&vdd_v"
alter vctrl dc = 0
foreach k 0 1 2 3 4 5 6 7
  alter vcn$k dc = 0
end
tran 1p 6.5n 0 5p
let half = v(vdd)[0]/2
meas tran rise_slow trig v(xdut.xcore.t0) val=$&half rise=1 targ v(xdut.xcore.t1) val=$&half fall=1
set rise_slow_s = "$&rise_slow"
foreach k 0 1 2 3 4 5 6 7
  alter vcn$k dc = $vdd_s
end
tran 1p 6.5n 0 5p
let half = v(vdd)[0]/2
meas tran rise_fast trig v(xdut.xcore.t0) val=$&half rise=1 targ v(xdut.xcore.t1) val=$&half fall=1
set rise_fast_s = "$&rise_fast"
* code_n back to 128
foreach k 0 1 2 3 4 5 6
  alter vcn$k dc = 0
end

* falling DTC input: code_p 0 and 255, the first pass in measurement mode
alter vctrl dc = $vdd_s
foreach k 0 1 2 3 4 5 6 7
  alter vcp$k dc = 0
end
tran 1p 6.5n 0 5p
let half = v(vdd)[0]/2
meas tran fall_slow trig v(xdut.xcore.t0) val=$&half fall=1 targ v(xdut.xcore.t1) val=$&half rise=1
set fall_slow_s = "$&fall_slow"
foreach k 0 1 2 3 4 5 6 7
  alter vcp$k dc = $vdd_s
end
tran 1p 6.5n 0 5p
let half = v(vdd)[0]/2
meas tran fall_fast trig v(xdut.xcore.t0) val=$&half fall=1 targ v(xdut.xcore.t1) val=$&half rise=1
set fall_fast_s = "$&fall_fast"

* each run is its own plot, so the results travel as variables
let rise_range = ($rise_slow_s - $rise_fast_s)*1e12
let fall_range = ($fall_slow_s - $fall_fast_s)*1e12
let mean_ps = $mean_s*1e12
let rise_ratio = rise_range/mean_ps
let fall_ratio = fall_range/mean_ps
echo "rise_ratio = $&rise_ratio"
echo "fall_ratio = $&fall_ratio"
echo "rise_range_ps = $&rise_range"
echo "fall_range_ps = $&fall_range"
echo "mean_delay_ps = $&mean_ps"
.endc
.end
