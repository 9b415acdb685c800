Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who read only the
specification and the plan. They worked concrete cases by hand and reported the faults below, each
with its failing case. A second reading of the plan and specification added cases R1 to R4. The
table says where each case is covered now. Where a run is too long for CI it is a make target, and
its recorded result is in ``doc/runs/`` when it has been run; a target that has not been run yet
says so here.

.. list-table::
   :header-rows: 1
   :widths: 6 10 36 26 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR1
     - serious
     - The counter's first stage needs about 1.05 ns (ss, 100 C) and 1.1 ns (ss, -40 C) of
       clock-to-Q plus setup, while the planned ring ran 0.85 to 1.0 ns at ss.
     - Measurement loop of at least 1.2 ns at ss_hot and ss_cold. Loop elements use L = 0.16 um,
       which gives 1.36 ns at ss_hot and 1.39 ns at ss_cold (ring bench, schematic).
     - ``ring.period_ps`` at every corner; convert rows ``convert_long_meas`` and
       ``convert_long_full`` with the counter on transistors; ``counter_flow`` slack (pending, the
       flow is not built yet).
   * - DR2
     - serious
     - A DTC sized as three plain elements with full scale twice the offset gives a range ratio of
       1.10 at tt, and a resistor reference loses range at ss.
     - DAC law Iu(255 + 2 code), strong e0, reference from long-channel MOS devices whose gates sit
       at a rail.
     - ``ring`` and ``dtc_range`` at every corner from one run each; ``dtc_step`` at every corner.
       The range misses at ss_cold are listed in ``signoff/pending``.
   * - DR3
     - serious
     - Transparent latches and the counter push tt power to 0.82 to 1.12 mW.
     - Ring near 1.2 GHz at tt, small latches, each part on its own supply pin.
     - ``power`` bench, parts printed beside the total.
   * - DR4
     - serious
     - Prediction from ring elements alone reads the typical code one high, because the latches
       sample 20 to 45 ps after the stop pin.
     - The start path and each latch's capture path (per data edge) are measured in place on the
       top with the drawn core and enter the prediction.
     - ``convert`` (``capture_*`` lines); ``make dr4-sweep`` steps stop by 1 ps across the boundary
       of the measurement-mode element nearest 800 ps. On the first cut, at tt, the code changed
       8.7 ps after the predicted boundary, under a quarter element (``doc/runs/dr4_tt.txt``); not
       run again on the drawn core.
   * - DR5
     - serious
     - A full-loop conversion that ends with latch 6 at 0, then clear and stop falling, clocks the
       counter before start.
     - The counter counts falling edges of latched t6; clear is released after stop falls.
     - ``convert`` puts a conversion that ends with latch 6 at 0 first (``first_tap6 = 0`` at tt)
       and the next conversion must be exact.
   * - DR6
     - serious
     - At 800 ps t6 never falls at most corners, so a dead counter passes.
     - Conversions near 16 loops in both modes.
     - ``convert_long_meas``, ``convert_long_full``. The planted counter fault comes with the
       counter's own benches (pending).
   * - DR7
     - moderate
     - With en low the DTC has no pull-down and the loop runs on.
     - en low pulls vbn to vdd and vbp to vss and cuts every bias current.
     - Project rows ``enable_ring_rests`` and ``enable_dtc_inverts`` (``enable`` bench: top, ctrl = 1,
       en falling 1 ns before start falls, t2 to t6 static within 3 ns) at every corner in CI;
       ``bias`` bench for the en-low levels. The supply ramp with en low is not built yet and is
       listed in ``signoff/pending``.
   * - DR8
     - moderate
     - Stop on a t6 edge can leave latch 6 mid-rail; count and parity then disagree.
     - Outputs valid 8 ns after stop; the decoder flags codes at e6.
     - ``make dr8-sweep``; decoder tests for the e6 flag. On the first cut, at tt, the 21 steps
       of 1 ps around the predicted first t6 edge all read P = 6 (flagged e6) with count 0, so
       the real edge lay more than 10 ps after the predicted one (``doc/runs/dr8_tt.txt``). The
       sweep now spans 80 ps in 2 ps steps around a prediction from delays taken in place:
       not run again in this step.
   * - DR9
     - moderate
     - A whole run with mismatch and faults takes about 77 CPU minutes.
     - Faults aimed at short benches; mismatch only on ``dtc_range``.
     - ``make dr9-timing`` (whole run held to two cores): not run. The spec check alone took 2322 s on eight cores in the clean-clone run, so a whole run held to two cores would take about two and a half hours
   * - DR10
     - moderate
     - The slow Liberty corner was timed at 1.60 V, 100 C against ss_hot's 1.62 V, 125 C.
     - Each Liberty corner is timed 3% below the shortest ring period of its paired corner.
     - ``convert.clock_margin_ps`` at every corner, against ``rtl/lapsel_counter_clock.tcl``.
   * - DR11
     - serious
     - The counter's first stage as dfrtn_1 with an inverter from Q to D needs 1.35 ns (ss, 100 C)
       and 1.52 ns (ss, -40 C) with the 5% derate, longer than the ring periods it counts.
     - Synthesis steers every stage to dfrbp_1 with Q_N on D; stage 0 takes latched t6 through a
       clock inverter and stages 1 to 5 take the previous stage's Q_N.
     - ``make counter-sta`` (``doc/runs/counter_sta.txt``), pre-route, at the periods of
       ``rtl/lapsel_counter_clock.tcl``. The routed flow's slack rows are pending with the flow.
   * - DR12
     - serious
     - The mean element delay was 148.7 ps at ss_cold on the schematic, with nothing left for the
       drawn core's wiring.
     - Ring, e0, e2 and the DTC loads re-sized on the extracted core, with the loop held at the
       counter's period.
     - ``ring`` at every corner on the extracted core: 87.1 (tt), 129.6 (ss_hot), 143.5 (ss_cold) and 63.4 ps (ff_cold), with the loop at 1172 and 1256 ps at ss_hot and ss_cold (clean-clone sign-off run). The 142.5 ps aim is missed at
       ss_cold; the 150 ps limit is met.
   * - DR13
     - serious
     - The falling-input ratio spanned 1.15 to 2.37 over corners and crossings, and the rising
       one read 1.186 in one mismatch sample.
     - Long starve and diode units (0.5/1.0), the dac_p master mixing more nmos-tracking current,
       unit currents set on the extracted core, and the rising range taken in full-loop mode,
       where the input rises at the loop phase it has in use.
     - ``dtc_range`` at every corner and over 30 samples at tt, ``dtc_step`` at every corner,
       the crossing ff 1.62 V 125 C (``doc/runs/crossings.txt``): ratios rise / fall 1.59 / 1.72 (tt), 1.48 / 1.80 (ss_hot), 1.80 / 2.09 (ss_cold), 1.44 / 1.25 (ff_cold); worst of 30 samples 1.32 rising (sample 16) and 1.53 falling (sample 7); largest step 3.19 ps rising and 3.71 ps falling at ss_cold (clean-clone sign-off run); 1.74 / 1.58 at the crossing ff 1.62 V 125 C.
   * - DR14
     - moderate
     - Block delays from an unrolled chain made long conversions drift.
     - Block delays and capture paths are measured in place on the top with the extracted core:
       each arc is the mean of its passes over eight passes of the free-running ring, and each
       capture path is found by bisection with stop pulses against the running ring.
     - ``convert_long_meas`` and ``convert_long_full`` at every corner; ``make range-sweep``:
       not run in this step. It needs about 90 CPU minutes at tt, and the machine's time went to the sign-off runs. In the clean-clone run at 8fe4dd8 the 16-loop conversions read 0 elements off at tt and ff_cold in both modes, and at ss_cold 1 element off in full-loop mode and 2 in measurement mode, where the boundary is decided by latch 2 (see the capture review below); at ss_hot the bench stopped on an ngspice time-step failure. Both are listed in ``signoff/pending``.
   * - DR15
     - serious
     - The DTC window: M = (e0 + d0 + L)/(7 - 0.75 r) caps r near 2.0 at ss_cold.
     - As DR13; with L at the counter's floor the budget is set by d0 on t1's load.
     - As DR13, and ``doc/design_notes.md`` (re-centred on the extracted core).
   * - DR16
     - serious
     - Calibrated delays are effective delays, each bound by two capture paths.
     - ``model.cal_error_ps`` is taken against the model's effective delays (element plus the
       capture path of the latch before less its own) and the first-pass sum.
     - ``model`` bench at every corner; ``tests/calibrate.test`` (known answers).
   * - DR17
     - moderate
     - Section 3.4.1 divisors depend on m as well as N.
     - ``calibrate::passes``: N + 1 passes when m is 2 or more, N otherwise, code_p taking the
       larger half.
     - ``tests/calibrate.test``: passes against the path for N 0 to 17 and m 0 to 6, single
       boundaries at (14, 1), (14, 2), (15, 1) and (15, 2), and a divisor one pass off failing.
   * - DR18
     - moderate
     - A 31 to 32 carry settles 8.0 to 8.3 ns after stop at ss_cold.
     - Count is read 10 ns after stop.
     - ``convert`` reads at 10 ns; ``make carry-sweep CORNER=ss_cold``: not run in this step, for the same reason.
   * - DR19
     - moderate
     - A linear search for each boundary costs 1.4 million conversions a corner.
     - Bisection on the 5.2 ps grid, galloping up from the boundary below.
     - About 38,000 model conversions a corner, under a minute of the ``model`` bench at tt.
   * - DR20
     - serious
     - The capture search read taps 0.6 ns after stop, so late captures at ss_cold read as missed
       and the 16-loop measurement-mode conversion read 2 elements late.
     - The search reads 1.2 ns after stop with stop high to 1.3 ns. A conversion's taps and count,
       read 10 ns after stop, must be within a tenth of the supply of a rail. A capture read is
       taken by its side of mid-rail and counted when still between the rails, because a latch
       that closes at its balance point regenerates with a time constant of about 1.4 ns at
       ss_cold (see the design notes and the review below).
     - ``convert`` at every corner (``capture_slow_reads`` printed); ``make range-sweep``
       (``doc/runs/range_tt.txt``).
   * - DR21
     - serious
     - The transparent latches take 389 uW of the 895 uW at tt and track slowly at ss_cold.
     - Edge samplers that idle while stop is low, in the next step.
     - ``power`` at tt, pending with three recorded mends.
   * - DR22
     - moderate
     - Routing could turn the counter's 5 to 6 ps of pre-route slack negative.
     - Borne out (-9.5 and -14.0 ps routed). Stage 1 is clocked from stage 0's Q through a clock
       inverter of its own.
     - ``counter_flow`` setup and hold rows; ``make counter-sta`` (``doc/runs/counter_sta.txt``).
   * - DR23
     - serious
     - Effective element delays near zero or negative make codes not monotone.
     - The calibration stops on a boundary it cannot bracket and names it. The samplers of the
       next step aim at the project row on the smallest effective delay.
     - ``model`` bench at every corner (calibration_error pending where it stops).
   * - DR24 to DR26
     - serious, moderate
     - A transparent latch 6 beside samplers, its history term, and the samplers' input load.
     - Belong to the samplers of the next step.
     - Not built yet.
   * - R1
     - serious
     - No settling time after en rises or a code changes; a bench that starts from an operating
       point with en high hides it.
     - The datasheet asks for 1 us from en and 500 ns from a code change before start.
     - Project rows ``bias_settle_enable`` and ``bias_settle_code`` (``bias`` bench, transient
       from en low) at every corner.
   * - R2
     - serious
     - The rows that must hold extracted can pass on the schematic.
     - The core is drawn and has its configuration of kind analog (``signoff/lapsel_core.toml``:
       DRC, LVS, the mean element delay on the core alone, the planted layout fault), and every
       bench of ``signoff/lapsel.toml`` simulates its extraction in place. signoff still prints
       those rows as met on the schematic, since the input buffers, reference and DACs have no
       layout.
     - ``signoff run signoff/lapsel_core.toml``; the extracted core in every bench of
       ``signoff/lapsel.toml``.
   * - R3
     - serious
     - The Section 3.4.1 divisor N/2 + 1 is wrong for code_n with even N (8 rising passes of 17).
     - Divisors per code: code_p N/2 + 1, code_n N/2 for even N (and the mirror for odd N).
     - ``calibrate::passes`` and its tests (DR17).
   * - R4
     - moderate
     - e2 (and e0) have two arcs, B and A1, with different delays.
     - The prediction keys the arcs separately (``e2.b.*``, ``e2.a1.*``, ``e0.b.*``, ``e0.a1.*``)
       and the convert bench measures each arc as it is taken.
     - ``tests/predict.test`` (path and arrival cases); ``convert`` prints each arc.

