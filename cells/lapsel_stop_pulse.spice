* Lapsel stop pulse: hold for latches 0 to 5, hold6 for latch 6
.subckt lapsel_stop_pulse stop hold hold6 vdd_tap vss
* delay chain
* The window is set here, by the length of the first two stages. At 0.3 um a
* latch whose x must rise through the transmission gate at ss_cold still has x
* past 75% and xb regenerated when it closes; 0.24 um leaves xb at mid-rail.
xp1 s1 stop vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 s1 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 s2 s1 vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* last stage drives the B gates of both NANDs; its nmos sets the closing edge
xp3 stop_late_b s2 vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn3 stop_late_b s2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* hold = NAND(stop, stop_late_b), three legs for six latch clocks and the trunks
* nmos legs at the row's widest, so hold falls fully before the latches open
xnb1 hold stop_late_b hold_nb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb2 hold stop_late_b hold_nb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb3 hold stop_late_b hold_nb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna1 hold_nb stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna2 hold_nb stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna3 hold_nb stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* closing edge, three 1.68 um fingers: one wide device is slow at ff_cold against hold6
xpb1 hold stop_late_b vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb2 hold stop_late_b vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb3 hold stop_late_b vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* only keeps hold high after the window, minimum
xpa hold stop vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold6 = NAND(vdd_tap, stop_late_b), the same gate with one leg for one latch clock
xnb6 hold6 stop_late_b hold6_nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna6 hold6_nb vdd_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sized so hold6 rises with hold, against one clock input and a short track
xpb6 hold6 stop_late_b vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa6 hold6 vdd_tap vdd_tap vdd_tap sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lapsel_stop_pulse
