* Lapsel OR-NAND selector (e0, e2): y = !((a1 | a2) & b)
* lg sets the channel length: 0.25 for e2 so it matches the loop inverters,
* 0.15 for e0, which must stay under 85 ps at ss
.subckt lapsel_ornand a1 a2 b y vdd vss lg=0.25
* pull-down: b in series with a1 || a2, stack of two so doubled width
xnb y b nb vss sky130_fd_pr__nfet_01v8 w=0.84 l={lg} ad=0.2436 as=0.1 pd=2.26 ps=0.5
xna1 nb a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l={lg} ad=0.1 as=0.2436 pd=0.5 ps=2.26
xna2 nb a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l={lg} ad=0.1 as=0.2436 pd=0.5 ps=2.26
* pull-up: b wide for e0's rising output, a1-a2 stack doubled
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l={lg} ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa1 pa a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l={lg} ad=0.2 as=0.58 pd=0.4 ps=4.58
xpa2 y a2 pa vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l={lg} ad=0.58 as=0.2 pd=4.58 ps=0.4
.ends lapsel_ornand