Review of the first cut's changes
---------------------------------

Three changes to the plan were reviewed by a reviewer who had no part in them and who read only
the specification and the plan, working cases by hand: the extra supply pins (vdd_tap,
vdd_count, vdd_bias), the reference whose masters carry the sum of an nmos-tracking and a
pmos-tracking current, and the tap latch with an input inverter, a transmission gate and local
clock phases. The reviewer found the reference sound (no start-up state, en low turns both long
devices off, estimated tracking within 12% of the ring at every corner).

.. list-table::
   :header-rows: 1
   :widths: 8 10 34 24 24

   * - change
     - severity
     - failing case
     - outcome
     - test or run
   * - latch
     - serious
     - Four latch nodes switch every ring period, about 41 fJ against the 15 fJ budget, and the
       reference now draws 24 uA; the estimate put the total near 850 uW.
     - Not a fault in simulation: the power bench reads 0.600 mW at tt. The latch branch
       (207 uW) and the bias branch (121 uW) are over their budget lines of 110 and 90 uW, so
       the pulsed-capture fallback stays available.
     - ``power`` bench, each branch printed (``tap_uw``, ``bias_uw``).
   * - latch
     - moderate
     - The gate's nmos turns off at clkb and its pmos one inverter later, so rising and falling
       data are captured at different instants, estimated 42 ps apart at tt and 80 ps at ss_cold.
     - Measured 6 ps at tt and 17 ps at ss_cold with the input pmos at 0.84 um. The convert bench
       characterises every latch for both data edges and the prediction uses the one the edge
       brings, so the skew is part of the prediction.
     - ``convert`` (``capture_*`` lines at every corner).
   * - pins
     - minor
     - In the drawn core the ring pmos (body at vdd) and latch pmos (body at vdd_tap) may share
       an nwell, which Magic extracts as one node and LVS reports as a short.
     - Taken into the layout plan: separate nwells, or latch bodies on vdd.
     - Core LVS, when drawn (``core_layout`` in ``signoff/pending``).

