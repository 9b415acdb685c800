* Lapsel code step: DTC delay 500 ns after both codes step, against the same run with no step
.param code_from=0 code_to=255 t_step=10n t_wait=500n
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
.func level(k) {vdd*bit(code_from, k)}
.func after(k) {vdd*bit(code_to, k)}

* lapsel_core comes from the sign-off netlist, as in top.inc

* supplies
vdd vdd 0 {vdd}
vdd_tap vdd_tap 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vss vss 0 0

* both codes step at t_step, through kit buffers as a tester drives them
vc0 c0 0 pwl(0 {level(0)} {t_step} {level(0)} {t_step+50p} {after(0)})
vc1 c1 0 pwl(0 {level(1)} {t_step} {level(1)} {t_step+50p} {after(1)})
vc2 c2 0 pwl(0 {level(2)} {t_step} {level(2)} {t_step+50p} {after(2)})
vc3 c3 0 pwl(0 {level(3)} {t_step} {level(3)} {t_step+50p} {after(3)})
vc4 c4 0 pwl(0 {level(4)} {t_step} {level(4)} {t_step+50p} {after(4)})
vc5 c5 0 pwl(0 {level(5)} {t_step} {level(5)} {t_step+50p} {after(5)})
vc6 c6 0 pwl(0 {level(6)} {t_step} {level(6)} {t_step+50p} {after(6)})
vc7 c7 0 pwl(0 {level(7)} {t_step} {level(7)} {t_step+50p} {after(7)})
xbp0 c0 vss vss vdd_drive vdd_drive code_p0 sky130_fd_sc_hd__buf_2
xbp1 c1 vss vss vdd_drive vdd_drive code_p1 sky130_fd_sc_hd__buf_2
xbp2 c2 vss vss vdd_drive vdd_drive code_p2 sky130_fd_sc_hd__buf_2
xbp3 c3 vss vss vdd_drive vdd_drive code_p3 sky130_fd_sc_hd__buf_2
xbp4 c4 vss vss vdd_drive vdd_drive code_p4 sky130_fd_sc_hd__buf_2
xbp5 c5 vss vss vdd_drive vdd_drive code_p5 sky130_fd_sc_hd__buf_2
xbp6 c6 vss vss vdd_drive vdd_drive code_p6 sky130_fd_sc_hd__buf_2
xbp7 c7 vss vss vdd_drive vdd_drive code_p7 sky130_fd_sc_hd__buf_2
xbn0 c0 vss vss vdd_drive vdd_drive code_n0 sky130_fd_sc_hd__buf_2
xbn1 c1 vss vss vdd_drive vdd_drive code_n1 sky130_fd_sc_hd__buf_2
xbn2 c2 vss vss vdd_drive vdd_drive code_n2 sky130_fd_sc_hd__buf_2
xbn3 c3 vss vss vdd_drive vdd_drive code_n3 sky130_fd_sc_hd__buf_2
xbn4 c4 vss vss vdd_drive vdd_drive code_n4 sky130_fd_sc_hd__buf_2
xbn5 c5 vss vss vdd_drive vdd_drive code_n5 sky130_fd_sc_hd__buf_2
xbn6 c6 vss vss vdd_drive vdd_drive code_n6 sky130_fd_sc_hd__buf_2
xbn7 c7 vss vss vdd_drive vdd_drive code_n7 sky130_fd_sc_hd__buf_2

* bias, enabled
xref vdd pbias nbias vdd vss lapsel_reference
xdacp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 vdd nbias vbp vdd vss lapsel_dac_p
xdacn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 vdd pbias vbn vdd vss lapsel_dac_n

* core in full-loop mode; one start pulse the wait after the step
vstart start_src 0 pwl(0 0 {t_step+t_wait} 0 {t_step+t_wait+50p} {vdd} {t_step+t_wait+4n} {vdd} {t_step+t_wait+4.05n} 0)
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
.tran 1p 515n 0 20p

.control
set num_threads=1
save v(vdd) v(xcore.t0) v(xcore.t1)
* the step up and down, each against its final code held from the start
set worst = 0
foreach codes 1 2
  if $codes = 1
    alterparam code_from = 0
    alterparam code_to = 255
  else
    alterparam code_from = 255
    alterparam code_to = 0
  end
  reset
  run
  let half = v(vdd)[0]/2
  meas tran step_f trig v(xcore.t0) val=$&half fall=1 targ v(xcore.t1) val=$&half rise=1
  meas tran step_r trig v(xcore.t0) val=$&half rise=1 targ v(xcore.t1) val=$&half fall=1
  set step_f_s = "$&step_f"
  set step_r_s = "$&step_r"
  destroy all
  if $codes = 1
    alterparam code_from = 255
  else
    alterparam code_from = 0
  end
  reset
  run
  let half = v(vdd)[0]/2
  meas tran held_f trig v(xcore.t0) val=$&half fall=1 targ v(xcore.t1) val=$&half rise=1
  meas tran held_r trig v(xcore.t0) val=$&half rise=1 targ v(xcore.t1) val=$&half fall=1
  let error = abs(held_f - $step_f_s)*1e12
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(held_r - $step_r_s)*1e12
  if error > $worst
    set worst = "$&error"
  end
  echo "step $codes: fall $step_f_s held $&held_f, rise $step_r_s held $&held_r"
  set held_f_$codes = "$&held_f"
  set held_r_$codes = "$&held_r"
  destroy all
end
echo "dtc_error_ps = $worst"
* the two held codes must be a whole DTC range apart, or no step was simulated
let range_f = ($held_f_2 - $held_f_1)*1e12
let range_r = ($held_r_2 - $held_r_1)*1e12
echo "held_range_fall_ps = $&range_f"
echo "held_range_rise_ps = $&range_r"
.endc
.end
