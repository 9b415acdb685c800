* Lapsel DTC step: every code of each DAC, DTC in place in the core
* One short run a code, full-loop mode as in the calibration: start rising gives the falling
* DTC input (code_p sweep); the edge's return through t6 gives the rising input (code_n sweep).
.param code_p=128 code_n=128

* the core, a level above the leaf blocks
.include $ROOT/cells/lapsel_core.spice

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
.tran 1p 1.1n 0 5p

.control
set num_threads=1
save v(vdd) v(xcore.t0) v(xcore.t1)
set worst_rise = 0
set worst_fall = 0
set rise_end = 3n
set fall_end = 1.5n

* code_n sweep at code_p 128: rising DTC input
set code = 0
repeat 256
  alterparam code_n = $code
  reset
  tran 1p $rise_end 0 5p
  let half = v(vdd)[0]/2
  meas tran d trig v(xcore.t0) val=$&half rise=1 targ v(xcore.t1) val=$&half fall=1
  if $code = 0
    set rise_code0 = "$&d"
    * code 0 is the slowest, so later runs stop 150 ps after its edge
    meas tran edge when v(xcore.t1)=$&half fall=1
    let next_end = edge + 150e-12
    set rise_end = "$&next_end"
  else
    let step = abs(d - $previous)*1e12
    if step > $worst_rise
      set worst_rise = "$&step"
    end
  end
  if $code = 255
    set rise_code255 = "$&d"
  end
  set previous = "$&d"
  let next = $code + 1
  set code = "$&next"
  destroy all
end
alterparam code_n = 128

* code_p sweep at code_n 128: falling DTC input
set code = 0
repeat 256
  alterparam code_p = $code
  reset
  tran 1p $fall_end 0 5p
  let half = v(vdd)[0]/2
  meas tran d trig v(xcore.t0) val=$&half fall=1 targ v(xcore.t1) val=$&half rise=1
  if $code = 0
    set fall_code0 = "$&d"
    meas tran edge when v(xcore.t1)=$&half rise=1
    let next_end = edge + 150e-12
    set fall_end = "$&next_end"
  else
    let step = abs(d - $previous)*1e12
    if step > $worst_fall
      set worst_fall = "$&step"
    end
  end
  if $code = 255
    set fall_code255 = "$&d"
  end
  set previous = "$&d"
  let next = $code + 1
  set code = "$&next"
  destroy all
end

echo "max_step_rise_ps = $worst_rise"
echo "max_step_fall_ps = $worst_fall"
let rise_range = ($rise_code0 - $rise_code255)*1e12
let fall_range = ($fall_code0 - $fall_code255)*1e12
echo "rise_range_ps = $&rise_range"
echo "fall_range_ps = $&fall_range"
.endc
.end