Review of the drawn core's changes
----------------------------------

Six changes were reviewed by a reviewer who had no part in them and who read only the
specification and the plan: the counter mapped to dfrbp_1 with stages 1 to 5 clocked from the
previous Q_N, the rising DTC range taken in full-loop mode, capture paths found in place by
bisection in full-loop mode, block delays averaged over the free-running ring's passes, the DTC's
long units with unit currents set by the reference's mirror ratios, and count read 10 ns after
stop. The reviewer found the full-loop rising range, the averaged block delays (the once-a-conversion
arcs are single passes) and the 10 ns read sound.

.. list-table::
   :header-rows: 1
   :widths: 8 10 34 24 24

   * - change
     - severity
     - failing case
     - outcome
     - test or run
   * - counter
     - serious
     - At ss_hot the ring's 1.172 ns period less 3% leaves about 5 ps over the 1.13 ns toggle
       loop before routing; stage 0's Q_N also drives stage 1's clock pin, and routing adds
       more than 5 ps.
     - Not mended in this step. The routed slack decides it in the counter's flow; the mend
       asked for is stage 1 clocked from stage 0's Q through a clock inverter, or a slower loop
       at ss_hot (0.18 ps of mean delay at ss_cold for each ps of loop).
     - ``make counter-sta`` now; ``counter_flow`` rows, pending.
   * - captures
     - moderate
     - Capture paths are found in full-loop mode only, while t2's edges in measurement mode come
       through other arcs, so latch 2's path can differ by mode. t1's falling capture scales
       with the starve current and may leave a fixed search window at slow codes.
     - Kept for this step: the convert rows and the range sweep check the prediction in both
       modes at code 128. The search window was widened to -350 ps, and a result at a bound
       fails the bench.
     - ``convert`` at every corner; ``make range-sweep``.
   * - DTC
     - serious
     - The falling ratio spans 1.32 (ff_cold) to 2.16 (ss_cold) and the rising one reaches 1.43
       at ff_cold; with the usual mismatch loss ff_cold would fall near 1.1, while mismatch runs
       only at tt.
     - The specification's rows hold at every corner and over the tt samples. The plan's 1.45
       to 2.0 window is not met at ff_cold; a dac_p reference of its own that tracks the ring's
       hvt pmos drive is the mend asked for, left to a later step.
     - ``dtc_range`` at every corner and 30 samples at tt.
   * - DTC
     - minor
     - M = 144 ps at ss_cold is over the 142.5 ps aim.
     - As above; the limit of 150 ps is met.
     - ``ring`` at ss_cold.


