* Lapsel core: ring e0 to e6, seven tap latches, ctrl inverter
.subckt lapsel_core start stop ctrl vbp vbn q0 q1 q2 q3 q4 q5 q6 vdd vdd_tap vss
* ring
xe0 t6 ctrl start t0 vdd vss lapsel_ornand lg=0.15 wn=0.84 wpb=3.0 wpa=2.0
xe1 t0 t1 vbp vbn vdd vss lapsel_dtc_inv
xe2 t6 ctrl_b t1 t2 vdd vss lapsel_ornand lg=0.15 wn=1.1 wpb=0.6 wpa=2.6
xe3 t2 t3 vdd vss lapsel_ring_inv
xe4 t3 t4 vdd vss lapsel_ring_inv
xe5 t4 t5 vdd vss lapsel_ring_inv
xe6 t5 t6 vdd vss lapsel_ring_inv

* ctrl inverter
xpc ctrl_b ctrl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc ctrl_b ctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap latches
xl0 t0 stop q0 vdd_tap vss lapsel_tap_latch
xl1 t1 stop q1 vdd_tap vss lapsel_tap_latch
xl2 t2 stop q2 vdd_tap vss lapsel_tap_latch
xl3 t3 stop q3 vdd_tap vss lapsel_tap_latch
xl4 t4 stop q4 vdd_tap vss lapsel_tap_latch
xl5 t5 stop q5 vdd_tap vss lapsel_tap_latch
xl6 t6 stop q6 vdd_tap vss lapsel_tap_latch
.ends lapsel_core
