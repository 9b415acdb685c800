* Lapsel tap latch: transparent while stop is low, holds from stop rising
.subckt lapsel_tap_latch d stop q vdd vss
* local clock, two inverters
* Both phases are made here from stop: the slow shared stop wire would otherwise close the
* nmos and pmos of the input gate far apart.
xpc clkb stop vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc clkb stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage sized up so clk trails clkb little
xpd clk clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnd clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input inverter at the node, the node's only load from the latch
* It drives nothing but the second inverter. One inverter driving the run to the latch lagged
* its node by 160 to 590 ps at ss_hot, and its capture path moved with the node's slew (the
* DTC's t1, e2's B arc in full-loop mode) by up to 250 ps, enough to invert the windows of e2
* and e4.
xpi n1 d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter beside it drives the run, the input gate and x; at half this size dn
* rose too slowly at ss_cold and the windows of rising nodes went negative
xpi2 dn n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xni2 dn n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input gate
* A rising dn passes the pmos, which clk closes one inverter after clkb closes the nmos, so
* rising nodes are taken later than falling ones. The wide nmos and minimum hvt pmos hold that
* under 30 ps at every corner; a standard-Vt pmos left 60 to 70 ps at ss_hot on the drawn
* core, and the window of e4 on a falling input closed to 11 ps.
xpt x clk dn vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt x clkb dn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* hold loop; xb's wider pmos puts its trip point near mid-rail
xpf xb x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk1 pk xb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xpk2 x clkb pk vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xnk2 x clk nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xnk1 nk xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7

* tap buffer on xb, so that x carries only the hold loop; drives the pin or the counter clock
xpo q xb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno q xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lapsel_tap_latch
