# Design notes

Failures met while designing the first cut, each with its cause and the fix taken. A figure
named with a bench comes from `signoff sim` of that bench on the schematic, one corner a run.
The model and sizing figures without a bench name come from small exploratory ngspice decks
that are not kept in the project: plain DC decks for the kit's devices, a core deck with the
DTC biased from ideal current sources before the DACs existed, and a copy of the `dtc_range`
deck without the counter, which reproduces the bench's figures.

## Kit models

**Fatal model checks on multi-finger devices.** Plain ngspice runs stopped with `Fatal: Vsat ...
is not positive` or `Drout ... is negative` for some W, L and nf (pfet_01v8_lvt with nf = 4 or 5,
pfet_01v8_hvt at W = 2, L = 0.5 at ss_cold). The continuous sky130 models bin on total width
unless ngspice runs with `ngbehavior=hsa`, which sign-off sets and a hand-made deck does not.
Fix: every group of identical devices is one kit device with `m = N` and `mult = N`. `m` scales
the current exactly, and the kit's `mult` scales the mismatch sigma as for N devices in
parallel, so the result no longer depends on binning.

**Wide single devices do not scale.** In weak inversion a 256 um device carried 0.89 (nfet) and
0.05 (pfet) times 256 unit currents, so binary groups made of wide devices would break the DAC
law. Fix: the `m` groups above.

**Long devices fail the model check at ss.** The reference's long nfet fails at L = 20 and the
hvt pfet at W = 0.42 for most L above 7. Fix: nfet 0.42/13.6 and hvt pfet 1/4.5.

## Ring

**Loop too slow with L = 0.25.** Inverters and e2 at L = 0.25 with the latch and wire loads gave
a 1.33 ns measurement loop at tt, which would put the mean element delay past 150 ps at ss.
Fix: L = 0.16 on the loop elements (0.87 ns at tt, 1.36 ns at ss_hot, 1.39 ns at ss_cold in
the `ring` bench), and e0 at L = 0.15.

**Mean element delay too close to its limit.** At 148.7 ps at ss_cold on the schematic, the
mean left nothing for the wire capacitance of the drawn core, while the loop (1355 ps at ss_hot,
1395 ps at ss_cold) was 10% longer than the counter needs. Making the loop inverters at
L = 0.15 gained only 2% (1368 ps at ss_cold), so the inverters were widened instead: at
1.2/0.5 the loop fell to 1262 ps at ss_cold, which would put ss_hot under the counter's 1240 ps.
Fix: 1.15/0.48 (1250 ps at ss_hot, 1299 ps at ss_cold), and e0's B pull-up at 1.5 um (e0 76 ps
at ss_cold, was 94). The mean is now 138.0 ps at ss_cold and 126.6 ps at ss_hot (`ring`), still
above the 135 ps that leaves room for the drawn core's wires, because the DTC at code 128
(241 ps at ss_cold) carries most of the excess.

**e2's B pull-up kept small.** e2's B input is t1, and every femtofarad on t1 adds to both the
DTC's intrinsic delay and its range. The B pull-up only acts when t1 falls, which happens in
full-loop mode only, so it is 0.6 um. In full-loop mode e2's B arc is therefore slow (about
680 ps at ss_cold, `convert` block delays on the extracted core). The measurement loop takes e2
through its A1 input, and the full-loop conversions predict the slow arc like any other.

## DTC and bias

**Rising and falling ranges far apart.** With both starve devices at 2.5 times the DAC current
the vbp side, on pfet_01v8 with |Vt| near 1 V at L = 0.5, had half the range of the vbn side
and left dac_p sinks only 0.29 V of headroom at ss_cold, so dac_p lost 5% of its code-255 current.
Fix: pfet_01v8_lvt starve and diode devices (vbp now near 1.3 V), diodes of four units, and
both starve devices at 1.5 times their DAC's current.

**The range ratio moves with the corner.** An nmos-only reference for dac_n and a pmos-only one
for dac_p over-track one slow corner each: at ss_cold the falling-input range reached 3.4 times
the mean element delay and the mean itself 153 ps, while the rising-input ratio fell to 0.9.
The ring's delay follows the mean of its nmos and pmos drive, so each DAC master now carries the
sum of an nmos-tracking and a pmos-tracking current. With that, the ratios at the four corners
lie between 1.38 and 2.37 and the ss_cold mean element delay is 148.7 ps (`dtc_range` and `ring`).

**Falling-input range over temperature.** With pmos starve and diode units of 1.0/0.35 the
falling ratio was 2.37 at ss_cold and 1.15 at ff, 1.62 V, 125 C. Hot, the unit sat deep in weak
inversion (Vsg of the dac_p diode 0.22 V at code 0 at ff, 1.62 V, 125 C), and the range shrank
against the ring's delay. Fix: units of 0.5/1.0, which raise Vsg to 0.6 to 1.15 V over the
corners, and 60% nmos-tracking current in the dac_p master. With eight units in the starve
device the falling ratio was 1.49 at tt, 1.49 at ss_hot and 1.67 at ss_cold, but 1.105 at ff_cold
(`dtc_range`), where the unit current rises faster with vdd than the ring's drive. A diode of
eight units under a starve device of fifteen made it worse (0.56 at ff_cold, exploratory deck),
because vbp then sits too close to vdd for the fast codes. The starve device now holds seven
units: 1.88 at tt, 1.86 at ss_hot, 1.97 at ss_cold and 1.47 at ff_cold (`dtc_range`). The
code_n side uses the same long unit, 0.5/1.0, six against four.
The long unit needs about 0.35 V more Vsg, so vbp sits lower and dac_p's code-255 current is
2.82 times its code-0 current at ff_cold (`bias`, ratio_p), against 3 for the DAC law. No row
holds this yet; a wider lvt unit would give the sinks their headroom back.

**Rising-input range depends on where the ring is.** In measurement mode the ring keeps running
while the DTC output falls, and e2's B input (t1) sees e2's own output and inner node move
whenever t6 changes. The starved output cannot take back that charge quickly, so a t6 edge
inside the DTC's fall adds up to 70 ps at tt. Moving start's falling edge in the copy of the
`dtc_range` deck by 350 ps moved the tt rising ratio from 1.42 to 1.95 with the first-cut circuit. Each
change to the ring's period therefore moves the rising ratio at every corner, by up to a third,
so the rising ratio in the table is the circuit's range plus a phase term. The falling input is
measured with the ring at rest and has no such term.

**Re-centred on the extracted core.** With the third layout and the schematic re-centre above,
the extracted ring ran at 154.4 ps at ss_cold (`ring`, extracted), with the DTC at code 128
taking 352 ps and its ranges at 1.57 (rise) and 2.57 (fall) times the mean. The budget, with
the loop held at the counter's 1.25 ns, is M = (e0 + d0 + L)/(7 - 0.75 r), and d0 (the DTC delay
with its starve devices fully on) had grown to about 112 ps on t1's drawn load. Widening the DTC
switches to 2.4/1.2 made it worse (e1 358 ps at ss_cold), because their drains add to t1 as much
as they take from d0. What worked was taking load off t1: e2's B pull-up, which only acts when t1
falls and never in the measurement loop, went from 1.3 to 0.6 um, and e1 fell from 327 to 269 ps
at ss_cold. The unit currents were then set again by the reference's mirror ratios (dac_n 230,
dac_p 220 units, about 35 and 45 nA at tt), e0's B pull-up went to 3.0 um (e0 76 ps at ss_cold),
and the loop inverters to 1.55/0.65 at L = 0.15, which puts the measurement loop at 1172 ps at
ss_hot and 1256 ps at ss_cold, just above the counter's 1165 and 1250 ps. Extracted figures
(`ring` and `dtc_range`, one corner a run):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mean element delay, ps | 87.3 | 129.9 | 144.2 | 63.6 |
| loop period, ps | 799 | 1172 | 1256 | 596 |
| range over mean, rise / fall | 1.58 / 1.79 | 1.47 / 1.87 | 1.79 / 2.16 | 1.43 / 1.32 |

