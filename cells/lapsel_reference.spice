* Lapsel bias reference
.subckt lapsel_reference en pbias nbias vdd vss

* enable
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* N branch, 100 units
* The nfet has its gate at vdd, so its drive follows the ring's NMOS over process, supply and temperature.
xmn pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 100 fingers of the dac_n unit
xln pbias en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 uA at tt; at L = 20 the model check fails at ss
xpu pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds pbias at vdd while en is low

* P branch, 100 units
* hvt as in the ring's PMOS. At W = 0.42 the hvt model fails its check at ss for most L above 7, so the device is 1 um wide.
xlp nbias en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at tt
xmp nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 100 fingers of the dac_p unit
xpd nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nbias at vss while en is low
.ends