Review of the pulsed capture
----------------------------

The power row missed with every latch transparent while stop is low, so latches 0 to 5 were
changed to capture in a window after stop rises, as the plan's power budget allows. The change
went to a reviewer who had no part in it and who read only the specification and the plan, with
the stop pulse cell's figures (window, close time, skew) from a deck of the cell and seven
latches. The reviewer found the power figure, the gate logic (hold cannot glitch when stop falls,
latch 6 still follows t6, reopening cannot add a count), the range and the calibration's pass
counting sound. The change was then withdrawn for this step, because the convert bench failed
with it in place on the extracted core (see the design notes, power entry), and the core is back
on transparent latches; the outcomes below describe the version kept on the branch
pulsed-capture.

.. list-table::
   :header-rows: 1
   :widths: 8 10 34 24 24

   * - change
     - severity
     - failing case
     - outcome
     - test or run
   * - latches
     - serious
     - Latches 0 to 5 start each window from their last capture, and x reaches only 76 to 82% of
       the rail in the window, so the sampling instant depends on the previous code; estimated at
       80 to 160 ps at tt.
     - Borne out: in a deck of the pulse cell and latch copies, the threshold of a late
       data edge moved 250 ps at tt with the previous capture. Mended with a preset pmos on x,
       held on while stop is low, and the gate's nmos at 0.84 um; the thresholds for either
       previous capture are now equal at tt (28 ps), ss_cold (116 ps) and ff_cold (-1 ps), and
       3 ps apart at ss_hot (30 and 33 ps).
     - The history deck named in ``doc/design_notes.md``; ``convert`` at every corner.
   * - start
     - moderate
     - start lowered 0.5 ns after stop rests t0 before latch 0 closes at ss_cold (1.01 ns), and
       the code is wrong without a flag.
     - On the branch the port table asks for start to stay high 2 ns after stop, as the
       convert bench does.
     - ``convert`` at every corner, which failed at ff_cold, ss_hot and ss_cold.
   * - in place
     - moderate
     - The window, close and skew figures come from a deck with the wiring as grounded
       capacitors; opening latches load t0 to t6 differently, worst at the starved t1.
     - The stop pulse is drawn in the core and extracted with it, and every capture path is
       found in place on the extracted core with the ring driving the latches, per latch, edge
       and mode. In place, latches 2 and 4 never captured a 1 at ff_cold.
     - ``convert`` at every corner, which failed at ff_cold, ss_hot and ss_cold.
   * - waits
     - minor
     - The count is read 10 ns after stop, and the latches now close up to 1.01 ns late; stop
       must also stay low long enough for the pulse's delay chain to reset.
     - On the branch the port table gives both waits. The 31 to 32 carry across stop at ss_cold
       (``make carry-sweep CORNER=ss_cold``) has not been run with the stop pulse.
     - ``make carry-sweep``, not run.
   * - skew
     - minor
     - hold drives six latch clocks and hold6 one; latch 0 closes 28 ps before latch 6 at
       ss_cold and 11 ps after it at ff_cold.
     - Kept: each latch's capture path is measured in place and enters the prediction; the
       skew moves the effective delays of e6 and e0 by that much. Not run under mismatch.
     - ``convert`` at every corner.
   * - ring
     - minor
     - M = 144.1 ps at ss_cold, over the plan's 142.5 ps aim.
     - As before; the limit of 150 ps is met.
     - ``ring`` at ss_cold.
   * - supply
     - minor
     - vdd_tap must stay a branch of the one vdd domain.
     - It is a pin of the vdd domain, tied by the user, as the first cut's review settled; the
       tied-high NAND input is on vdd_tap, the cell's own supply.
     - Core LVS.
   * - jitter
     - minor
     - A slow close through long-channel inverters adds jitter and supply sensitivity that a
       transient cannot show.
     - Not estimated in this step; a .noise estimate of the chain is still to be made.
     - None yet.

