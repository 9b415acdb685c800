* Lapsel OR-NAND selector (e0, e2): y = !((a1 | a2) & b)
* lg and the widths are set per instance: e0 is the strong start element, e2 a loop element.
.subckt lapsel_ornand a1 a2 b y vdd vss lg=0.15 wn=0.84 wpb=1.0 wpa=2.0
* pull-down: b in series with a1 || a2, stack of two so doubled width
xnb y b nb vss sky130_fd_pr__nfet_01v8 w={wn} l={lg} ad={wn*0.29} as=0.1 pd={2*wn+0.58} ps=0.5
xna1 nb a1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lg} ad=0.1 as={wn*0.29} pd=0.5 ps={2*wn+0.58}
xna2 nb a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lg} ad=0.1 as={wn*0.29} pd=0.5 ps={2*wn+0.58}
* pull-up: b alone, a1-a2 stack doubled
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wpb} l={lg} ad={wpb*0.29} as={wpb*0.29} pd={2*wpb+0.58} ps={2*wpb+0.58}
xpa1 pa a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wpa} l={lg} ad=0.2 as={wpa*0.29} pd=0.4 ps={2*wpa+0.58}
xpa2 y a2 pa vdd sky130_fd_pr__pfet_01v8_hvt w={wpa} l={lg} ad={wpa*0.29} as=0.2 pd={2*wpa+0.58} ps=0.4
.ends lapsel_ornand
