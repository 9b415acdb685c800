* Lapsel PMOS starve DAC
.subckt lapsel_dac_p code0 code1 code2 code3 code4 code5 code6 code7 en nbias vbp vdd vss

* enable
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* unit sinks and switches
* One device per group, nf = units. The switches take the code directly and the offset switch is held on.
xuo uo nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=255 mult=255 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ offset, 255 units, 0.42/1 each
xso vbp vdd uo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=255 mult=255 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu0 u0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0, 2 units, 0.42/1 each
xs0 vbp code0 u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu1 u1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1, 4 units, 0.42/1 each
xs1 vbp code1 u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu2 u2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 8 units, 0.42/1 each
xs2 vbp code2 u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu3 u3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 16 units, 0.42/1 each
xs3 vbp code3 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu4 u4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 4, 32 units, 0.42/1 each
xs4 vbp code4 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu5 u5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 5, 64 units, 0.42/1 each
xs5 vbp code5 u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu6 u6 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 6, 128 units, 0.42/1 each
xs6 vbp code6 u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu7 u7 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 7, 256 units, 0.42/1 each
xs7 vbp code7 u7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C

* diode and enable
xd dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.0 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the DTC starve pmos holds six of these units; low Vt leaves vbp high for the sinks
xen vbp en_b dp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, it conducts with its source only about 1 V up
xpd vbp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbp to vss while en is low
.ends
