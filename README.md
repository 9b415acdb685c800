# Lapsel

Lapsel is a time-to-digital converter for on-chip path-delay test, built on the SKY130 1.8 V
devices. A start edge launches an edge round a ring of seven inverting elements; a stop edge makes
seven tap latches hold the ring's nodes, and a ripple counter has counted the ring periods. The
code (N, m) is the loops and the elements passed in the last one. One element is a
current-starved DTC inverter whose two bias voltages come from 8-bit current DACs, so its delay
moves in steps far finer than a tester's clock. That is what lets a tester calibrate every
element to a few picoseconds, as in R. Cui and K. Namba, "A Calibration Technique for DVMC with
Delay Time Controllable Inverter" (Sections 3.2 to 3.4).

Every analog block is transistors. The core (ring, selectors, tap latches and ctrl inverter) is
drawn by one Magic script from the kit's device generators, and every bench simulates its
extracted netlist (capacitance only) in place; the input buffers, reference and DACs are
schematic. The real-number model, the calibration, the counter's own benches and flow and the
datasheet are still to come (see `signoff/pending`).

## Block diagram

```
               fb, ctrl          vbp, vbn          fb, ctrl_b
                  |                 |                  |
 start -[in_buf]-> e0 OAI21 -t0-> e1 DTC -t1-> e2 OAI21 -t2-> e3 -t3-> e4 -t4-> e5 -t5-> e6 -t6-+
                   (B input)                   (B input)                                 fb <--+
 ctrl -[in_buf]-> ctrl, ctrl_b (inverter in the core)
 code_p[7:0] -> dac_p: Iu(255 + 2 code_p) -> diode pmos -> vbp
 code_n[7:0] -> dac_n: Iu(255 + 2 code_n) -> diode nmos -> vbn
 en -> reference (Iu) -> both DACs
 t0..t6 -> seven tap latches <-[in_buf]- stop            latches -> tap[6:0]
 latch 6 output, falling edges -> counter <- clear        counter -> count[5:0]
```

In full-loop mode (ctrl = 0) the loop is e0 to e6 with the DTC inside. In measurement mode
(ctrl = 1) the start edge passes e0 and e1 once and then runs round e2 to e6. With start low every
node rests (t0 = 1, t1 = 0, t2 = 1, ..., t6 = 1), so the ring starts on the first start edge in
both modes.

| block | file | what it is |
|---|---|---|
| in_buf | `cells/lapsel_in_buf.spice` | two inverters, on start, stop and ctrl |
| ornand | `cells/lapsel_ornand.spice` | OAI21 selector, e0 (strong B pull-up) and e2 (small B pull-up, to keep t1 light) |
| dtc_inv | `cells/lapsel_dtc_inv.spice` | current-starved inverter, six starve units a side of the DAC diodes' 0.5/1.0 unit |
| ring_inv | `cells/lapsel_ring_inv.spice` | loop inverter, e3 to e6 |
| tap_latch | `cells/lapsel_tap_latch.spice` | inverter, transmission gate, local two-phase clock |
| reference | `cells/lapsel_reference.spice` | unit currents (about 35 nA for dac_n, 45 nA for dac_p at tt) from long devices with gates at a rail |
| dac_p, dac_n | `cells/lapsel_dac_p.spice`, `cells/lapsel_dac_n.spice` | 255 offset units plus 2 to 256 switched units into a diode |
| core | `cells/lapsel_core.spice`, `layout/lapsel_core.tcl` | ring, latches, ctrl inverter; drawn and extracted |
| counter | `rtl/lapsel_counter.sv` | six toggle stages, falling edges of latched t6 |
| lapsel | `cells/lapsel.spice` | the top |

The counter is synthesised to sky130_fd_sc_hd by `scripts/counter_netlist.tcl` (every stage a
dfrbp_1 with Q_N on D, stage 0 clocked through a clock inverter, stages 1 to 5 from the previous
Q_N), and its netlist of kit cells (`cells/lapsel_counter.spice`, generated, checked against a
fresh build in CI) is simulated inside the top.

