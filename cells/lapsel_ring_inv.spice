* Lapsel ring inverter (e3 to e6)
.subckt lapsel_ring_inv a y vdd vss
* long channel slows the loop to 1.2 ns at ss with little gate charge
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lapsel_ring_inv
