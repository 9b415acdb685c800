* Lapsel bias reference
* Each master carries the sum of an nmos-tracking and a pmos-tracking current, so the
* unit current follows the ring's mean drive: either alone over- or under-tracks the
* slow corners by 20 to 40%. The long devices have their gates at a rail, as in an inverter.
.subckt lapsel_reference en pbias nbias vdd vss

* enable
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Each long device is a stack of two, which halves its current for power: one device of
* twice the length fails the model check at ss.

* nmos-tracking current, 2 uA at tt, into the dac_n master
xmn pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=234 mult=234 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 234 dac_n units: the stack passes 2% over half, so each unit keeps half its former 36 nA
xln pbias en ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 uA at tt, stacked
xln_s ln en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xpu pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds pbias at vdd while en is low

* pmos-tracking current, 2 uA at tt, into the dac_p master
* At W = 0.42 the hvt model fails its check at ss for most L above 7, so the device is 1 um wide.
xlp nbias en_b lp vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA at tt, stacked
xlp_s lp en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xmp nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=230 mult=230 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 230 dac_p units: the stacked pmos passes 2 to 5% over half (most at ff_cold), so the units keep the former falling range
xpd nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nbias at vss while en is low

* replica of the nmos-tracking current, added to nbias
xln2 pn en ln2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xln
xln2_s ln2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xdn2 pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror master
xcn2 nbias pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=30 mult=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 1.5:1, so dac_p gets 60% nmos-tracking current and falls less when hot
xun2 pn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while en is low

* replica of the pmos-tracking current, added to pbias
xlp2 pp en_b lp2 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xlp
xlp2_s lp2 en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xdp2 pp pp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror master
xcp2 pbias pp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 1:1
xdw2 pp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while en is low
.ends
