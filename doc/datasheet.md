# Lapsel datasheet

Lapsel is a time-to-digital converter for on-chip path-delay test on the SKY130 1.8 V devices. It
measures the interval between a rising start edge and a rising stop edge as a code (N, m): the
loops N that an edge made round a ring of seven inverting elements, and the elements m that it
passed in the last one. One element is a current-starved DTC inverter whose delay two 8-bit
current DACs move in steps of a few tenths of a picosecond near code 255, so that a tester with a
5.2 ps clock generator can calibrate every element to well under a picosecond, as in R. Cui and
K. Namba, "A Calibration Technique for DVMC with Delay Time Controllable Inverter" (Sections 3.2
to 3.4).

## Block diagram

```
               fb, ctrl          vbp, vbn          fb, ctrl_b
                  |                 |                  |
 start -[in_buf]-> e0 OAI21 -t0-> e1 DTC -t1-> e2 OAI21 -t2-> e3 -t3-> e4 -t4-> e5 -t5-> e6 -t6-+
                   (B input)                   (B input)                                 fb <--+
 code_p[7:0] -> dac_p -> vbp        code_n[7:0] -> dac_n -> vbn        en -> reference -> DACs
 t0..t6 -> seven tap latches <-[in_buf]- stop      latches -> tap[6:0]
 latch 6 output, falling edges -> six-stage ripple counter <- clear     counter -> count[5:0]
```