Those figures are with 228 dac_p units. The largest falling step at ss_cold then read 3.86 ps
between codes 0 and 1 (a short `dtc_step` run over the first codes), too close to 4 ps, while
212 units took the falling ratio at ff_cold to 1.189, under 1.2 (`dtc_range`). With 220 units
the falling ratio is 1.25 at ff_cold and 2.09 at ss_cold, the mean 143.5 ps at ss_cold. The mean
misses the 142.5 ps aim but meets the 150 ps limit. The falling ratio spreads by 1.67 times from
ff_cold to ss_cold, so it leaves the 1.45 to 2.0 window at both ends; a dac_p reference that
tracks the ring's hvt pmos drive on its own is the way to narrow it.

**Wider pmos starve arrays did not match.** With seven pmos starve units the dummy at the
array's node end sat between sp and vdd. With the end strip moved onto its neighbour's net, that
dummy had source and drain on sp but its gate on vdd, and LVS still counted it as a second
device. Eight units shorted sp to vdd in the drawing (`signoff extract`). Fix: six units, an
even count as on the nmos side, with the dac_p unit current raised to keep the range.

**Power over the limit on the extracted core.** The power bench read 0.895 mW at tt on the
drawn core (the clean-clone sign-off run), against 0.600 mW on the first cut's schematic: latches
389 uW (207 before), ring and buffers 245 uW (156), counter 138 uW, reference and DACs 122 uW.
The latch input inverters sit at the ring nodes and drive dn about 10 um to the latch bodies,
dn and the latch nodes behind it toggle every ring period, and the re-centred ring runs at
1.25 GHz at tt. Three mends were tried and withdrawn, and the row stays in `signoff/pending`. With
the counter's stage 1 clocked through a clock inverter, the clean-clone runs of this step read
0.902 mW (counter 145 uW).

1. Pulsed capture for latches 0 to 5, the plan's fallback. A stop pulse cell (three inverters,
   two matched NAND2) opened latches 0 to 5 only in a window after stop rose, and latch 6, which
   clocks the counter, stayed transparent while stop was low. Power at tt read 0.667 mW. The
   window (366 ps at tt, 643 ps at ss_cold, 261 ps at ff_cold, from a deck of the cell and seven
   latches with the extracted wiring as grounded capacitors) was too short for x to settle, so
   the sampling instant moved with the previous capture. A history deck of 90 latch copies (each
   with its own stop pulse; a first pulse stores a prior value, a second samples a data edge 25 ps
   later from copy to copy) put the threshold 250 ps apart at tt for the two priors.
2. The same with a 1.26 um hvt pmos presetting x high while stop is low, and the gate's nmos at
   0.84 um. The history deck then gave equal thresholds for both priors at tt, ss_cold and
   ff_cold and 3 ps apart at ss_hot; power read 0.683 mW, the core signed off, and the mean element
   delay at ss_cold read 143.9 ps. In place on the extracted core the convert bench failed:
   at ff_cold latches 2 and 4 never captured a 1 (every capture-search pulse read the preset 0),
   at ss_hot a 800 ps conversion read a bubble at t1, and at ss_cold the measurement-mode
   conversions read count 0 (10 and 80 elements off) while full-loop mode was exact. Each failing
   case needs x pulled low through the gate within the window while the preset, gated by the
   heavily loaded stop net, lets go; that release was not measured in place.

Both are kept on the branch pulsed-capture. The third mend kept the latches transparent and
stopped everything toggling that the conversion does not need, found by editing copies of the
extracted power deck (tt). It is kept on the branch quiet-taps:

- Tap outputs. With the tap buffers of latches 0 to 5 held still, the latches drew 318 uW
  instead of 389. The buffer became a NAND of x and g, with g on the latch's own clk, so tap0 to
  tap5 rest high while stop is low and show the tap once the latch holds. Latch 6 has g on
  vdd_tap and still clocks the counter. A first version had g on stop, which a reviewer found
  would kick x while it was being decided and load the shared stop net; g on clk leaves stop as
  it was.
- Reference and DACs. Every long current-setting device in the reference became a stack of two,
  and each DAC's diode and enable switch went from four units to two, so the unit currents halve
  and vbn and vbp stay where they were. A stack passes a little over half (2% at tt, about 5% for
  the hvt pmos at ff_cold), so the masters went to 234 and 230 units; with 225 units the falling
  ratio at ff_cold had dropped from 1.25 to 1.22. Bias power read 62 uW instead of 122.

With both, `signoff sim signoff/lapsel.toml power --corner tt` read 0.775 mW (latches 330 uW,
ring 245, counter 138, bias 62).

The gated taps broke the capture search at first. It read each tap 0.6 ns after the stop pin
rose, which was enough while the tap followed x, but taps 0 to 5 now fall only once the latch's
clock has risen and the NAND has pulled the pin down: 0.46 ns after stop at tt and 0.76 ns at
ss_cold (one long stop pulse on the extracted core). At tt 68 of 150 reads in `make range-sweep`
caught a tap mid-fall, and at ss_cold the search found no path for latch 0's falling capture in
its range. Fix: the search reads 1.2 ns after stop and lowers stop at 1.3 ns, and the port table
gives a 1 ns wait before the taps are read.

The NAND also cost the counter its clock in measurement mode at ss_cold. Its pull-down was a
0.42 um nmos on x over a 0.84 um one on g, about a 0.28 um device, so tap6 fell 0.77 ns after t6
and rose 0.33 ns after it. The measurement loop holds t6 low for 0.71 ns there, which left tap6
low for 0.27 ns, and the counter never counted (the 16-loop conversion read count 0, 80 elements
off, while full-loop mode was exact). Fix: 0.64 um over 1.26 um, about the former 0.42 um
device. In the same transient tap6 then stays low for 0.42 ns and the counter counts 8; power at
tt reads 0.778 mW.

The clean-clone CI run of 727be83 (84 minutes, with `make range-sweep` on two more cores for
its first 36) then met power (0.778 mW), the DTC range rows (worst rising 1.42 and falling 1.26
at ff_cold; samples 1.32 (s12) and 1.49 (s26)), the step rows (3.15 and 3.73 ps at ss_cold),
every convert row at tt, ff_cold and ss_cold (the 16-loop measurement-mode conversion at ss_cold
read 0, the 800 ps one 1) and the core's own configuration. At ss_hot the first conversion, full
loop near 800 ps, read taps 0100001, a bubble at t4, and the bench stopped there. Latch 4's
falling capture path read 127 ps and latch 3's rising one 4 ps in full-loop mode, so latch 4
samples about one element after latch 3; whether the gated output or the halved bias moved them
was not found. The design went back to the landed state (transparent latches, inverter outputs,
bias as before), with both changes on the branch. What the branch still needs: capture paths at
ss_hot compared with the former latch, the two changes run apart, and a rule for the decoder if
the skew is inherent.

