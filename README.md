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
schematic. A timed real-number model in SystemVerilog, built from block delays that its bench
measures on the extracted core in place at each corner, carries the reference's two-step
calibration, which is product code in Tcl that a tester would run the same way on silicon. The
counter has its own Icarus benches and goes through the kit's stock OpenROAD flow. The
datasheet is `doc/datasheet.md`.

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
| tap_latch | `cells/lapsel_tap_latch.spice` | two input inverters, transmission gate, local two-phase clock |
| reference | `cells/lapsel_reference.spice` | unit currents (35.7 nA for dac_n, 42.7 nA for dac_p at tt, bias bench of the CI run of 96864a9) from long devices with gates at a rail |
| dac_p, dac_n | `cells/lapsel_dac_p.spice`, `cells/lapsel_dac_n.spice` | 255 offset units plus 2 to 256 switched units into a diode |
| core | `cells/lapsel_core.spice`, `layout/lapsel_core.tcl` | ring, latches, ctrl inverter; drawn and extracted |
| counter | `rtl/lapsel_counter.sv` | six toggle stages, falling edges of latched t6 |
| lapsel | `cells/lapsel.spice` | the top |
| model | `rtl/lapsel_model.sv`, `rtl/lapsel_model_tb.sv`, `scripts/model.tcl` | timed real-number model, its Icarus conversion server and Tcl wrapper |
| calibration | `scripts/calibrate.tcl` | the two-step calibration of Sections 3.4.1 and 3.4.2 on any converter |
| characterisation | `scripts/characterise.tcl` | ring arcs, capture paths and the DTC table in place, shared by the convert, model, agreement and DTC step benches |

The counter is synthesised to sky130_fd_sc_hd by `scripts/counter_netlist.tcl` (every stage a
dfrbp_1 with Q_N on D, stage 0 clocked through a clock inverter, stage 1 from stage 0's Q through
another, stages 2 to 5 from the previous Q_N), and its netlist of kit cells
(`cells/lapsel_counter.spice`, generated, checked against a fresh build in CI) is simulated
inside the top. `scripts/counter_flow.tcl` places and routes that netlist with the stock flow and
times it with OpenSTA at the three Liberty corners of `rtl/lapsel_counter_clock.tcl`, with the
clocks of `rtl/lapsel_counter_clocks.tcl`.

## Layout

![core layout](doc/lapsel_core_layout.png)

`make layout` runs `layout/lapsel_core.tcl` in Magic and writes the core into `build/layout`. The
ring is folded into a U so that t6 returns in one short hop: the DTC, e0, e2 and e3 on top, e6 to
e4 below, back to back on one vdd rail and one well. Latches 0 to 3 sit above and 6 to 4 below,
each across a vss rail from its node with its two input inverters nearest the node, in wells of
their own on vdd_tap. The inner latches' dn runs on over their own latch as far as the outer
latches' dn runs over them, so every dn carries about the same wire. stop comes from one spine
with equal taps to the seven latches, and the DTC's starve devices are arrays of the DAC diodes'
unit with a dummy at each end. Device sizes sit in the `size` and `starve` tables at the top of
the script and must follow the cells. `signoff/lapsel_core.toml` holds DRC, LVS, one row on the
core alone and the planted layout fault; `make layout-plot` redraws the picture.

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
| clear | input | 1 for at least 1 ns clears the counter (asynchronous); release it after stop is low and the ring rests, one ring period before start |
| tap[6:0] | output | latched t0..t6 |
| count[5:0] | output | falling edges of latched t6; valid 10 ns after stop |

A conversion is: set ctrl, en and the codes; lower stop and start; pulse clear for at least 1 ns;
raise start; raise stop after the interval; read tap and count. `scripts/decode.tcl` turns taps
and count into (N, m), and flags codes whose edge lay at e6, where latch 6 can resolve late.
`scripts/predict.tcl` gives the interval of a code from block delays.

## Results

Every figure here is from `bash .ci/run` in a clean clone of commit 96864a9 (102.8 minutes on 8
cores), whose `signoff run` simulates the top with the extracted core in place. The input
buffers, reference and DACs are schematic, so signoff prints those rows as met on the schematic.
The model rows are the timed model built from that bench's own characterisation of the extracted
core at the corner. Worst over tt, ss_hot, ss_cold and ff_cold unless a corner is named; mismatch
is 30 fixed-seed samples at tt, and at ff, 1.98 V, -40 and 125 C for the two fast-corner rows.