## Layout

![core layout](doc/lapsel_core_layout.png)

`make layout` runs `layout/lapsel_core.tcl` in Magic and writes the core into `build/layout`.
The ring is folded into a U so that t6 returns in one short hop: the DTC, e0, e2 and e3 on top,
e6 to e4 below, back to back on one vdd rail and one well. Latches 0 to 3 sit above and 6 to 4
below, each across a vss rail from its node with its input inverter nearest the node, in wells
of their own on vdd_tap. stop comes from one spine with equal taps to the seven latches, and the
DTC's starve devices are arrays of the DAC diodes' unit with a dummy at each end. Device sizes
sit in the `size` and `starve` tables at the top of the script and must follow the cells.
`signoff/lapsel_core.toml` holds DRC, LVS, one row on the core alone and the planted layout
fault; `make layout-plot` redraws the picture.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vdd_tap, vdd_count, vdd_bias | supply | more pins of the vdd domain (latches, counter, reference and DACs), tied by the user; they are apart so the power bench can read each part |
| start | input | rising edge launches the ring; low stops and rests it |
| stop | input | low: latches transparent; rising edge: latches hold |
| ctrl | input | 0 full-loop mode, 1 measurement mode; change only while start is low |
| code_p[7:0], code_n[7:0] | input | DAC codes; static during a conversion, and 500 ns before start after a change |
| en | input | 1 enables reference and DACs, 1 us before the first start; 0 turns every bias current off and makes the DTC a plain inverter |
| clear | input | 1 clears the counter; release it after stop is low and the ring rests, one ring period before start |
| tap[6:0] | output | latched t0..t6 |
| count[5:0] | output | falling edges of latched t6; valid 10 ns after stop |

A conversion is: set ctrl, en and the codes; lower stop and start; pulse clear; raise start;
raise stop after the interval; read tap and count. `scripts/decode.tcl` turns taps and count into
(N, m), and flags codes whose edge lay at e6, where latch 6 can resolve late.
`scripts/predict.tcl` gives the interval of a code from block delays.

## Results

All figures are from `bash .ci/run` in a clean clone, whose `signoff run` simulates the top with
the extracted core in place (input buffers, reference and DACs schematic; signoff prints the
rows as met on the schematic for that reason). Worst over tt, ss_hot, ss_cold and ff_cold unless
a corner is named; mismatch is 30 fixed-seed samples at tt. The run is the clean-clone run at commit 8fe4dd8. Since then the convert bench
searches the capture paths in each mode and runs a deck again with a 2 ps maximum step when
ngspice stops on a time-step failure. `signoff sim signoff/lapsel.toml convert` with those
changes met every convert row at ss_hot (code at 800 ps 1 element off in measurement mode, 0 in
full-loop mode, 16 loops 1 and 0, clock margin 33.0 ps) and at ss_cold all but the 16-loop
measurement-mode row, which still reads 2 elements late. The clean-clone CI run of 5269b48 gave
the same convert figures (tt and ff_cold all 0, clock margin 218.7 and 16.2 ps); the table below
still holds the 8fe4dd8 figures for the other rows. A third power mend (gated tap outputs and
halved bias currents, branch quiet-taps) met the power row at 0.778 mW in the clean-clone run of
727be83 but read a bubble at ss_hot and was withdrawn (see `doc/design_notes.md`).