## Counter

**Toggle loop misses setup at the slow Liberty corners.** The first netlist mapped each stage to
dfrtn_1 with a clkinv_1 from Q to D. Timed with OpenSTA before routing (kit Liberty, 0.95 and
1.05 derate, 0.15 ns input slew, an inv_1 input on every count bit, in a one-off run with the
constraints of `scripts/counter_sta.tcl`), stage 0's loop had -0.045 ns of setup slack at
ss_100C_1v60 against the 1.314 ns period and -0.149 ns at ss_n40C_1v60 against 1.352 ns. The
loop was clock-to-Q, the inverter and setup, so it needed 1.36 and 1.50 ns. Fix: the synthesis
script keeps the other reset flip-flops out of dfflibmap (dont_use), so every stage is dfrbp_1
with Q_N on D and no gate in the loop. Stage 0 takes clk through a clkinv_1, and Yosys clocks
each later stage from the previous stage's Q_N, which rises when its Q falls. `make counter-sta`
(doc/runs/counter_sta.txt) now gives:

| Liberty corner | period (ns) | setup slack (ns) | hold slack (ns) |
|---|---|---|---|
| ss_100C_1v60 | 1.314 | 0.182 | 0.853 |
| ss_n40C_1v60 | 1.352 | 0.139 | 0.846 |
| ff_n40C_1v95 | 0.585 | 0.234 | 0.253 |

Stage 0's loop is the worst setup path at every corner. It needs 1.13 ns at ss_100C_1v60 and
1.21 ns at ss_n40C_1v60, 0.23 and 0.29 ns less than before. Note that its Q_N also drives the
clock pin of stage 1, which adds load to the loop. `make test-counter` passes on the new netlist.

## Benches

**Measurements lost across runs.** In ngspice each `tran` makes a new plot, and `destroy all`
also dropped the threshold vector, so later `meas` lines found nothing. Fix: results travel in
control variables, and the threshold is taken again after every run.

**dtc_step windows too short.** With 1.5 ns a run the slow codes at ss did not finish their edge.
Fix: one edge a run (start rises for the code_p sweep and falls for the code_n sweep) in 1.8 ns.

**A slow DTC edge is captured before its mid-rail crossing.** The first in-place capture search,
over -50 to 450 ps, ended on its lower bound for t1's falling edge at tt (`convert`, extracted).
t1 falls slowly through the starve device, and the latch's input inverter switches well after
t1 passes mid-rail, so the latch decides about 100 ps before the mid-rail crossing reaches
the stop pin's time. Fix: the search runs over -350 to 300 ps, and a result at a bound fails. At ss_cold the same
edge was still not taken 351 ps before stop (the clean-clone sign-off run, `convert`,
ss_cold), so the range is now -700 to 300 ps in eight halvings (3.9 ps).

**Block-delay run too short in full-loop mode.** The full-loop run was sized at twice a
measurement pass, but with the DTC and e2's B arc in every pass a full pass takes 2.4
measurement passes at ss_cold, and the run ended before the eighth pass (`convert`, ss_cold).
Fix: 3.2 measurement passes a pass.

**The step sweep was too slow in place.** With the whole core in place, each of the 512 runs took
2.5 to 4 s at tt, about 25 minutes a corner. The 16 kit buffers on the code pins were a quarter
of the devices, and every run simulated past the slowest code's edge. Fix: static code pins
through 1 kOhm (the codes never move in a run), and each sweep stops 150 ps after the edge of
its code 0, the slowest code.

**Planted DTC fault no longer reached the simulation.** The planted circuit fault tied the DTC's
nmos starve gate to vbp in `cells/lapsel_dtc_inv.spice`. Once the core was drawn, every bench
simulated its extraction, so the patched schematic changed nothing and the fault went uncaught
(the first clean-clone sign-off run: no item of dtc_range_rise went from pass to fail). Fix: the
planted circuit fault now sits in dac_n, which is simulated as schematic (bit 7's switch gate on
vdd, so the top half of code_n adds no current).

**Capture search stopped by a time-step failure, and one capture path per mode too few.** In
the clean-clone run at 8fe4dd8 ngspice stopped the eighth capture-search transient at ss_hot
with "timestep too small" at node vctrl#branch (23.9 ns), and at ss_cold the 16-loop
measurement-mode conversion read 2 elements late (P 84 for 82); an earlier run had stopped at
ss_cold on the enable device of dac_n the same way. The capture paths came from full-loop mode,
where t2's edges come through e2's B arc, while the measurement loop drives t2 through A1.

The failing deck, run alone, stopped again at the same instant (23.929 ns, the end of a stop
edge, with the step cut to 6e-24 s). Gear integration, a dc source for ctrl, abstol 1e-10 and
itl4 200 stopped there too, and gmin 1e-10 moved the stall to dac_n's enable device. A 2 ps
maximum step ran through, with every capture read. Fix: a deck that ngspice stops with "Timestep
too small" is run once more with a 2 ps maximum step, and the bench prints a note when it does.
The retry costs about twice the deck's time, so it is not the default.

The capture search now runs in both modes, side by side, and measurement mode keeps its
own paths for latches 2 to 6. In `make range-sweep` at tt at commit fe5b304, before the stop
pulse, latch 2's rising path read 74.5 ps in measurement mode against -7.5 ps in full-loop mode.
That sweep gave no codes, because signoff stopped the bench at its 60 minute limit: the plan was
cut into contiguous chunks, so one chunk held the ten longest full-loop intervals (a 979 ns
transient). The chunks are now dealt the plan in turn.

With both changes, `signoff sim signoff/lapsel.toml convert` at ss_hot gave figures again and
met every convert row there. At ss_cold (one capture deck run again with the finer step) the
16-loop measurement-mode conversion still read 2 elements late (P 84 for 82), so the per-mode
capture paths were not its cause; it stays listed in `signoff/pending`.

With the gated tap outputs of branch quiet-taps (`signoff sim signoff/lapsel.toml convert
--corner ss_cold` on the tree of 8bf414e with the dac_p master still at 225 units) a capture-search deck stalled the same way at 25.04 ns, the start
of a stop pulse, and its 2 ps rerun at 19.37 ns, the start of another. Gear, rshunt 1e12 and the
former unstacked reference all stalled at 25.04 ns as well, so the stacked reference is not the
cause; a 3 ps maximum step ran through. A stalled deck is now run again with 2 ps and then with
3 ps, and a third stall stops the bench.

## DTC range under mismatch

The rising-input range (code_n) spreads far more over the 30 mismatch samples than the falling
one: in the run with the nmos starve device at 1.75 times the DAC current, the nominal ratio of
1.39 at tt spread from 1.04 to 2.00, with 9 samples under 1.2. The starve and diode units are
0.5/0.5, near threshold at code 0, where a few mV of offset between the two moves the current by
10 to 15%. Attempts so far:

1. nmos starve at 1.75 times the DAC current: 9 of 30 samples under 1.2 (`signoff run`, before the
   latch's input pmos was widened).
2. Units of 1/1 for the starve device and the diode, four times the area at the same W/L: the
   nominal rising range fell to 11 to 43 ps at every corner, because the starve device's larger
   drain node shares its charge with the output and the edge no longer waits for the starve
   current. Reverted.
3. nmos starve at 1.5 times the DAC current (nominal ratio 1.42 at tt): 1.186 at sample 20, 1 of
   30 samples under 1.2 (`dtc_range`, tt, 30 samples).
4. A cascode between the switch and the starve device, nfet_01v8_lvt 1.0/0.15 with its gate on
   vbn, over starve units of 0.5/1.0. The lvt device needs almost the starve device's own Vgs at
   this current (0.78 against 0.80 V at ss_cold), so the starve drain stayed at 47 mV, the starve
   device ran in triode and the rising delay at code_n 0 grew to 1227 ps at ss_cold (exploratory
   deck). A cascode that leaves 0.15 V needs an lvt device 4 um wide, whose drain node is as large
   as the one it shields. The pmos side has no lower-Vt flavour to cascode with. Dropped.
5. Starve and diode units of 0.5/1.0 (twice the area), still six against four: 1.343 at sample 16,
   30 samples from 1.34 to 2.19 around a nominal 1.82 (`dtc_range`, tt, 30 samples). The falling
   side, with seven 0.5/1.0 pmos units against four, reads 1.67 to 2.04.
   The spread did not shrink (sigma 0.24, against 0.15 in attempt 3); the worst sample clears
   the row because the nominal ratio is higher, and part of the spread is the ring-phase term
   described under DTC and bias.

**Falling range under mismatch at the fast corner.** The falling-input range (code_p) had
little margin at ff and 1.98 V: 1.269 nominal at -40 C and 1.207 at 125 C, and over the 30
mismatch samples it fell to 1.155 and 1.129, 12 of 60 samples under 1.2 (`dtc_range`, ff_cold,
30 samples at -40 and 125 C, the project row `dtc_range_fall_mismatch_fast`). The locked
mismatch rows run at tt, where the falling ratio was 1.72. Two causes:

- Tracking. The dac_p master took 40% of its current from the reference's hvt pmos, whose
  current grows 3.6 times from ss_cold to ff_cold, against 2.6 times for the nmos-tracking
  current and 2.8 for the ring's drive (vdd over its mean element delay); at ff and 125 C the
  pmos current still grows 3.6 times, the nmos one 1.5 times (operating points of the
  reference, dac_p and a starve copy, code 0).
- Gain. Code 255 is not fully starved at ff (its delay is 91 ps, of which about 50 ps is the
  unstarved edge), so the range moves about 1.5 times as fast as the code-0 current: a 4.8%
  lower current raised the ff_cold ratio by 8%.

The mismatch spread splits as found by rerunning fixed-seed samples with one group's mismatch
made negligible (`mult` raised to 1e6 on those instances, which leaves every other draw in
place) and by operating-point samples of the reference, dac_p and a starve copy. On attempt
1's circuit below, at ff_cold and code 0: the dac_p diode against the DTC's pmos starve device
(pfet_01v8_lvt, whose Vt mismatch coefficient is twice the other pmos flavours') about 2.8% of
the code-0 current, the reference's pmos mirror xdn2/xcn2 2.5% (20 and 40 units of 0.42/1 in
weak inversion), the dac_p offset group 1.2%.
Attempts, each at ff_cold with 30 samples at -40 and 125 C:

1. The pmos-tracking device as two in series (half its current) and the nmos-tracking copy at
   2:1, so the dac_p master carries 78% nmos-tracking current, its units renormalised at
   ss_cold (237): nominal 1.371 and 1.542, but the lowest samples 1.205 and 1.392, because the
   weak-inversion mirror now carried more of the current (spread 6% at -40 C).
2. As 1 with the mirror xdn2/xcn2 at L = 4 and 221 units: lowest 1.240 and 1.401, nominal
   1.365 and 1.518; largest falling step 3.757 ps at ss_cold and 3.397 ps at ss_hot
   (`dtc_step`).
3. As 2 with the dac_p sinks and master 0.84 wide: the current's spread fell from 3.1 to 2.8%,
   but the units then carry 1% more at ff_cold, and the lowest sample fell to 1.228. Dropped.

Kept: attempt 2 with 224 units, 1.3% less current a unit, which spends part of the step's margin
on the range: lowest samples 1.263 (-40 C) and 1.429 (125 C), nominal 1.391 and 1.547; largest
falling step 3.81 ps at ss_cold and 3.45 ps at ss_hot; mean element delay 147.6 ps at ss_cold
(`dtc_range`, `dtc_step` and `ring`, extracted core). The rising twin row reads 1.232 at worst
(-40 C), its least margin of any DTC row. Not tried: diode and starve units of 0.5/2.0, which
halve the mirror's spread but leave vbp at 0.21 V at ss_cold and code 255, where the sinks lose
7% of their current (operating point); a diode of eight units at twice the DAC current
(spread 3.1 to 2.95%, 40 uW more at tt); a diode of 1/2 units, whose ratio to the 0.5/1 starve
units moves by 20% towards ff.

## Drawn core

**Extracted ring far slower than the schematic.** The first drawn core matched the schematic, but
the core bench on its extracted netlist gave a mean element delay of 134.9 ps at tt, 210.9 at
ss_hot, 228.1 at ss_cold and 94.0 at ff_cold, against 92.7, 140.3, 148.7 and 64.6 ps on the
schematic with its wire estimates. The elements and latches alternated along two rows, so every
ring node crossed a whole latch on an m2 track in a channel nine tracks tall, and t6 returned
about 40 um. The extracted wiring was 4.65, 4.45, 4.87, 5.28, 3.33, 3.30 and 12.06 fF on t0 to
t6 (estimates 1.5 fF, 3 fF on t6), much of it coupling between ring tracks (t1 to t6 1.6 fF) and
to ctrl (2.3 fF).

Fix, second floorplan: the ring is folded into a U, e0 to e3 above and e6 to e4 below, back to
back on one vdd rail and one well. Latches 0 to 3 sit in a row above and 6 to 4 in a row below,
each across a vss rail from its node with its input inverter at the near end, and the ring
nodes take the latch track nearest the rail. ctrl runs to the ctrl inverter (beside e2) along
the vdd rail, away from the ring tracks, and stop comes from one spine on the left with a trunk
on each vss rail. The block is 42.2 by 41.8 um. The extracted wiring is now 5.19, 3.39, 4.53,
3.89, 2.71, 3.24 and 5.56 fF on t0 to t6 and 25.0 fF on stop (`signoff extract`), and the extracted mean element
delay is 123.4 ps at tt, 185.3 at ss_hot, 200.1 at ss_cold and 83.8 at ff_cold (`signoff run
signoff/lapsel_core.toml`). The row still misses at both ss corners. What is left is mostly
inside the columns. Every gate is contacted in the channel between the nmos and pmos rows, so
its poly and the drain strips run 2 to 3 um, gate and drain of one element couple (t1 to t2
0.43 fF, t4 to t5 0.39 fF), and t0 still crosses the DTC beside t6 (0.46 fF). Each latch sits
one latch width from its neighbour, so three ring nodes within 6 um cannot all have a latch
straight across, and t0 and t5 carry the extra 8 to 9 um. The next step is shorter columns
for the ring elements and the latch input, with the n and p devices a track apart.

**Latch hops and tall columns still a third of the ring's load.** With the folded floorplan the
extracted wiring was about as large as the elements' own loads. Three things cost most. Every
latch hop ran about 7 um of m3 and then an m2 run inside the latch row to the input gate. Every
column had its gate poly and drain strip 2 to 3 um long across a four-track channel. The fold
crossings of t3 and t6 ran about 11 um of m3 over the pmos rows, the vdd rail and the well. In
an early version of the new layout, a Magic extraction with the t3 crossing left out had 1.9 fF
less on t3.

Fix, third layout:

- Each latch's input inverter is its own column in the latch row, straight across the vss rail
  from the driver of its node, with the gate contacted on the rail side and the pmos in a tongue
  of the latch well. The node reaches it by an m3 tap of about 2.5 um from the driver's nmos
  drain, and dn carries the run to the latch body on track 7 (track 9 where it passes over
  another latch).
- Ring columns are short. Every nmos sits on one line next to the lowest track and each pmos
  just above its gate's track, and well tongues closer than the well spacing are bridged. The
  gates of e2 (t1), e3 and e4 to e6 are on the lowest track.
- The top row is DTC, e0 (mirrored), e2, e3 and the ctrl inverter, so t0 no longer crosses the
  DTC. e4 sits under e3, with e5 and e6 2.5 um apart so that their taps couple little.
- The ring rows are 0.5 um lower (ring tracks from 2.8 um), stop's trunks run on the vdd_tap
  rails away from the ring taps, t3 and t6 cross the fold on m4, and ctrl's hops to the vdd rail
  are 2.5 um or more from the crossings.
- Row heights follow the widest pmos in the `size` table, so a resize stays a one-line edit.

The block is 47.6 by 41.8 um. Extracted wiring in fF (`signoff extract signoff/lapsel_core.toml
lapsel_core`, sum of each node's capacitors):

| node | t0 | t1 | t2 | t3 | t4 | t5 | t6 | stop |
|---|---|---|---|---|---|---|---|---|
| folded floorplan | 5.19 | 3.39 | 4.53 | 3.89 | 2.71 | 3.24 | 5.56 | 25.0 |
| third layout | 3.68 | 3.04 | 3.34 | 3.20 | 2.08 | 2.06 | 4.42 | 25.3 |

Mean element delay in ps on the extracted core (`signoff run signoff/lapsel_core.toml`, core
bench), with the schematic figures of the first entry above:

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| schematic | 92.7 | 140.3 | 148.7 | 64.6 |
| folded floorplan | 123.4 | 185.3 | 200.1 | 83.8 |
| third layout | 113.6 | 171.7 | 188.5 | 77.3 |

The row still misses 150 ps at both ss corners. At ss_cold e1 alone takes 357 ps, since its
starved output charges t1, and e2 takes 238 ps on t1's slow edge. Between two versions of this
layout, 0.38 fF less on t1 (3.60 to 3.22 fF) took 28 ps off e1 at ss_cold (403 to 376 ps, both
`signoff run`), so t1 is the node to work on first. What is left on each node is
mostly the latch tap with the input inverter's gate, about 0.9 fF (a Magic extraction with the
tap of t0 or t1 left out), and on t6 the two a1 gates on the top track with the m4 crossing. t0 and t1 couple by
0.67 fF, most of it the DTC switch's gate poly beside its own drain strip and the two tracks
over e0. ctrl_b couples to t2 by 0.25 fF in e2's a2 column.

**Parallel ring hops coupled.** In the first cut of the third layout the taps of t0 and t1 ran
side by side on m3 1.5 um apart, and a Magic extraction without the t1 tap had 0.44 fF less
between t0 and t1. The same held for the bottom row with e4 to e6 at 1.5 um (t4 to t5 0.34 fF
against 0.22 fF at 3 um). Fix: taps of neighbouring nodes are 3 um apart, and no m3 of ctrl runs within 2 um of a
fold crossing.

**Well taps too close after the blocks moved together.** With 0.45 um between blocks, two n-taps
on the vdd rail from neighbouring blocks landed 1.035 um apart, and their implants broke nsdm.1
(0.38 um). Fix: taps on a rail keep 1.1 um between centres.

**Via3 pads under the minimum m3 area.** The m4 crossings first used 0.38 um m3 pads under
via3, which both decks flag (met3.6, 0.24 um2). Fix: 0.5 um pads.

**Facing latch inputs coupled their hops.** Latches 1 and 2 (and 5 and 4) face each other, and
with the hops at the input gates t1 and t2 ran side by side on m3 1.2 um apart for 6.6 um, which
extracted as 0.66 fF (0.68 fF for t4 to t5). Fix: each hop lands at the far end of its node's
track, about 2.3 um from its partner. That left 0.43 and 0.39 fF, most of it between the gate
and the drain of e2 and of e5.

**Same-supply wells a grid step apart.** Neighbouring vdd blocks (e0 and the DTC, the ctrl
inverter and e2) had wells 5 nm apart after rounding, which both decks flag as nwell.2a. Fix:
each block's well covers its whole width plus 0.55 um, up to a common top, so that neighbours
overlap.

**A device cell made in mid-drawing swallowed the core.** With the two-inverter latch, a size
first needed in the latch inputs (a standard-Vt pmos of 0.84 um in one trial) was generated while
the core was being painted; Magic then reported circular structures, kept painting inside the
device cell and saved no core. Fix: every cell of the `size` and `starve` tables is made before
the core is loaded.

## Capture search, model and counter

**Late captures read as missed.** In the clean-clone run of f35a675 the 16-loop
measurement-mode conversion at ss_cold read P 84 for 82 with the ring on time. The transparent
latches close late there (latch 2's clk rose 573 ps after the stop pin and its tap settled 622 ps
after it), and the capture search read each tap 0.6 ns after stop, so late captures read as
missed and latch 2's falling capture path came out at -155.5 ps where the conversion shows at
least +4.6 ps. Fix: the search reads 1.2 ns after stop and holds stop high to 1.3 ns, and a
conversion whose tap or count bit is read off the rails (more than a tenth of the supply from
either) fails the bench.

**A guard on the capture reads stopped the search at ss_cold.** With the same rail test on every
capture read, `signoff sim signoff/lapsel.toml convert --corner ss_cold` stopped in its second
search step: tap 3 read 0.869 V at 1.62 V, 1.08 ns after the stop pin, with t3 rising 51.5 ps
after it. That deck was run again with stop held high to 4.3 ns and tap 3 read from 0.6 to
4 ns after the stop pin: 1.02, 1.17, 1.21, 1.29, 1.37, 1.61 and 1.62 V at 0.6, 0.9, 1.08, 1.5,
2, 3 and 4 ns. A latch that closes near its node's edge regenerates with a time constant of
about 1.4 ns at ss_cold (hvt keeper behind a stacked clock device), and the two runs of one
probe, which differed only in their time steps, read 0.87 and 1.21 V at the same instant. A
narrower guard, failing only within a fiftieth of the supply of mid-rail, stopped the next run
on a read of 0.788 V. Because a bisection closes in on exactly the balanced stop time, no read
time in reach of CI keeps its last probes on the rails. Fix: a capture read is taken by its side
of mid-rail, which is the side it resolves to, and the convert bench prints how many reads were
still between the rails (`capture_slow_reads`). The conversions themselves are read 10 ns after
stop and keep the rail test. The samplers that replace the transparent latches are to resolve
fast enough that the count goes to zero.

**Counter setup slack negative after routing.** With the stock flow (`scripts/counter_flow.tcl`)
the routed counter had -9.5 ps of setup slack at ss_100C_1v60 and -14.0 ps at ss_n40C_1v60,
because stage 0's Q_N drove its own D and stage 1's clock. Fix: stage 1 is clocked from stage
0's Q through a clock inverter of its own, written into the netlist by
`scripts/counter_netlist.tcl`. Routed slack is then +18.0 and +19.2 ps, and +232.3 ps at
ff_n40C_1v95.

**A bubble at ss_hot from the interval the bench chose.** With the 1.2 ns read,
`signoff sim signoff/lapsel.toml convert --corner ss_hot` stopped on taps 0100001 in the
full-loop conversion near 800 ps, a bubble at t4, as the withdrawn quiet-taps run had. The
full-loop capture paths there put t3's rising edge at -0.9 ps and t4's falling edge at +114.6 ps,
so e4's effective delay on a rising input was about -32 ps: crossing 5 is taken from an earlier
stop than crossing 4, and every stop between the two boundaries reads a bubble. The bench aimed
at the middle of the window nearest 800 ps, and that window was the inverted one. The first
answer was wrong: `predict::nearest` was made to return only a code that can be read cleanly, so
the bench stepped over the inverted window, converted at a neighbouring element and met the
row, which could then no longer see the fault it is there to catch. That aim is withdrawn. The
800 ps and 16-loop conversions take the element whose predicted window has its middle nearest
the target, inverted or not, and a garbled code there counts as a miss of a whole loop. On the
transparent latches of the time the convert bench at ss_hot then read P = 4 at 833.7 ps as taps
0100001 (`code_error_full = 7`), and the latches themselves were mended (next section). The
convert bench prints the smallest window of each mode (`smallest_width_meas_ps`,
`smallest_width_full_ps`), and a sweep records a garbled code as a miss instead of stopping.

**Calibration stops at the slow corners.** On the model built at each corner, the calibration
stopped at ss_hot in full-loop mode on boundary P = 2 (taps 0000101 at 661.2 ps, a bubble at t2)
and at ss_cold in measurement mode on boundary P = 9 (taps 0111110 at 1441.2 ps, a bubble at
t4). Both were negative effective delays of the transparent latches, which the calibration must
not guess across. With the two-inverter latch (tap latch capture paths, below) it runs through
at every corner.

**The first pass ended above the grid's origin at the slow corners.** Once the calibration ran
through at ss_hot, the model bench stopped in its interval check (boundary P = 2 lies in the
first pass, which Eq. (2) does not cover) and, run past that, read a first-pass sum 11.5 ps low
(4.2 ps at ss_cold). There the first pass takes about 617 ps, so the grid's first boundaries
(P = 1 and 2, from 500 ps) belong to the first pass itself, and the sum was averaged over them
too. Fix: the first-pass sum and the interval check take boundaries from P = 3 on, as the
transfer curve already did. The model bench then read a calibration error of 0.105, 0.122,
0.084 and 0.058 ps at tt, ss_hot, ss_cold and ff_cold (`signoff sim` of the working tree).

**Calibration grid too short at ss_cold.** The interval grid first ended at 4096 points
(21.8 ns), and 16 full loops take 23.7 ns at ss_cold on the extracted core, so the climb to
boundary P = 108 never reached it. Fix: 8192 points (43.1 ns).

**One window narrower than the grid step stopped the climb at tt.** In full-loop mode at tt e2's
window on a falling t2 is about 1.4 ps wide, so the grid reads P - 1 and then P + 1, and the
first climb stopped there. Fix: a bracket may step over one code (the reading below P may be
P - 2); two codes skipped, a reading that falls back or a garbled code still stop it.

**Code-step bench too slow at 5 ps steps.** The first code-step deck held its transient to a
5 ps maximum step over 515 ns, about 2.5 CPU minutes a run and four runs a corner. With 20 ps
the bench takes about 2.4 minutes a corner, and the step and held runs still agree to 0.0005 ps
at tt, since both follow one time grid up to the step.

**Schematic copy of the core in the bench decks.** `benches/top.inc`, `benches/dtc_place.inc`
and `benches/code_step.sp` still included `cells/lapsel_core.spice` after the core was drawn.
The sign-off netlist comes first in every deck, so ngspice ignored the copy ("redefinition of
.subckt lapsel_core, ignored") and no figure came from it, but a deck that read the copy first
would have simulated the schematic. Fix: the includes are gone and the core comes only from the
sign-off netlist; the next clean-clone run printed the same figures as the one before the fix.

## Tap latch capture paths

**One input inverter set the capture path by its lag.** A free-running ring transient of the
extracted core at ss_hot, with each latch's x saved (an exploratory deck), showed x crossing
mid-rail 160 to 245 ps after a rising node and 290 to 370 ps after a falling one, and 420 and
590 ps after t1's two edges. The input inverter drove the run of dn to the latch, the gate and
x behind it, so its delay grew with the node's slew, and the latch took a slow node much later
than a fast one. The capture paths in full-loop mode ran from -181 ps (t1, both edges, the
starved DTC output) to +115 ps (t4 falling), and t3's rising path read -0.9 ps in full-loop mode
against +82 ps in measurement mode, where t2 comes through e2's A1 arc instead of its slow B arc
(convert bench, ss_hot). Windows of -61 ps (e2) and -32 ps (e4) followed.

The latch was reworked in an exploratory deck first: the extracted ring with the drawn latches
replaced by a schematic one with estimated wiring (dn and x 3 fF), run through the convert
bench's own characterisation. That deck read the landed latch's narrowest windows 30 to 50 ps
off the drawn core's, so each choice below was then taken on the drawn core with `signoff sim
signoff/lapsel.toml convert`. Tried, in order:

1. The input gate on the node itself, the hold inverter deciding (a standalone deck of 61 to 81
   latch copies an edge, each fed through ring inverters): at ss_cold slow node edges (30 fF) were
   taken up to 185 ps from fast ones and rising from falling ones 118 ps apart. Dropped.
2. One input inverter with a faster gate (nmos 0.84, standard-Vt pmos 0.42): smallest windows
   -42 ps at ss_hot (full-loop mode) and -3.8 ps at ss_cold (exploratory deck). Dropped.
3. Two input inverters: the first, as before, loads the node and drives only the second, which
   drives the run, the gate and x. With the second at 0.84/0.42 hvt dn rose too slowly at
   ss_cold (-12 ps, exploratory deck); with a standard-Vt pmos of 0.84 rising nodes were taken
   too late at ss_hot (-2.8 ps, drawn core). Kept at 1.68/0.84 hvt.
4. The input gate of the two-inverter latch. A standard-Vt pmos of 0.42, with its lower
   threshold, stays on longer as clk rises, and on the drawn core rising nodes were taken 60 to
   70 ps after falling ones at ss_hot and e4's window on a falling input was 10.6 ps; a pmos
   gated by stop itself closed too early (-130 ps). An hvt pmos of 0.42 gave at least 0.25 of the mean element delay
   at every corner, and widening the nmos from 0.84 to 1.26 um, which takes falling nodes later,
   at least 0.29.
5. The outer latches' dn ran over the inner latch, 4.1 and 3.9 fF against 2.4 to 3.0 fF, and
   those latches took their nodes 10 to 20 ps earlier. Each inner dn now runs on over its own
   latch (3.2 to 4.2 fF), which took tt from 0.19 to 0.28.

Smallest window over the mean element delay, from the convert bench on the drawn core (the
landed latch from the clean-clone CI run of 8a3cb4b, the new one from `signoff sim` of the
working tree before commit):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| one input inverter | 0.012 | -0.478 | -0.090 | 0.239 |
| two input inverters | 0.349 | 0.426 | 0.292 | 0.312 |

Every conversion of the bench then read its expected code at all four corners. The change has
two costs. The ring is slower: e1 on a rising input went from 216 to 250 ps at ss_hot and the
loop elements slowed by about 1.3%. We put this down to the first inverter switching its light
node quickly, so that its gate-drain capacitance couples a faster swing back onto the ring
node, which the starved t1 feels most. The mean element delay
at ss_cold went from 143.5 to 147.3 ps (ring bench) against the 150 ps limit, and the ring
period at ff_cold from 594 to 602.5 ps, which widens the counter's clock margin. Power at tt went
from 0.902 to 1.152 mW (power bench), the latches from 389 to 640 uW: the second inverter's gate
and drain, the wider gate and the run now driven harder toggle every ring period. The
clean-clone CI run of d631aae (34.6 minutes on 8 cores) printed the same figures at every corner
and met every row but power.

## CI time

**CI over its two-hour limit.** The first clean-clone run with the model, agreement and counter
benches took 121.1 minutes on another machine of eight cores, and CI stopped its run at 7200 s in the planted-fault check. The spec check alone took
6902 s, with eight benches running at once and the capture searches four transients each. Causes,
from ngspice's `rusage` on copies of the decks at tt:
- `alterparam` and `reset` re-parse the whole netlist: 2.0 s of subcircuit expansion and 0.7 s
  of parsing a run, against 0.8 s for the DTC transient itself. The 512-run DTC sweeps of
  `dtc_step` and of the model bench paid this every run, and `dtc_range` four times a sample.
- `bias` ran 15 us at 0.1 ns steps (204 s at tt), for settling figures held to 500 and 1000 ns.

Fixes: the codes and the mode go in by `alter` on their sources (`characterise::code_alters`
for the model's table), which gives the same delays to the last printed digit at tt (dtc_step
1.7286 and 1.9424 ps, dtc_range 1.59463 and 1.71779, the model's 512 table entries), at 0.7 s a
run; `dtc_range`'s four DTC runs end 3.5 ns after start rises and its first run 2 ns after start
falls, past the last edge each measures; `bias`
takes 0.5 ns steps (settling 204.4 and 101.6 ns at tt, against 204.4 and 102.1). Listing the
benches longest first in the configuration changed nothing: sign-off starts them in the order of
the specification's rows.

**Still as long after those fixes.** In the next clean-clone run on that machine, with the fixes above, the
spec check took 6878 s against 6902 s (two benches of `signoff sim` at tt ran beside it in its
last 35 minutes). Sign-off runs eight benches at once in the order of the rows, so the model
bench, the longest, started only when `dtc_step` (one ngspice run of 512 transients a corner, 27
to 40 minutes beside the convert bench's searches) and convert freed their places, 44 to 52
minutes in, and at ff_cold it ran 63 minutes from there, its DTC table after its capture search.
Fixes: `dtc_step` is a command bench (`scripts/dtc_step.tcl`) that runs `characterise::dtc_table`
in four decks at once; the model bench starts its DTC decks beside its ring runs and capture
search, at a lower priority (`characterise::dtc_launch`, `dtc_collect`); and the table's runs
after a deck's first of each edge stop 150 ps after that edge instead of at 3 and 1.5 ns. At tt
`dtc_step` read 1.7290 and 1.9420 ps (1.7286 and 1.9424 from the deck bench, whose sign-off deck
differs from a command bench's), and the model bench wrote the same parameter file and
calibration table as the first run.

In the clean-clone run after these fixes the model bench started 24 to 27 minutes in, against 44 to 52
before. Its DTC decks, at the lower priority, had done 55 to 120 of their 128 runs each when its
capture search ended, about 93 minutes in, so its DTC table still ended the spec check; the
machine stayed loaded to the end (a load of 20 to 45 on eight cores), so the run is bound by the
CPU that the capture searches take.

**Compact capture pulses moved the tt calibration onto a bubble.** A capture search that
scheduled each step afresh, each pulse aimed at its bracket's middle instead of leaving room for
any aim in the search range, made the full-loop decks 8 % and the measurement-mode decks 17 %
shorter. It moved the capture paths by up to 3.5 ps (t1 rising -41.6 to -45.1 ps, t6 falling
55.4 to 57.9 ps), inside the search's 3.9 ps resolution, since its probes fell on other offsets.
The model bench at tt then stopped on boundary P = 16 in full-loop mode (taps 0000101 at
1961.2 ps, a bubble at t2): e2's window there is about 1.4 ps (DR23), narrower than the search
resolves, so its sign follows where the bisection happens to probe. The change was dropped and
the search schedules its pulses as before; the samplers that replace the latches are to widen
that window.

**Longer steps for the code-step bench are too coarse.** Tried to shorten `code_step`, whose
four 515 ns runs a corner hold 20 ps maximum steps. In its held runs at tt (both codes fixed from
the start, start 500 ns later), 200 ps and 1 ns steps moved the DTC delays by up to 90 ps from the
20 ps run: both codes 255, falling input 146.0, 158.0 and 158.0 ps at 20, 200 and 1000 ps;
both codes 0, rising input 206.7, 285.0 and 296.4 ps. At 20 ps the falling delays agree with
`dtc_step`'s 5 ps runs to 2.3 ps (146.0 against 145.9 ps at code 255, 295.5 against 293.2 at
code 0); the rising ones were not compared like for like, since `dtc_step` holds the other DAC at
128. Step and held runs agreed to 0.0011 ps or better at every step length, since they share one
grid up to the step. The bench keeps its 20 ps steps.

**Five runs a core.** The clean-clone run of 30d11b3, the tree of the last run above, took 47.9
minutes on the eight cores of this machine against 108.8 minutes on the other, spec check 2739 s.
Sampling the simulators every 15 s showed thirty to forty-eight runs on eight cores for the first
46 minutes: signoff hands each bench one core and runs eight at once, but the convert and model
benches start four capture decks a step and the model bench four DTC decks beside them. The
capture searches took about 11,500 of the 18,000 CPU seconds sampled from the tenth minute on. One DTC deck of 128 runs
took 65 s of CPU with eight copies at once and 94 s with 24 at once (about 140 s in the run).
Tried: every deck waited for a slot, a file locked for the run's life, one a core. The first
try counted the cores with `nproc`, which takes signoff's `OMP_NUM_THREADS=1` and gave one slot,
so every deck ran in turn; that run was stopped. With eight slots (run of 9c6ee79) the decks took
about a sixth less CPU and printed the same figures to the last digit, but the run took 3038 s,
against 2875 s: each capture search, eight steps in turn, now waited for cores, and the last
chains (ff_cold, one deck run again at 2 ps steps after a time-step stall) ran on three or four
cores for the last ten minutes. The slots were withdrawn.

**The run of 96864a9 took 102.8 minutes.** The clean-clone run of the reference with a mostly
nmos-tracking dac_p master took 6168 s, against 2281 s for the landed tree before it; its spec
check took 5928 s, and the convert and model benches 55 to 65 minutes a corner. The change adds
60 `dtc_range` runs for the two fast-corner mismatch rows, about a minute of CPU each. One
capture deck of that run (convert, tt, measurement mode, step 3) took 33.7 s alone on the new
reference and 37.2 s with the former one pasted in, so the reference does not slow the decks.
The run's last 18 minutes shared the machine with `make calibrate`. The rest of the difference
is not explained yet; the run stays inside CI's two hours by 17 minutes.
The clean-clone run of 5609328 (documents only, the same figures) had the machine to itself
and took 5234 s, its spec check 5011 s. Midway through that check about 20 capture decks of the
convert and model benches, from all four corners, ran at once on the 8 cores (load average about
40, read from `ps` and `uptime`); that crowding is the likeliest remaining cause, not yet tested.

## Tap samplers (branch tap-samplers, not landed)

A first cut of the edge samplers that are to replace the transparent latches is on branch
tap-samplers: each tap a StrongARM sense amplifier that compares its node with the node's own
inverted copy, an SR latch and the tap buffer; one stop tree (stop, then `open`, then `clk`) for
all seven; a count gate on t6 that gives the counter its falls (`fall`) and a new parity stage in
the counter its rises (`rise`), with the decoder adding the one fall of t6 that can lie between
the gate's instant and the samplers'. The core was redrawn with them (DRC and LVS clean), and on
the extracted core the power bench read 0.749 mW at tt (ring 245 uW, taps 166 uW, counter with
its parity stage 216 uW, reference and DACs 122 uW) and the core bench 145.5 ps of mean element
delay at ss_cold. It was not landed, because the convert bench's capture search failed in place
at tt and ss_cold (last entry below). These in-place figures come from `signoff sim` runs of
working trees on the way to branch commit d233345 (power and core bench with the sizes of that
commit but one 4 um clk driver; convert with the driver doubled, as committed), not from a CI run.
The standalone figures below come from a deck of 61
samplers, each fed a ramp 5 ps later than the last, clocked through a copy of the stop tree;
"rise" and "fall" give how late after the stop pin a node crossing mid-rail is still taken.

For comparison, the transparent latches on main give, in the clean-clone CI run of 8a3cb4b, a
smallest effective element delay of 0.012 of the mean element delay at tt, -0.478 at ss_hot,
-0.090 at ss_cold and 0.239 at ff_cold, and capture paths 35.1, 83.1, 93.8 and 19.7 ps apart
between the modes on t3 to t6 (convert bench, `smallest_width_ratio` and
`capture_mode_difference_ps`).

**A shared reference was too weak.** The first sampler compared the node with vref, a
self-biased inverter near the ring's switching point (0.85 V at tt, 0.67 V at ss_cold). With the
node low only the reference side discharges, through a device whose gate sits near its
threshold: at tt its output was still at 1.62 V 300 ps after clk rose, and at ss_cold it would
be slower still, while the ring moves on. The node is now compared with its inverted copy, so
one side of the amplifier always has its gate at a rail.

**Rising and falling nodes were taken up to 100 ps apart.** Comparing the two inverted copies
(the node through one and two inverters) took rising nodes 90 to 108 ps later than falling ones
(80 ps edges, tt and ss_cold). The node against one copy took them 30 ps earlier at tt. A wider
node-side device (0.84 um) brought that to 15 ps, but slowed the ring by 8.8% at ss_cold
(schematic), and the drawn core reached 152.6 ps of mean element delay there, over the 150 ps
limit. The node side is back at the minimum and the copy side is made longer instead: with the
input inverter's pmos at 0.42 um, lengths of 0.15, 0.6 and 0.8 um gave -20, +25 and +55 ps at tt.
0.45 um was chosen. The ring's falling outputs are faster than its rising ones, so a capture
that takes rising nodes slightly later widens its narrowest windows. On the schematic core at tt
(node side 0.84 um, copy side 0.15 um) the capture paths spread only from 212 to 278 ps over
every tap and edge, against -104 to 90 ps for the latches, but the narrowest window was 16.6 ps
in measurement mode, against the 43.5 ps (half the mean element delay) that the plan asks for.

**The input inverter's pmos was halved.** With the former input inverter (pmos 0.84 um) and the
amplifier's device on each node, the loop elements were 6.5% slower than with the latches at
ss_cold (schematic). With the pmos at 0.42 um they are within 0.3% of the latches' (e3 to e6)
and the DTC 3.8% faster, so the loop and the counter's timing stay where they were.

**Stop pulses slow the ring.** While clk is high a sense amplifier's input device conducts to
ground and loads its node more, so each 1.3 ns stop pulse of the capture search delayed the
ring's later crossings by about 90 ps in full-loop mode and 70 ps in measurement mode. The first
step's later probes then landed hundreds of ps off their aim, where the node had already moved
on, and one capture path came out at 743 ps. A probe more than 60 ps off its aim is now re-aimed
from its measured crossing and takes no part in the bracket (the convert bench prints how many,
`capture_stray_probes`). The samplers also take their nodes about 250 ps after the stop pin at tt
(two stop-tree stages and the amplifier), so the search range moved from -700 to 300 ps to -100
to 700 ps.

**The count cannot be reconciled from the code alone.** With the count frozen at the gate's
instant and the taps taken at the samplers', a fall of t6 between the two leaves the same taps
(edge just past t6) as a fall just before the gate, with a count one lower. The first plan made
tap 6's own SR latch follow t6 until the gate froze it and let its sampler set it, which a
reviewer showed can leave a runt that the counter takes. The parity stage in the counter gives
t6 at the gate's instant instead (count and parity), and the decoder adds the one fall between.

**Wider inputs did not fit the ring's floorplan.** The 0.45 um copy-side device widened each
input block by 0.3 um, so the inputs of t0 and t1 overlapped and t5's input had to step 1 um
from its node. e0 now stands 0.9 um off the DTC and e4 to e6 2.95 um apart (2.5 before). Magic
also left the script painting inside a device cell when a size was first needed in mid-drawing,
so every device cell is made before the core.

**In place, a low node is decided too slowly.** On the extracted core the clk net carries
about 60 fF (35 fF of it wiring), and with one 4 um driver it rose over about 150 ps, 200 ps
after the stop pin at tt; the driver is now two in parallel and `open`'s inverter twice as
wide, which brought the rise to about 100 ps. The capture search still failed at tt (t2 falling
in measurement mode ran out of its range) and at ss_cold (t0 falling, full-loop mode); at
ff_cold it finished, with capture paths of 250 to 349 ps, a narrowest window of -2.9 ps
(full-loop mode) and 45.4 ps between the modes on t3 to t6. A
transient of one probe showed why: with t3 low when clk rose, the amplifier's copy side, through
the long 0.45 um device, pulled o2 down so weakly that after 200 ps it stood at 0.49 V against
the cross-coupled pmos, the node rose again meanwhile, and the tap kept its previous value. The
long device that centres the rising and falling captures is the one that decides a low node, so
the next try must centre them without weakening either side (an asymmetric precharge of d1 and
d2, or a stronger regenerating pair), and keep the decision well inside a measurement loop at
ff_cold (about 280 ps).
