* Lapsel ring inverter (e3 to e6)
.subckt lapsel_ring_inv a y vdd vss
* width sets the measurement loop near 1.25 ns at ss_hot, above the counter's 1.21 ns
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.16 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.16 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
.ends lapsel_ring_inv
