* Lapsel NMOS starve DAC
.subckt lapsel_dac_n code0 code1 code2 code3 code4 code5 code6 code7 en pbias vbn vdd vss

* switch drive
xinvp0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp4 code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp5 code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn5 code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp6 code6_b code6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn6 code6_b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp7 code7_b code7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn7 code7_b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* unit sources and switches
* One device per group, nf = units. Each switch has its gate low when on and cascodes its group,
* so the unit drains stay put as vbn moves with the code. The offset switch is held on.
xuo uo pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=255 mult=255 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ offset, 255 units, 0.42/1 each
xso vbn vss uo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=255 mult=255 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu0 u0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0, 2 units, 0.42/1 each
xs0 vbn code0_b u0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu1 u1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1, 4 units, 0.42/1 each
xs1 vbn code1_b u1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu2 u2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 8 units, 0.42/1 each
xs2 vbn code2_b u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu3 u3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 16 units, 0.42/1 each
xs3 vbn code3_b u3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu4 u4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 4, 32 units, 0.42/1 each
xs4 vbn code4_b u4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu5 u5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 5, 64 units, 0.42/1 each
xs5 vbn code5_b u5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu6 u6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 6, 128 units, 0.42/1 each
xs6 vbn code6_b u6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C
xu7 u7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 7, 256 units, 0.42/1 each
xs7 vbn code7_b u7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 keeps the off leakage low at 125 C

* diode and enable
xd dn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four DTC starve units; the DTC starve nmos holds six
xen vbn en dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at 60 uA (ff, code 255)
xpu vbn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ vbn to vdd while en is low
.ends