In measurement mode (ctrl = 1) the start edge passes e0, the DTC and e2 once and then runs round
the five-element loop e2 to e6. In full-loop mode (ctrl = 0) the loop holds all seven elements,
the DTC included, which is how its increments are calibrated. With start low every node rests, so
the ring starts on the first start edge in both modes.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vdd_tap, vdd_count, vdd_bias | supply | further pins of the vdd domain (latches, counter, reference and DACs), to be tied to vdd |
| start | input | rising edge launches the ring; low stops and rests it |
| stop | input | low: latches transparent; rising edge: latches hold |
| ctrl | input | 0 full-loop mode, 1 measurement mode; change only while start is low |
| code_p[7:0] | input | DAC code of the falling-input DTC delay (vbp); 255 is fastest |
| code_n[7:0] | input | DAC code of the rising-input DTC delay (vbn); 255 is fastest |
| en | input | 1 enables the reference and DACs; 0 turns every bias current off and leaves the DTC a plain inverter |
| clear | input | 1 for at least 1 ns clears the counter (asynchronous) |
| tap[6:0] | output | latched ring nodes t0 to t6 |
| count[5:0] | output | falling edges of latched t6 |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| supply | 1.62 V | 1.80 V | 1.98 V |
| temperature | -40 C | 27 C | 125 C |
| interval, measurement mode | the first-pass sum (364 ps at tt, `make calibrate`) | | 126 loops (the counter's range) |
| load on each output | | one kit inverter (sky130_fd_sc_hd__inv_1) | |

## Conversion sequence

A conversion is:

1. Set ctrl, en and both codes. After en rises, wait 1 us before the first start; after a code
   changes, wait 500 ns.
2. Lower stop and start, and let the ring rest (one ring period, 1272 ps at ss_cold in the CI run of 96864a9).
3. Pulse clear high for at least 1 ns and release it at least one ring period before start rises.
4. Raise start, then raise stop after the interval to be measured.
5. Read tap and count 10 ns after stop rises. Lower start and stop for the next conversion.

The code is decoded from the taps and the count by `scripts/decode.tcl`. The parity of each tap
against its rest level gives the thermometer of the last loop; latched t6 gives the loop parity
and the count the completed pairs of loops. In measurement mode P = 2 + 5N + m and in full-loop
mode P = 7N + m, with P the number of element crossings the edge made.

**Example.** In measurement mode, taps 0110101 and count 8 decode to (16, 0), P = 82.

## Calibration

The calibration follows the reference's two steps and runs on any converter, a tester on
silicon or the timed model (`scripts/calibrate.tcl`). Its interval source steps in 5.2 ps from
500 ps, as the reference's clock generator does, and each code boundary is found by bisection on
that grid (39,082 conversions for the whole calibration at tt, `make calibrate`).

1. DTC increments, full-loop mode (Section 3.4.1). With both codes at 255, find the grid interval
   at which the code first reaches (N, m), for N = 14, 15 and 16 with m = 1 and 2. Lower one
   code to C and find the same boundary again. The boundary moved by the increment of code C
   times the DTC passes of that polarity: the DTC is passed N + 1 times when m is 2 or more and
   N times otherwise, and the passes alternate from a falling first pass (code_p). At (16, 2)
   code_p is divided by 9 and code_n by 8, at (16, 1) both by 8. The six boundaries are averaged.
2. Element delays, measurement mode (Section 3.4.2). For every boundary up to 16 loops, take a
   grid interval T that reads P or more, then lower code_p until the code drops below P. The
   boundary at codes 255 is T less the increment at that code, known from step 1 to a fraction
   of a picosecond. Each loop element's effective delay is the difference of two neighbouring
   boundaries, averaged over the loops. The start path, e0, the DTC's first pass and e2's first
   pass are measured as one sum, as the reference does.

An element's calibrated delay is its effective delay: its own delay plus the capture path of the
latch before it less its own. The interval of a code then follows from Eq. (2) of the reference
as the first-pass sum plus the effective delays along the edge's path.

**Example.** At tt (`make calibrate` on the tree of commit 96864a9, `doc/runs/calibrate_tt.txt`,
on the model built from the extracted core in place), step 1 took the increment of code_p 128
over code 255 as 35.96 ps, against 36.11 ps in the model, from 39,082 conversions in all. Step 2
found e3's falling effective delay at 55.85 ps (model 55.78 ps) and the first-pass sum at
373.31 ps (model 373.29 ps). Eq. (2) with those delays then placed the boundaries from 500 to
1000 ps within 0.08 ps of the model's own. The model bench at tt in the CI run of 96864a9 gave
the same table.

| element | edge | calibrated | model | error |
|---|---|---|---|---|
| first pass | | 373.31 ps | 373.29 ps | 0.02 ps |
| e2 (A1) | rise | 111.45 ps | 111.48 ps | -0.03 ps |
| e2 (A1) | fall | 129.43 ps | 129.44 ps | -0.01 ps |
| e3 | rise | 81.17 ps | 81.16 ps | 0.01 ps |
| e3 | fall | 55.85 ps | 55.78 ps | 0.07 ps |
| e4 | rise | 68.61 ps | 68.65 ps | -0.04 ps |
| e4 | fall | 30.10 ps | 30.07 ps | 0.02 ps |
| e5 | rise | 82.65 ps | 82.63 ps | 0.02 ps |
| e5 | fall | 53.10 ps | 53.14 ps | -0.04 ps |
| e6 | rise | 106.32 ps | 106.28 ps | 0.03 ps |
| e6 | fall | 93.47 ps | 93.52 ps | -0.05 ps |

The effective delays differ from the element delays by the capture paths of the latches. In the
convert bench at tt of the CI run of 96864a9, e4 on a rising input takes 54.8 ps, and the latch of
t3 samples a rising t3 79.8 ps after the stop pin while the latch of t4 samples a falling t4
66.0 ps after it, so the code window is 54.8 + 79.8 - 66.0 = 68.6 ps wide. Every window in either
mode is at least 0.30 of the mean element delay at every corner (electrical characteristics).

The calibration stops, naming the boundary, where the codes are not monotone in the interval: a
boundary that two skipped codes, a reading that falls back or a garbled code (a bubble in the
taps) leave unbracketed. It never guesses a boundary.

## The e6 aperture

When stop rises while the edge is at e6, latch 6 can resolve late and the count can disagree
with the taps by one. The decoder flags such codes (flag e6). In the dr8 sweep at tt on the
first cut, stop stepped by 2 ps across the first t6 edge read the same code at every step
(`doc/runs/dr8_tt.txt`, top on the schematic).

## Electrical characteristics

From `bash .ci/run` in a clean clone of commit 96864a9 (the sign-off run of
`signoff/lapsel.toml`, 102.8 minutes on 8 cores), at the four corners of the specification: tt
(1.80 V, 27 C), ss_hot (ss, 1.62 V, 125 C), ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V,
-40 C), with high wire parasitics at the slow corners and low ones at the fast. The source column
says what was simulated: *extracted* is the top with the drawn core's extracted netlist in place
and the input buffers, reference and DACs as schematic; *model* is the timed model that the model
bench builds from its own characterisation of that extracted core at the corner; *routed* is the
counter after the stock flow, timed at the Liberty corner paired with the analog one.

