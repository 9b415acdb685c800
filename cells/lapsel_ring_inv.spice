* Lapsel ring inverter (e3 to e6)
.subckt lapsel_ring_inv a y vdd vss
* sized against the drawn wiring: the extracted measurement loop is 1.29 ns at ss_cold,
* above the 1.25 ns that the counter needs
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends lapsel_ring_inv