| row | limit | result | where | status |
|---|---|---|---|---|
| mean element delay, measurement mode, codes 128 | at most 150 ps | 147.6 ps (tt 87.3) | ss_cold | met |
| DTC range over mean, rising input (code_n), other code 128 | at least 1.2 | 1.43 | ff_cold | met |
| DTC range over mean, falling input (code_p), other code 128 | at least 1.2 | 1.39 | ff_cold | met |
| rising range, mismatch | at least 1.2 | 1.35 | tt sample 28 | met |
| falling range, mismatch | at least 1.2 | 1.78 | tt sample 4 | met |
| rising range, mismatch at ff, 1.98 V, -40 and 125 C (project row) | at least 1.2 | 1.23 | -40 C sample 20 | met |
| falling range, mismatch at ff, 1.98 V, -40 and 125 C (project row) | at least 1.2 | 1.26 | -40 C sample 4 | met |
| largest DTC step, rising input | at most 4 ps | 3.25 ps | ss_cold | met |
| largest DTC step, falling input | at most 4 ps | 3.81 ps | ss_cold | met |
| code at 800 ps, typical, both modes | exact | 0 elements off | tt | met |
| code at 800 ps, measurement mode | within 1 element | 0 | all corners | met |
| code at 800 ps, full-loop mode | within 1 element | 0 | all corners | met |
| code near 16 loops, measurement mode | within 1 element | 0 | all corners | met |
| code near 16 loops, full-loop mode | within 1 element | 0 | all corners | met |
| ring starts on the first start edge | 0 missed modes | 0 | all corners | met |
| counter clock margin | at least 0 ps | 24.4 ps | ff_cold | met |
| average power, ring running, codes 128 | at most 0.8 mW | 1.147 mW | tt | missed, pending |
| calibration error per element (model) | at most 5 ps (stretch 2) | 0.162 ps | ff_cold | met |
| interval error after calibration, 500 to 1000 ps (model, stretch) | at most 5 ps | 0.150 ps | ff_cold | met |
| model against the extracted ring, mean element delay | at most 5 % | 0.316 % | ss_hot | met |
| counter bench, failures | 0 | 0 | Icarus | met |
| counter reset, unknown outputs | 0 | 0 | Icarus | met |
| counter flow, derate | at least 5 % | 5 % | stock flow | met |
| counter setup slack, slow corners | at least 0 | 18.0 ps (ss_100C_1v60; ss_n40C_1v60 19.2 ps) | routed | met |
| counter hold slack, slow corners | at least 0 | 847.5 ps | routed | met |
| counter setup slack, fast corner | at least 0 | 232.3 ps | routed | met |
| counter hold slack, fast corner | at least 0 | 257.1 ps | routed | met |
| counter route violations | 0 | 0 | routed | met |
| bias settling after en (project row) | at most 1000 ns | 452 ns | ss_hot | met |
| bias settling after a code step (project row) | at most 500 ns | 143 ns | ss_hot | met |
| DTC delay 500 ns after a full code step (project row) | at most 0.145 ps | 0.0005 ps | tt | met |
| DTC range in the code-step runs, falling / rising (project rows) | at least 50 ps | 91.4 / 57.1 ps | ff_cold | met |
| ring rests after en and start fall (project row) | 0 moving nodes | 0 | all corners | met |
| DTC inverts with every bias current off (project row) | 1 | 1 | all corners | met |
| ring comes up at rest after a supply ramp with en low (project row) | 0 wrong nodes | 0 | all corners | met |
| core alone, mean element delay (`signoff/lapsel_core.toml`, extracted) | at most 150 ps | 147.1 ps (tt 87.5) | ss_cold | met |

`signoff run signoff/lapsel.toml` ended SIGNOFF OPEN (35 of 36 rows met, the three planted faults
caught) and `signoff run signoff/lapsel_core.toml` SIGNOFF PASS (DRC, LVS, extraction, the row
and its planted fault).

Per corner, from the same run. The smallest window is the narrowest code window over the first
two loops of either mode, an element's effective delay (its own delay plus the capture path of
the latch before it less its own), over the mean element delay:

| corner | mean element delay | loop period (meas.) | range ratio rise / fall | largest step rise / fall | smallest window | calibration error | interval error | model agreement | clock margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 87.3 ps | 809 ps | 1.60 / 1.96 | 1.73 / 2.22 ps | 0.345 | 0.069 ps | 0.080 ps | 0.262 % | 228.7 ps |
| ss_hot | 130.6 ps | 1186 ps | 1.48 / 2.14 | 2.34 / 3.45 ps | 0.419 | 0.064 ps | 0.070 ps | 0.316 % | 46.7 ps |
| ss_cold | 147.6 ps | 1272 ps | 1.78 / 2.08 | 3.25 / 3.81 ps | 0.301 | 0.090 ps | 0.065 ps | 0.260 % | 50.1 ps |
| ff_cold | 64.5 ps | 604 ps | 1.43 / 1.39 | 1.16 / 1.30 ps | 0.317 | 0.162 ps | 0.150 ps | 0.182 % | 24.4 ps |

Every code window is positive with margin at every corner, in both modes, so no interval reads
a bubble and the calibration brackets every boundary. Each tap latch has two input inverters:
the first loads the node and drives only the second, so the latch takes a slow node (the DTC's
t1, or t2 through e2's B arc in full-loop mode) about as late after its mid-rail crossing as a
fast one. With a single input inverter the smallest window was -0.478 of the mean element delay
at ss_hot, where the full-loop conversion near 800 ps read a bubble (design notes, tap latch
capture paths).

The dac_p master takes about four fifths of its current from the reference's nmos-tracking
side, since the pmos-tracking current grows fastest towards ff at 1.98 V, and its pmos mirror
runs at L = 4 out of weak inversion; with that the falling DTC range holds under mismatch at ff,
1.98 V, -40 and 125 C (design notes, falling range under mismatch at the fast corner).

Power at tt splits as ring and buffers 246 uW, latches 641 uW, counter 143 uW, reference and DACs
117 uW. The two-inverter latches cost 0.25 mW over the single-inverter ones, and the row stays in
`signoff/pending`. The counter's pre-route slack is in `doc/runs/counter_sta.txt` (`make
counter-sta`). At tt, `make calibrate` on the tree of commit 96864a9 found the same calibration as
the CI run (`doc/runs/calibrate_tt.txt`, 39,082 conversions) and `make linearity` placed every
interval of the model's transfer curve inside its own code's window (`doc/runs/linearity_tt.txt`).
`make range-sweep` at tt (`doc/runs/range_tt.txt`, commit 7b0d7b4, single-inverter latches) read
40 intervals over the counter's range with a largest code error of 2 elements: measurement mode
reads 1 element late from about 25 ns and 2 from about 32 ns, and full-loop mode up to 2 early,
where the prediction from block delays has drifted by more than a code over that many loops. It
has not been run on the two-inverter latches.

## Use

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Yosys with read_slang, tclsh
with tcllib, Icarus Verilog, OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME` for the
counter's flow, and `signoff`, the sign-off tool installed on the machine. The datasheet plots
need Python with matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. This step is not signed
off: its open items, each with its reason, are listed in `signoff/pending`.

```
make test                      # Tcl tests, counter build and check, layout, signoff runs, pending list
make layout                    # the core, drawn by Magic into build/layout
make measure INTERVAL=800p     # one interval at tt on transistors: code and predicted interval
make counter-sta               # the counter's pre-route timing at three Liberty corners
make counter-bench             # the counter's Icarus bench and reset test
make counter-flow              # the counter through the stock flow, routed timing and violations
make calibrate                 # the model bench at tt; its calibration table into doc/runs/
make linearity                 # the model's transfer curve at tt from the same run, into doc/runs/
make plots                     # datasheet plots from a whole run in build/signoff (after make signoff)
```

Longer runs, kept out of CI, record their output in `doc/runs/`. `make range-sweep` converts 20
intervals a mode spread over the counter's range at tt and prints each code error.
`make carry-sweep CORNER=ss_cold` steps stop by 1 ps across the 32nd fall of t6, where the count
goes from 31 to 32. `make dr4-sweep` steps stop by 1 ps across a code boundary near 800 ps and
`make dr8-sweep` by 2 ps across the first t6 edge, and `make period-sweep` by 2 ps across one measurement-mode ring period (not run yet). `make dr9-timing` runs the whole sign-off on
two cores. `doc/design_review.rst` has the review's cases and where each is covered, and
`doc/design_notes.md` the failures met on the way.