Review of the quiet tap outputs and the halved bias
---------------------------------------------------

The power row still missed with transparent latches, so two things changed: the tap buffer of
every latch became a NAND of the held node x and a new input g (g on stop for latches 0 to 5,
on vdd_tap for latch 6), and the reference's long devices became stacks of two with the DAC
diodes at two units instead of four, which halves every bias current and keeps vbn and vbp. The
change went to a reviewer who had no part in it and who read only the specification, the plan
and the diff of the cells, with the tt figures then known (power 0.776 mW, range ratios 1.59 and
1.70, settling 392 and 211 ns). The reviewer found nothing that breaks a binding row and the
cases below. The version reviewed had g on stop; the outcomes describe the version that went to
the clean-clone run, with g on the latch's own clk and the dac_p master at 230 units. That run met
power and every other row except at ss_hot, where a full-loop conversion read a bubble at t4, so
the change was withdrawn and is kept on the branch quiet-taps (see the design notes, power
entry).

.. list-table::
   :header-rows: 1
   :widths: 8 10 34 24 24

   * - change
     - severity
     - failing case
     - outcome
     - test or run
   * - ports
     - must fix
     - tap0 to tap5 no longer follow the ring while stop is low, against the plan's port table;
       the datasheet and the model's tap outputs must say so, and no bench may read a tap while
       stop is low.
     - The README's port table gives the new behaviour and a 1 ns wait, and the model's pending
       entry carries it as a rule. The convert bench and the decoder read the taps only after
       stop has risen, 10 ns after it in a conversion; no other bench reads them. The capture
       search read them 0.6 ns after stop, which was too early with the gated outputs (see the
       design notes), and now reads at 1.2 ns.
     - ``convert`` at every corner.
   * - kick
     - should check
     - With g on stop, g rises two inverter delays before the latch's clk closes it, so ng and q
       fall while x is still being decided and only when x is high, which would skew the rising
       and falling captures.
     - Mended as suggested: g is the latch's own clk, exported as a pin, so q moves only after
       the hold loop has closed.
     - Core LVS; ``convert`` at every corner.
   * - stop load
     - should check
     - g on stop added about 8 um of gate to the shared stop net.
     - Gone with g on clk; the stop net carries the same gates as before.
     - Core LVS.
   * - counter clock
     - should check
     - q6 now pulls down through two nmos in series, about a 0.28 um device against the former
       0.42 um, so the counted falling edge slows.
     - Borne out: at ss_cold in measurement mode tap6 was low for only 0.27 ns and the counter
       did not count. The stack is now 0.64 over 1.26 um, about the former 0.42 um device, and
       tap6 stays low for 0.42 ns there (see the design notes). The flip-flop's minimum pulse
       width was not compared.
     - ``convert`` (counter_clock) at every corner.
   * - diode mismatch
     - should check
     - Two diode units face six starve units, so the mirror's offset grows by about 1.4 and the
       rising ratio's worst sample could approach 1.2.
     - The 30 fixed-seed samples at tt read a worst rising ratio of 1.30 and a worst falling ratio
       of 1.43 (``signoff sim signoff/lapsel.toml dtc_range``, dac_p master at 225 units, before
       the final 230); CI's run gives the final figures in the README.
     - ``dtc_range`` mismatch rows.
   * - DAC bits
     - should check
     - At half the current the unit devices sit deeper in weak inversion, so the bit mismatch
       rises.
     - The step rows are run at the four corners without mismatch samples, as the specification
       gives them; no mismatch run of dtc_step was made.
     - ``dtc_step`` at every corner.
   * - leakage
     - should check
     - Off-switch leakage is twice as large against the unit current, most at code 0 and 125 C.
     - ss_hot is one of the four corners of ``dtc_range`` and ``dtc_step``; the ff, 1.62 V, 125 C
       crossing was not run with this change.
     - ``dtc_range``, ``dtc_step`` at ss_hot.
   * - settling
     - should check
     - The DAC outputs carry the same switch drains at half the current, so settling slows.
     - Bias settling after en read 392 ns at tt and 627 ns at ss_hot, after a code step 211 and
       239 ns (limits 1000 and 500 ns); CI's run gives every corner.
     - ``bias`` at every corner.
   * - tracking
     - should check
     - A stack of two tracks a long device with added body effect, and the fault patches' context
       may no longer apply.
     - A stack passes 2% over half at tt and about 5% on the pmos side at ff_cold, where the
       falling ratio fell from 1.25 to 1.22; the dac_p master went from 225 to 230 units, which
       gives 1.26 at ff_cold and 2.10 at ss_cold, as before the change. The DAC fault patch was
       remade on the new diode line.
     - ``dtc_range`` at every corner; the planted faults in CI.
   * - margin
     - note
     - The power bench averages 20 ns, which holds few transitions of the upper counter stages,
       and the latches still draw about three times the plan's 15 fJ a period.
     - The bench is the plan's; a 64-period average was not run. Pulsed capture stays the
       fallback on the branch.
     - ``power`` at tt.

