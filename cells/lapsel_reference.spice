* Lapsel bias reference
* Each master carries the sum of an nmos-tracking and a pmos-tracking current, so the
* unit current follows the ring's mean drive: either alone over- or under-tracks the
* slow corners by 20 to 40%. The long devices have their gates at a rail, as in an inverter.
.subckt lapsel_reference en pbias nbias vdd vss

* enable
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* nmos-tracking current, 4 uA at tt, into the dac_n master
xmn pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=230 mult=230 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 230 dac_n units: 35 nA each from 8 uA
xln pbias en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 uA at tt; at L = 20 the model check fails at ss
xpu pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds pbias at vdd while en is low

* pmos-tracking current, 2 uA at tt, into the dac_p master
* At W = 0.42 the hvt model fails its check at ss for most L above 7, so the devices are 1 um wide.
* The dac_p master takes only about a fifth of its current from this side: the pmos-tracking
* current rises most towards ff at 1.98 V, where the falling-input range is least.
xlp xlpm en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, 2 uA at tt
xlpb nbias en_b xlpm vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of the stack
xmp nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=224 mult=224 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 224 dac_p units: 41 nA each from 9.1 uA
xpd nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nbias at vss while en is low

* replica of the nmos-tracking current, added to nbias
xln2 pn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xln
xdn2 pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror master; L = 4 keeps it out of weak inversion, where its offset moved the dac_p current by 2.5%
xcn2 nbias pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=40 mult=40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 2:1, so dac_p gets 78% nmos-tracking current
xun2 pn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while en is low

* replica of the pmos-tracking current, added to pbias
xlp2 pp en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at tt
xdp2 pp pp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror master
xcp2 pbias pp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 1:1
xdw2 pp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while en is low
.ends
