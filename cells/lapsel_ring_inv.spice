* Lapsel ring inverter (e3 to e6)
.subckt lapsel_ring_inv a y vdd vss
* sized against the drawn wiring: the extracted measurement loop is 1.29 ns at ss_cold,
* above the 1.25 ns that the counter needs
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends lapsel_ring_inv
