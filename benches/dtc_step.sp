* Lapsel DTC step: every code of each DAC, DTC in place between e0 and e2
* The ring is cut after e3 to keep 512 runs short; t0, t1 and t2 carry their latches and wire estimates.
.param code_p=128 code_n=128 start_from=0 t_edge=0.3n

* supplies
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vss vss 0 0

* codes through kit buffers
.include $ROOT/benches/codes.inc

* bias
xref vdd pbias nbias vdd vss lapsel_reference
xdacp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 vdd nbias vbp vdd vss lapsel_dac_p
xdacn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 vdd pbias vbn vdd vss lapsel_dac_n

* start path and the DTC's neighbours, measurement mode (t6 rests high, ctrl 1)
* one edge a run: start rises for the code_p sweep, falls for the code_n sweep
vstart start_src 0 pwl(0 {start_from*vdd} {t_edge} {start_from*vdd} {t_edge+50p} {(1-start_from)*vdd})
xdstart start_src vss vss vdd_drive vdd_drive start sky130_fd_sc_hd__buf_2
xbstart start start_i vdd vss lapsel_in_buf
xe0 vdd vdd start_i t0 vdd vss lapsel_ornand lg=0.15
xe1 t0 t1 vbp vbn vdd vss lapsel_dtc_inv
xe2 vdd vss t1 t2 vdd vss lapsel_ornand lg=0.16
xe3 t2 t3 vdd vss lapsel_ring_inv
xl0 t0 vss q0 vdd vss lapsel_tap_latch
xl1 t1 vss q1 vdd vss lapsel_tap_latch
xl2 t2 vss q2 vdd vss lapsel_tap_latch
* wire estimates as in the core
cw0 t0 vss 1.5f
cw1 t1 vss 1.5f
cw2 t2 vss 1.5f
.tran 1p 1.8n 0 5p

.control
set num_threads=1
save v(vdd) v(t0) v(t1)
set worst_rise = 0
set worst_fall = 0

* code_n sweep at code_p 128: rising DTC input
alterparam start_from = 1
set code = 0
repeat 256
  alterparam code_n = $code
  reset
  run
  let half = v(vdd)[0]/2
  meas tran d trig v(t0) val=$&half rise=1 targ v(t1) val=$&half fall=1
  if $code = 0
    set rise_code0 = "$&d"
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
alterparam start_from = 0
set code = 0
repeat 256
  alterparam code_p = $code
  reset
  run
  let half = v(vdd)[0]/2
  meas tran d trig v(t0) val=$&half fall=1 targ v(t1) val=$&half rise=1
  if $code = 0
    set fall_code0 = "$&d"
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