| row | limit | result | where | status |
|---|---|---|---|---|
| mean element delay, measurement mode, codes 128 (extracted) | at most 150 ps | 143.5 ps (tt 87.1) | ss_cold | met |
| DTC range over mean, rising input (code_n) | at least 1.2 | 1.44 | ff_cold | met |
| DTC range over mean, falling input (code_p) | at least 1.2 | 1.25 | ff_cold | met |
| rising range, mismatch | at least 1.2 | 1.32 | tt sample 16 | met |
| falling range, mismatch | at least 1.2 | 1.53 | tt sample 7 | met |
| largest DTC step, rising input | at most 4 ps | 3.19 ps | ss_cold | met |
| largest DTC step, falling input | at most 4 ps | 3.71 ps | ss_cold | met |
| code at 800 ps, typical, both modes | exact | 0 elements off | tt | met |
| code at 800 ps, both modes | within 1 element | 1 (full-loop) | ss_cold | met at tt, ss_cold, ff_cold; ss_hot 1, met since (see above) |
| code near 16 loops, measurement mode | within 1 element | 2 (0 at tt and ff_cold) | ss_cold | missed, pending |
| code near 16 loops, full-loop mode | within 1 element | 1 | ss_cold | met at tt, ss_cold, ff_cold; ss_hot 0, met since |
| ring starts on the first start edge | 0 missed modes | 0 | tt, ss_cold, ff_cold | ss_hot 0, met since |
| counter clock margin | at least 0 ps | 16.2 ps | ff_cold | ss_hot 33.0 ps, met since |
| average power, ring running, codes 128 | at most 0.8 mW | 0.895 mW | tt | missed, pending |
| bias settling after en (project row) | at most 1000 ns | 329 ns | ss_cold | met |
| bias settling after a code step (project row) | at most 500 ns | 133 ns | ss_hot | met |
| ring rests after en and start fall (project row) | 0 moving nodes | 0 | all corners | met |
| ring comes up at rest after a supply ramp with en low (project row) | 0 wrong nodes | 0 | all corners | met |
| core alone, mean element delay (`signoff/lapsel_core.toml`, extracted) | at most 150 ps | 143.4 ps (tt 87.0), from the clean-clone run at 2594b76, whose core was the same | ss_cold | met |
| model, agreement and counter rows | | not built yet | | pending |

Per corner, from the same run (ring and dtc_range benches):

| corner | mean element delay | loop period | range ratio rise / fall |
|---|---|---|---|
| tt | 87.1 ps | 799 ps | 1.59 / 1.72 |
| ss_hot | 129.6 ps | 1172 ps | 1.48 / 1.80 |
| ss_cold | 143.5 ps | 1256 ps | 1.80 / 2.09 |
| ff_cold | 63.4 ps | 596 ps | 1.44 / 1.25 |

The mean element delay misses the plan's aim of 142.5 ps at ss_cold by 1 ps, and the falling
ratio leaves the plan's window of 1.45 to 2.0 at ff_cold and ss_cold (see `doc/design_notes.md`).
Power at tt splits as ring and buffers 245 uW, latches 389 uW, counter 138 uW, reference and
DACs 122 uW; the unit current is 35.7 nA (dac_n) and 46.6 nA (dac_p) at tt. The counter's
pre-route slack at the periods of `rtl/lapsel_counter_clock.tcl` is 5 ps (ss_100C_1v60), 6 ps
(ss_n40C_1v60) and 227 ps (ff_n40C_1v95), `make counter-sta` (`doc/runs/counter_sta.txt`).

## Use

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Yosys with read_slang, tclsh
with tcllib, OpenSTA for the counter's timing run, and `signoff`, the sign-off tool installed on
the machine. Only a run whose last line is SIGNOFF PASS is signed off. This step is not signed
off: its open items, each with its reason, are listed in `signoff/pending`.

```
make test                      # Tcl tests, counter build and check, layout, signoff runs, pending list
make layout                    # the core, drawn by Magic into build/layout
make measure INTERVAL=800p     # one interval at tt on transistors: code and predicted interval
make counter-sta               # the counter's pre-route timing at three Liberty corners
```

Longer runs, kept out of CI, record their output in `doc/runs/`. `make range-sweep` converts 20
intervals a mode spread over the counter's range at tt and prints each code error.
`make carry-sweep CORNER=ss_cold` steps stop by 1 ps across the 32nd fall of t6, where the count
goes from 31 to 32. `make dr4-sweep` steps stop by 1 ps across a code boundary near 800 ps and
`make dr8-sweep` by 2 ps across the first t6 edge. `make dr9-timing` runs the whole sign-off on
two cores. `doc/design_review.rst` has the review's cases and where each is covered, and
`doc/design_notes.md` the failures met on the way.
