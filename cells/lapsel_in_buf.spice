* Lapsel input buffer (start, stop, ctrl)
.subckt lapsel_in_buf a y vdd vss
* first stage: small pin load
xp1 n a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage: fanout of four, drives seven latch clocks and the stop wire
xp2 y n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2 y n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends lapsel_in_buf
