* Lapsel tap latch: transparent while stop is low, holds from stop rising
* Inverter then transmission gate at the input, with both clock phases made inside from stop: the slow
* shared stop wire would otherwise close the nmos and pmos far apart and skew
* the rising and falling capture by more than one element.
* The hold loop (x, xb) carries no pin load beyond the output NAND's gate, so it
* regenerates from x when stop rises.
* The output is a NAND of x and g. With g on the latch's own clk, q rests high while the ring
* runs and shows the tap once the latch holds, so neither the tap pin nor the stop net moves
* with the ring and q switches only after x is decided. With g on vdd, q follows the tap
* (latch 6 clocks the counter).
.subckt lapsel_tap_latch d stop g q clk vdd vss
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

* output NAND, drives the pin or the counter clock
xpo q x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno q x ng vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with xng, pulls down as a 0.42 um device, so q6's low pulse stays wide enough to clock the counter at ss_cold
xpg q g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls q up once the latch reopens
xng ng g vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide, since g does not toggle while the ring runs
.ends lapsel_tap_latch