Review of the model step's changes
----------------------------------

Six changes went to a reviewer who had no part in them and who read only the specification, the
plan and the changed files, and who worked cases by hand: the capture search's read, stage 1 of
the counter clocked from Q, the timed model, the calibration, the code-step bench and the
agreement bench. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 40

   * - case
     - severity
     - failing case
     - outcome
   * - capture read
     - serious
     - The plan's latch resolves within 1 ns of the stop pin at ss_cold; the measured latch does
       not (about 1.4 ns time constant), and taking a capture read by its side departs from the
       plan's rule that a read off the rails fails the bench.
     - Recorded here and in the design notes. The conversions keep the rail test; the samplers of
       the next step replace the latch and are to bring ``capture_slow_reads`` to zero.
   * - side of a slow read
     - moderate
     - A read near mid-rail that later resolves to the other side would move a capture path by up
       to 62 ps at ss_cold, about half an element; at tt the typical code must be exact.
     - Not mended in this step. Every convert row reads real conversions 10 ns after stop against
       the prediction, so such a slip shows there; the search's read was not held to 10 ns for
       mid-rail reads.
   * - search time
     - should check
     - Longer stop pulses lengthen the capture transients by about a fifth.
     - Accepted; CI's wall time is in the README.
   * - counter clear
     - note
     - The flip-flop's removal time (0.68 ns at ss_n40C_1v60) asks for clear high about 1.3 ns;
       the convert bench pulses clear for 1 ns.
     - Not changed in this step. Every conversion in the convert bench starts from count 0, so a
       clear that failed would show in the rows.
   * - counter loop
     - should check
     - The generated clock of stage 1 must now pass count0_b.
     - ``rtl/lapsel_counter_clocks.tcl`` puts each stage's clock on its CLK pin, and
       ``scripts/counter_sta.tcl`` checks that stage 1 is clocked from stage 0's Q through one
       inverter; ``check_setup`` finds no unclocked register.
   * - model per mode
     - moderate
     - With its own capture set per mode, the model hides the difference of capture paths between
       the modes that the plan bounds to 10 ps.
     - That row comes with the samplers in the next step; the convert bench prints both modes'
       capture paths.
   * - capture and DTC code
     - moderate
     - t1's capture path follows the DTC edge's slew, which the model holds at its code-128
       value, so the model's full-loop boundaries at other codes may not be the transistors'.
     - Open. The calibration figures are against the model's own effective delays, as the
       specification asks; the t1 capture search was not run at codes 0 and 255.
   * - skipped codes
     - note
     - The guard against two skipped codes could never fire in the climb, and a jump from P - 1 to
       P + 2 passed.
     - Mended: a bracket may span at most two codes (``tests/calibrate.test`` 4.3.1 and 4.3.2).
   * - narrow window
     - moderate
     - A 1.4 ps window at tt in full-loop mode is itself the DR23 fault.
     - Open with DR23.
   * - code step done
     - moderate
     - The bench could pass with no step simulated.
     - Mended: rows ``code_step_range_fall`` and ``code_step_range_rise`` hold the two held codes
       at least 50 ps apart.
   * - code step accuracy
     - moderate
     - 0.145 ps is near the simulator's default accuracy on the bias nodes, and one sample at
       500 ns cannot tell settled from drifting.
     - Open. The figure was 0.0005 ps at tt, both runs following one time grid up to the step; no
       null run or second sample time was added.
   * - agreement
     - moderate
     - The model's arcs come from the same ring as the transistor figure, so the agreement
       compares the ring with itself.
     - Accepted as the specification's figure. The model's codes are compared with the
       transistors' through the convert rows, since the prediction and the model give the same
       boundaries (``tests/model.test``, within 0.01 ps).

