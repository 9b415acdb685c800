* Lapsel DTC inverter (e1), current-starved
* Each starve device repeats the unit of its DAC diode, which holds four: the pmos
* carries 1.5 times the dac_p current, the nmos 1.5 times the dac_n current.
* m with a matching mult keeps the kit's mismatch right for the parallel copies.
.subckt lapsel_dtc_inv a y vbp vbn vdd vss
* starve pmos, sets the rising output (code_p); the long unit keeps it out of deep weak inversion when hot
xps sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.0 m=6 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switches, short channel; wider ones add more to t1 than they take from d0
xpw y a sp vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnw y a sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starve nmos, sets the falling output (code_n); long unit for matching against the diode
xns sn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=6 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lapsel_dtc_inv
