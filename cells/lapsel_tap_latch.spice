* Lapsel tap latch: transparent while stop is low, holds from stop rising
* Inverter then transmission gate at the input, with both clock phases made inside from stop: the slow
* shared stop wire would otherwise close the nmos and pmos far apart and skew
* the rising and falling capture by more than one element.
* The hold loop (x, xb) carries no pin load beyond the tap buffer's gate, so it
* regenerates from x when stop rises.
.subckt lapsel_tap_latch d stop q vdd vss
* local clock, two inverters
xpc clkb stop vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc clkb stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage sized up so clk trails clkb little
xpd clk clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnd clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input inverter, so the ring node sees two small gates and none of the latch
xpi dn d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input gate, minimum
xpt x clk dn vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt x clkb dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold loop, minimum
xpf xb x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk1 pk xb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xpk2 x clkb pk vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xnk2 x clk nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xnk1 nk xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7

* tap buffer, drives the pin or the counter clock
xpo q x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lapsel_tap_latch