Review of the tap samplers
--------------------------

The change that replaces the transparent tap latches by edge samplers, one stop tree and a count
gate on t6 went, before design work, to a reviewer who had no part in it and who read only the
specification, the plan and the change, and who worked cases by hand. The design that followed
is on branch tap-samplers and was not landed (design notes, tap samplers); the outcomes below
describe that branch. The version reviewed compared each node with a shared reference (a self-biased inverter), froze tap 6's own SR latch
at the gate's instant and let its sampler set it, and left the decoder as it was. The reviewer
found sound the freeze 60 to 120 ps ahead of the sampling instant at ss, stop before start
(count 0 and the rest pattern), the first conversion after clear, the clear that follows a
reopening, the samplers' resolution against the 1.2 ns and 10 ns reads, kickback onto the ring
nodes, and en low and ctrl changes.

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 40

   * - case
     - severity
     - failing case
     - outcome
   * - R13-1 runts
     - serious
     - With the counter clocked from tap 6's SR latch, t6 switching as the gate froze (or at the
       sampling instant) could leave a runt on tap 6, and the counter could take one more fall
       than the taps show. The code is then a ring period high and looks clean.
     - Mended as proposed, on the branch. The counter counts the gated falls of t6 (``fall``), a parity stage in
       the counter counts its gated rises (``rise``), and tap 6 is a plain sampler. Count and
       parity give t6 at the gate's instant, and the decoder adds the one fall that lies between
       the gate and the samplers. A runt on either clock is then harmless, because whichever way
       the stage resolved, the decoder reads the same t6. Reopening the gate with t6 at rest adds
       a rise (parity 1), which the clear before the next conversion removes. The branch adds
       ``convert_t6_edge`` (stop in 2 ps steps across the first fall of t6 at every corner), the
       planted fault ``decode_no_reconcile`` and the decoder's tests; none of them ran in place,
       since the capture search failed first.
   * - R13-2 input load
     - moderate
     - Gate area alone does not match the former input inverter's load, because the amplifier's
       input device sits on a floating tail.
     - Measured rather than matched by area: with the input inverter's pmos at 0.42 um beside the
       amplifier's device, the loop elements were within 0.3% of the latches' at ss_cold
       (schematic ring deck); the drawn core read 145.5 ps of mean element delay there.
   * - R13-3 tail history
     - minor
     - The floating tail remembers whether the node was high.
     - The amplifier now compares the node with its own inverted copy, so one input is always
       high and charges the tail to the same level whatever the node did. The mode difference of
       the capture paths is a row (``capture_history``); the first-pass capture of t3 and t5 was
       not characterised apart.
   * - R13-4 threshold
     - moderate
     - A reference off mid-rail moves rising and falling captures apart on the slow t1 edge, and
       by up to about 17 ps over the DTC code range.
     - The shared reference is gone (see R13-3), and the threshold is the input inverter's
       switching point, as for the former latch. t1's capture path is still characterised at code
       128 only, as before.
   * - R13-5 reference
     - minor
     - The reference capacitor had no size, no start-up row and stayed on with en low.
     - Moot: there is no reference in the samplers.
   * - R13-6 power
     - minor
     - The estimate counted t0 and t1 as toggling and tap 6 at 40 fJ; recomputed about 0.62 mW.
     - The power bench read 0.749 mW at tt on the branch's extracted core.
   * - R13-7 planted fault
     - minor
     - A freeze moved by one inverter may fail nothing.
     - The planted fault is in the decoder instead (``decode_no_reconcile``: the added fall left
       out), caught by ``convert_t6_edge``.