| parameter | tt | ss_hot | ss_cold | ff_cold | unit | source |
|---|---|---|---|---|---|---|
| mean element delay, measurement mode, codes 128 | 87.3 | 130.6 | 147.6 | 64.5 | ps | extracted |
| ring period, measurement mode, codes 128 | 809 | 1186 | 1272 | 604 | ps | extracted |
| DTC delay, rising input, code_n 0 / 255, code_p 128 | 265.0 / 125.7 | 387.4 / 194.7 | 490.8 / 227.9 | 172.1 / 80.0 | ps | extracted |
| DTC delay, falling input, code_p 0 / 255, code_n 128 | 323.0 / 153.9 | 519.9 / 246.0 | 593.8 / 291.0 | 190.0 / 100.2 | ps | extracted |
| DTC range over mean element delay, rising / falling, other code 128 | 1.60 / 1.96 | 1.48 / 2.14 | 1.78 / 2.08 | 1.43 / 1.39 | | extracted |
| lowest DTC range over 30 mismatch samples, rising / falling, other code 128 | 1.35 / 1.78 | | | 1.23 / 1.26 (1.26 / 1.43 at 125 C) | | extracted |
| largest DTC step, rising / falling, other code 128 | 1.73 / 2.22 | 2.34 / 3.45 | 3.25 / 3.81 | 1.16 / 1.30 | ps | extracted |
| DTC step from code 254 to 255, rising / falling, other code 128 | 0.17 / 0.17 | 0.22 / 0.30 | 0.31 / 0.34 | 0.10 / 0.07 | ps | extracted |
| bias settling after en rises, to 2 mV | 274 | 452 | 376 | 161 | ns | extracted |
| bias settling after a full code step, to 2 mV | 99 | 143 | 133 | 67 | ns | extracted |
| DTC delay error 500 ns after a full code step | 0.0005 | 0.0003 | 0.0003 | 0.0003 | ps | extracted |
| smallest code window over the mean element delay, both modes | 0.345 | 0.419 | 0.301 | 0.317 | | extracted |
| code error at 800 ps, measurement / full-loop | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | elements | extracted |
| code error near 16 loops, measurement / full-loop | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | elements | extracted |
| counter clock margin (shortest ring period less the timed counter period) | 228.7 | 46.7 | 50.1 | 24.4 | ps | extracted |
| average power, ring running, codes 128 | 1.147 | | | | mW | extracted |
| model mean element delay against the extracted ring | 0.262 | 0.316 | 0.260 | 0.182 | % | model |
| calibration error, worst element | 0.069 | 0.064 | 0.090 | 0.162 | ps | model |
| interval error after calibration, 500 to 1000 ps | 0.080 | 0.070 | 0.065 | 0.150 | ps | model |
| counter setup / hold slack at ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 | | 18.0 / 858.0 | 19.2 / 847.5 | 232.3 / 257.1 | ps | routed |

The delay on each edge also moves with the other code, so these rows hold with the other code at
128, and the calibration's increments hold with the other code at 255, where step 1 measures them.
The lowest mismatch ranges are over 30 fixed-seed samples of the kit's mismatch, at tt and, in
the ff_cold column, at ff and 1.98 V at -40 C and (in brackets) 125 C. The power limit is 0.8 mW
at tt, and 1.147 mW misses it: ring and buffers take 246 uW, the latches 641 uW, the counter
143 uW and the reference and DACs 117 uW. The row is open in
`signoff/pending`. At ss_hot and ss_cold the first pass takes about 600 ps, so the interval
error there covers the boundaries from P = 3 to 1000 ps. The core alone, extracted, gives a mean
element delay of 147.1 ps at ss_cold and 87.5 ps at tt (`signoff/lapsel_core.toml`, same run);
its area is 2207 um2.

## Plots

Made by `make plots` (`doc/plots.py`) from the model bench's files of the same CI run; the DTC
and element delays are the characterisation of the extracted core in place, the calibration
error and transfer curve are the model's.

![DTC delay against code](dtc_delay.png)

![element delays by edge](element_delays.png)

![calibration error per element](calibration_error.png)

![model transfer curve](transfer.png)

![core layout](lapsel_core_layout.png)

The core layout is drawn by `layout/lapsel_core.tcl` (`make layout-plot`).