The branch's design as built (samplers comparing the node with its own copy, the two-inverter
stop tree, the count gate and the counter's parity stage with the decoder rule) then went to a
second reviewer, again with only the specification, the plan and a description of the change.
The reviewer found sound every order of a t6 edge against the gate's freeze and the samplers'
instant, either settled state of stage 0 or of the parity stage, the parity rule through the
counter's wrap, the first pass, stop before start, and the freeze leading the sampling instant.
Every finding is open, because the branch was not landed.

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 40

   * - case
     - severity
     - failing case
     - outcome
   * - R13b-1 stage 1
     - serious
     - A second fall of t6 exactly at the freeze can leave stage 0 resolving back to 1 while its
       output dips far enough to toggle stage 1: count 3 and parity 1 for 3 edges of t6, decoded
       as count 4, a code four loops long and not flagged.
     - Open. Proposed: flag codes whose edge lies just past a fall of t6, and step stop in 1 ps
       across both t6 edges in both modes at every corner.
   * - R13b-2 clear order
     - moderate
     - A clear pulsed while stop is still high leaves parity at 1 after the reopening, so later
       codes ending with t6 low decode two loops long.
     - Open. Proposed: hold the parity stage cleared while start is low.
   * - R13b-3 search
     - moderate
     - Probes up to 60 ps off their aim still update the bracket, which is narrower than that after
       two halvings; block delays taken within stop pulses read about 7% long.
     - Open. Proposed: re-aim whenever a probe leaves the middle half of its bracket, and take
       block delays only with stop low (as the characterisation does now).
   * - R13b-4 tap energy
     - minor
     - 166 uW is about 29 fJ a period for each toggling sampler, against the plan's 15 fJ.
     - Open.
   * - R13b-5 mean delay
     - minor
     - 145.5 ps at ss_cold is over the plan's 142.5 ps; no ss_hot figure.
     - Open.
   * - R13b-6 db6 load
     - minor
     - The count gate loads only db6, so sampler 6 takes t6 later than the others take their
       nodes.
     - Open. Proposed: matching dummy loads on db0 to db5.
   * - R13b-7 wrap
     - minor
     - The reconciled count can reach 64, which must not be taken modulo 64.
     - The branch's decoder works in integers; the range stays the counter's 126 loops.

Tap latch input
---------------

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 40

   * - case
     - severity
     - failing case
     - outcome
   * - 800 ps bubble
     - serious
     - Full-loop P = 4 near 800 ps at ss_hot read taps 0100001: capture paths followed node slew.
     - Mended by a second input inverter in each latch; convert rows and smallest window at every
       corner.

DTC range at the fast corner
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 40

   * - case
     - severity
     - failing case
     - outcome
   * - fast falling range
     - moderate
     - ff, 1.98 V, 125 C, 30 samples: falling range 1.129 times the mean element delay.
     - Mended: dac_p master 78% nmos-tracking, its pmos mirror at L = 4;
       row dtc_range_fall_mismatch_fast.

Datasheet conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 40

   * - case
     - severity
     - failing case
     - outcome
   * - DTC rows, clear
     - moderate
     - DTC rows named no setting of the other code; clear had no minimum width.
     - Mended in the datasheet and README: other code 128 in the DTC rows, clear high at least 1 ns.
