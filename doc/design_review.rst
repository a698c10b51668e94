Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given
only the requirements and the plan. They worked concrete cases by hand and reported faults that
they could show. The table keeps each finding with the fix taken into the plan and the test or
run that covers it. A run named here is a bench of ``signoff/newtrak.toml`` unless it says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - Below the loop's crossover the linear amplifier looks like an inductance
       L_eq = (1 + C1/Cc)/(gm2 beta 2 pi f_u). With 0.6 mA in the output stage and f_u of
       200 MHz, L_eq is 90 to 130 nH, and the inductor ripple through it alone gives 24 to
       40 mV rms, which breaks the 30 mV tracking limit at ss_hot.
     - About 1.5 mA in the output stage (idle gm2 of at least 45 mS), f_u of at least 250 MHz
       at ss_hot, C1/Cc of at most 0.6, so L_eq stays under 45 nH at ss_hot.
     - ``sine`` at every corner (rows tracking and tracking_typical); the ``zout`` bench prints
       L_eq at 16 MHz with the idle gm2 (54 nH at tt and 158 nH at ss_hot, over the budget, see
       the README).
   * - DR-2
     - serious
     - A two-flop synchroniser on cmp in a registered search takes three cycles a bit. Built
       with two, each decision reads the previous trial and a trip point at 16.3 LSB ends at
       code 24. Built with three, calibration takes 21 to 22 us.
     - cmp is sampled on the falling edge and again on the rising edge, so a bit takes two
       cycles. The trim outputs come straight from the code register. Ready rises on the 16th
       rising clock edge after en.
     - ``tests/rtl/tb_calibration.sv`` (every half-LSB trip point, exact edge count), run by
       pytest; ``calibration`` with en raised 10 ns after a clock edge at every corner.
   * - DR-3
     - serious
     - The search runs with the replicas disconnected, so their mismatch is never trimmed. At
       N = 200 the window centre moves by 0.15 to 0.25 mA sigma, over the 0.5 mA limit on the
       worst of 10 seeds.
     - N = 15, replicas drawn as whole fingers of the output devices, replica term and one LSB
       in the residual budget.
     - ``trim`` with 10 seeds at each of the five corners (dc_current_trimmed), printing the
       mid-scale figure beside it (dc_current_untrimmed).
   * - DR-4
     - serious
     - In linear-only mode the inductor and the switch-node capacitance resonate near 60 MHz,
       inside the amplifier's loop, giving several unity crossings and 35 to 45 degrees at the
       first.
     - Anti-ringing switch (kit MOS in series with about 0.8 kohm of res_high_po) from lx to out
       while sw_en is low; margin taken at every unity crossing.
     - ``stability`` at out 0.4, 0.9 and 1.4 V at every corner, 24 pF only, 500 points a decade
       from 10 kHz to 2 GHz.
   * - DR-5
     - serious
     - At 1.4 V out from 1.62 V the class-AB PMOS would need about 1 mm to carry the whole
       28 mA, and its gate capacitance would undo DR-1 and DR-4.
     - PMOS sized for 15 mA at 1.4 V from 1.62 V (450 um). Bandwidth taken at 0.4 and 0.9 V
       out; stability keeps all three levels.
     - ``bandwidth`` at 0.4 and 0.9 V out at every corner; ``sine`` at ss_cold and ss_hot.
   * - DR-6
     - serious
     - The worst efficiency corner is ff_hot, where a constant-gm bias on res_xhigh_po would
       grow 1.86 times and the quiescent power alone would reach 7.4 mW.
     - Bias on res_high_po, with a threshold-referenced branch added to flatten the spread over
       the corners; ff_hot named as the efficiency corner.
     - ``sine`` efficiency at every corner, printing the supply current beside it; ``idle``.
   * - DR-7
     - minor
     - Dead time from plain gates spreads 2.9 times over the corners.
     - Current-starved non-overlap delay fed from ib_drv.
     - The ``deadtime`` bench prints both dead times.
   * - DR-8
     - minor
     - Benches that feed the bias nodes from an ideal source hide the bias block's corner
       movement.
     - Every bench uses the real bias block and power stage.
     - The decks in ``benches/`` contain no current source on a bias node.
   * - DR-9
     - minor
     - The loop-delay budget did not add up, and the comparator's delay was quoted for a step
       while its input ramps at 1.8 to 4.1 mV/ns.
     - Comparator delay specified on a 4 mV/ns ramp; loop delay budgeted at 8 ns at typical and
       12 ns at ss_hot.
     - The ``comparator`` bench, at input levels of 0.4, 0.9 and 1.4 V.
   * - DR-10
     - minor
     - An on-chip hold at VDD/4 gives 0.405 to 0.495 V over the supply.
     - No on-chip hold; the envelope source holds env at 0.45 V until ready.
     - ``sine``, ``calibration``, ``trim`` and ``idle`` hold env at 0.45 V until after ready.
   * - DR-11
     - minor
     - CI takes about 65 minutes on two cores, mostly from the model bench repeating the whole
       sine run.
     - The model's transistor reference starts from a fixed mid-scale code.
     - Not yet covered: the model bench is not built.

Review of the revision
----------------------

The first landing missed tracking and phase margin at ss_cold and efficiency at ff_hot, because
the floating class-AB control could not hold the output stage's quiescent current from 1.62 V.
The plan was revised (quasi-floating NMOS gate, the comparator's input range, the layout of the
linear stage) and reviewed again by one reviewer who had no part in it, working by reading and
hand calculation from the specification, the revised plan, the first review and the landed
netlists and figures.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-12
     - serious
     - With a quasi-floating NMOS the stage sinks DC current only up to Iq. The first trim bench
       forced 8 mA into out with 24 pF and no PA resistor, so out would run up to the PMOS
       drain diode and the search would see the comparator far out of its range.
     - The DC sink capacity is Iq, and no mode or bench asks for a sustained sink. The trim
       bench holds the PA load, searches with env at 0.45 V, and reads the window's edges on a
       40 mA/us triangle, which sinks beyond Iq for under 0.25 us at a time.
     - ``trim`` (dc_current_trimmed) on 10 seeds at every corner.
   * - DR-13
     - serious
     - A hold current copied from the bias through one finger cannot put gm2 over 45 mS at the
       slow corners and keep Iq under 2.3 mA at ff_hot.
     - Four hold fingers of the output NMOS at its current density, fed from ib_hold.
     - ``zout`` at every corner, and on 10 seeds at ss_hot and ff_hot (``make corners``).
       The gm2 budget is not met, see the README.
   * - DR-14
     - serious
     - At the handover from calibration (18 mA sourced) to tracking, the coupling capacitor
       lifts gn and the NMOS current rises to about four times Iq, decaying with the hold's
       time constant, inside the sine bench's efficiency window.
     - The hold's time constant is 0.3 us (135 kohm with 2.2 pF), so gn is back at its idle
       level about 2 us after ready.
     - ``sine`` at ff_hot (efficiency); a run of the sine deck at ff_hot that saved gn and
       both output devices' currents, on the schematic of an earlier cut (hold of 25 units,
       Cc of 1.5 pF), showed gn within 4 mV of its idle level 2.5 us after ready. It has
       not been repeated on the final stage.
   * - DR-15
     - serious
     - With complementary comparator pairs the offset moves from one pair's to the other's
       across the input range, and the search nulls it at 0.9 V only.
     - See the comparator's note in ``doc/failures.rst``. The trim bench reads the residual at
       out 0.4, 0.9 and 1.4 V and reports the worst.
     - ``trim`` on 10 seeds at every corner (dc_current_trimmed); ``comparator`` at 0.4, 0.9
       and 1.4 V in ``make corners``.
   * - DR-16
     - serious
     - An lvt output PMOS at L = 0.35 um would add gate capacitance and replica mismatch.
     - The output PMOS stays pfet_01v8 at L = 0.15 um. The transfer bench drives its gate to
       ground at out 1.4 V and prints the current (19.6 mA at ss_cold, 1.62 V, against 15 mA
       asked).
     - ``transfer`` (pmos_full_drive_ma_out1p4) in ``make corners``.
   * - DR-17
     - minor
     - With the hold diode's drain at its own gate voltage, drain-induced threshold shift moves
       Iq by about +70 % at out 1.4 V and -20 % at 0.4 V.
     - The hold fingers' drains are brought to within about 0.1 V of out by a follower and a
       PMOS level shift, down to about 0.8 V, below which they stay there.
     - ``zout`` at out 0.4, 0.9 and 1.4 V.
   * - DR-18
     - minor
     - Two NMOS replica fingers cannot sit at both ends and the middle, and the hold fingers
       had no place in the layout.
     - One NMOS replica finger at each end with a dummy beyond it, the hold fingers
       mid-array.
     - LVS of the drawn linear stage.
   * - DR-19
     - minor
     - The first zout bench printed gm2 as the sum of the devices' gm, which overstates a stage
       whose NMOS gate is coupled through a capacitor, and read only the NMOS current.
     - gm2 is the PMOS gm plus the NMOS gm times the measured gn/gp ratio at 16 MHz, and both
       devices' currents are printed.
     - ``zout``.
   * - DR-20
     - minor
     - While en is low gp is undriven and the coupling capacitor pulls it toward gn, so the
       output PMOS could conduct during the supply ramp.
     - gp is pulled to vdd and gn to vss while no current flows in ib_hold, which the bias
       gives only while en is high.
     - ``idle`` prints the supply current before enable (3.3 uA at tt).

Changes since the reviews
-------------------------

The linear amplifier has a sense port ``outs`` beside its output ``out``. The gain network hangs
from ``outs``, and the two are tied in the top cell. The stability bench puts its injection source
between them, because a loop-gain probe cannot be placed inside a drawn cell. This change has not
been reviewed.

The current sense no longer takes a bias current. The bias block's second output, once
``ib_sense``, is now ``ib_hold`` and feeds the linear amplifier's hold fingers and the detector
that parks the output stage while the bias is off. The comparator's trim step is 1.6 mV at sense
instead of 1 mV, because its untrimmed offset is about 10 mV sigma. These changes have not been
reviewed.

Review of the whole specification as built
-------------------------------------------

With every row met and both configurations at SIGNOFF PASS, the landed design was read by one
reviewer who had no part in it (netlists, benches, the layout script, the model and the run
folders of a clean-clone CI run), and the plan for drawing the comparator, power stage and bias by
another. Both worked by reading and hand calculation. DR-21 to DR-27 are faults in the landed
design, DR-28 to DR-33 faults in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-21
     - serious
     - The zout bench took the DC sense gain from an operating point with 1 mA forced into out,
       which converged to a state no transient reaches (out 2.28 V, gn 0.04 V at tt), and
       printed 5.7 mV/mA against about 10 at 16 MHz. The model's centre law divided by it.
     - The DC gain comes from operating points that source 0 and 2 mA, each checked to lie
       within 10 mV of 2 env (the bench quits otherwise), and out is printed beside it.
     - ``zout`` at every corner (``make corners``) and inside the ``model`` bench.
   * - DR-22
     - serious
     - At ff_hot the DC loop gain was 28 to 42 dB against 50 to 62 at the other corners, and on
       the sine out sat 13 mV above 2 env at the bottom.
     - The top mirror and its cascodes were in triode in the 0.45 V that gp leaves below vdd at
       ff_hot. They are larger and biased for that room, and the NMOS cascodes wider (see
       ``doc/failures.rst`` and ``doc/attempts.rst``). The loop gain is at least 46.5 dB and the
       idle error at most 2.8 mV at every corner and level (schematic; 45.8 dB extracted).
     - ``transfer`` (idle_error_mv, loop_gain_db at 0.4, 0.9 and 1.4 V, no DC load) at every
       corner in ``make corners``; the model takes the idle transfer table.
   * - DR-23
     - minor
     - The hold servo (hold fingers, the PMOS that lifts their drains, the hold node's capacitor)
       is a feedback loop that no bench showed.
     - No change. The hold bench moves the hold fingers' gates onto a net of their own and takes
       the loop gain by double injection, because both sides of the hold node are of high
       impedance. It gives at least 58.3 degrees at the eleven corners and three levels (schematic).
     - ``hold`` at every corner in ``make corners``.
   * - DR-24
     - minor
     - The start-up bench settled and bounded ib_la alone, so a threshold loop that never
       started passed with ib_la at a wrong value.
     - Each of the four outputs must settle and end inside its bounds (5 to 20 uA for ib_la,
       6 to 18 uA for ib_hold, 6 to 16 uA for ib_comp and ib_drv, the corners' spread with
       about 30 % margin); settle_us is the latest of the four, or the whole record where one
       is out of bounds.
     - ``startup`` (bias_startup); the fault ``tests/faults/threshold_kick.patch``, which the old
       bench passed with ib_la at 160 to 270 uA.
   * - DR-25
     - minor
     - gm2 was computed from device parameters, and the 10-seed Iq check read the NMOS, which
       the hold pins.
     - gm2 from the 16 MHz impedance (the current the 24 pF does not take, over v(gp)), and the
       idle current read on the PMOS, bounded at 2.9 mA on 10 seeds at ff_hot.
     - ``zout`` in ``make corners``, with 10 seeds at ss_hot and ff_hot.
   * - DR-26
     - minor
     - The model's search took the sense offset with the replicas connected, and the body
       diode's drop was fixed at 0.7 V.
     - The search uses the sense offset with cal high from the zout bench, and the diode's drop
       is read from the deadtime bench at the corner.
     - ``tests/test_model.py``; the ``model`` bench.
   * - DR-27
     - minor
     - Budgets of the plan that are missed did not stand in the pending list, and two size
       comments gave resistor values below the kit's.
     - Every missed budget has a row in ``signoff/pending`` with its figure; the comments give
       the kit's values.
     - ``signoff/pending`` as CI prints it.
   * - DR-28
     - serious
     - The mean linear-stage current in tracking is the trimmed centre plus half the difference
       of the overshoots past the two window edges, slope times loop delay on each. With the
       power stage's rising delay at 1.84 ns against 0.47 ns falling it reached +1.47 mA at
       ss_hot and out 1.4 V, and the search and the trim triangle do not see it.
     - The loop delay is budgeted at 4 ns on each edge with the edges within 1 ns, and the mean
       current in tracking is measured at 0.4, 0.9 and 1.4 V against plus or minus Iq/2.
       Both edges are now under 3.4 ns and within 0.91 ns of each other at the eleven corners.
     - ``comparator`` and ``deadtime`` at every corner (``make corners``, loop delay table);
       ``tracking``, which holds env at 0.2, 0.45 and 0.7 V after calibration and prints the
       mean, at the five corners in ``make corners``; the misses stand in ``signoff/pending``.
   * - DR-29
     - serious
     - No hold law on res_high_po gives 45 mS of gm2 at ss_hot with at most 2.3 mA at ff_hot,
       and the OFDM row loses about 1 mV for each ns of loop delay at ss_hot, with 0.9 mV of
       margin.
     - gm2 of 45 mS stays a budget in ``signoff/pending``, the PMOS's idle current at ff_hot is
       bounded by the efficiency at 57 % (about 2.9 mA), and the margin is won first from the
       loop delay.
     - ``model`` at every corner; ``zout``; ``doc/attempts.rst``.
   * - DR-30
     - serious
     - The locked rows planned for the drawn comparator, power stage and bias barely move when
       their layouts go wrong.
     - Each drawn block's configuration also bounds the block's own extracted figures, and each
       new cell carries a layout fault that one of them catches.
     - The bias's four current rows in ``signoff/bias.toml`` on the extracted cell, with the
       layout fault ``bias_mirror_gate`` (ib_drv). The comparator's window and delay rows in
       ``signoff/comparator.toml``, whose delay rows and layout fault ``comparator_o1_wire``
       stand in ``signoff/pending`` while the drawn comparator misses 3 ns. The power stage is
       not drawn yet.
   * - DR-31
     - serious
     - Three more configurations and the feed-mirror fault's five model benches would take CI
       well past 30 minutes.
     - The trim bench's mid-scale pass skips the search, the configurations run side by side
       under one limit on cores, and the feed-mirror fault is caught by a row of the project's
       own that holds the OFDM figure at ss_hot alone. The README keeps a table of
       processor-minutes by configuration and bench.
     - The whole CI run, timed (README).
   * - DR-32
     - serious
     - The power stage's switches leave no room for strap resistance, and the planned guard
       rings collect the wrong carriers.
     - Switches for about 1.35 and 0.9 ohm at ss_hot, straps on met3 to met5 with their
       resistance estimated by hand, and an n-well ring to vdd outside a p+ ring around the NMOS
       and lx.
     - Not covered yet: the power stage is not drawn.
   * - DR-33
     - minor
     - The comparator's divider resistors are 1.5 um wide, which Magic's res_high_po generator
       does not draw, and LVS does not compare resistor bodies.
     - Widths that Magic's generator draws in the schematic and the layout: 1.41 um units
       first, then 2.85 um units of four times the area for the trimmed centre's slope.
     - LVS in ``signoff/comparator.toml``; the ``comparator`` bench at tt before and after
       (window 31.6 mV and trim step 1.57 mV a code both times).

Review of the revised plan and of revision c0f7113
--------------------------------------------------

One reviewer who had no part in the design read the netlists and benches of revision c0f7113,
ran operating points of the linear stage and the bias, and ran the tt sine with a package model
on the supply pins. A second reviewer read the revised plan. DR-34 to DR-36 are faults in the
landed design, DR-37, DR-38 and DR-40 to DR-42 faults in the plan, and DR-39 and DR-43 faults
in the first fixes the plan gave.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-34
     - serious
     - At out 0.4 V the NMOS follower that set the hold fingers' drains was off, so they sat
       0.36 V (ff_hot) to 0.52 V (ss_cold) above out, and the output NMOS idled at 1.52 mA
       against 2.40 mA at 0.9 V (ff_hot).
     - A servo amplifier sees ``hd`` and out through matched halving dividers and drives the
       hold node, so the drains sit at out at every level (``doc/failures.rst``). ``xmhs`` is cut
       to 19 units so the ff_hot sine keeps 57 %, and gm2 and L_eq in pending quote their worst
       level.
     - ``hold`` at every corner by ``make corners``: ``hd`` - out at 0.4, 0.65, 0.9, 1.15 and
       1.4 V (-10.0 to +7.8 mV over the eleven corners) and the loop's phase margin (at least
       74.1 degrees on the schematic, 63.8 on the extracted stage at tt, ss_hot and ff_hot);
       ``zout``'s idle currents and L_eq at each level.
   * - DR-35
     - minor
     - The zout bench's guard against a false operating point (out within 10 mV of 2 env)
       tripped on honest mismatch, so 4 of the 20 seeded runs gave no gm2.
     - The bound is 50 mV, which the false state breaks by far. All 20 seeded runs give figures.
     - ``zout`` on 10 seeds at ss_hot and ff_hot by ``make corners``.
   * - DR-36
     - minor
     - A failed ``meas`` leaves no vector, so ``if ready_at > 18u`` passed when ready never
       rose, and the idle, sine, tracking and trim decks printed figures as if the calibration
       had ended.
     - Every guarded vector of those decks and of the calibration deck starts at a failing
       value before its ``meas`` (ready at 1 s, the trim's window edges at 1 A, the idle
       current at 1 A).
     - A scratch copy with ready held low in the RTL: the idle deck stops with "not ready
       before the window" and the calibration deck's figure is voided, so neither row is met
       (``signoff sim`` at tt of this revision). signoff itself voids every figure that rests on
       a failed measure, so such a copy errs rather than fails, and a planted fault, which needs
       a row to go from met to missed, cannot stand on it.
   * - DR-37
     - serious
     - CI had no room for the blocks still to be drawn (40.6 minutes and 200
       processor-minutes on revision c0f7113).
     - Cheaper runs (the split deadtime bench, the calibration run stopping at ready, KLU, the
       trim bench's 20 ns step) and the cores shared among the configurations by their work.
     - The whole CI run, timed, and the README's processor-minute table (b810c94: 20.9
       minutes on 8 cores and 91.4 processor-minutes without the build; 5ee2e25: 24.8 and
       108.0).
   * - DR-38
     - serious
     - Every bench fed the IP from an ideal supply and the IP had no decoupling. Through 1 nH
       pins the shared rail swung from 0.94 to 2.48 V during the sine.
     - The power stage on its own pins pvdd and pvss with 205 pF of MOS decoupling beside the
       switches, and 105 pF between vdd and vss at the linear stage's edge. The top's ports are
       vdd, vss, pvdd, pvss, env, out, lx, en, clk, buck_en and ready.
     - The ``supply`` bench at every corner and its three rows in ``signoff/newtrak.toml``
       (vdd - vss 3.5 to 6.1 mV and pvdd - pvss 107 to 163 mV peak to peak, at most 72 mV
       above the supply, clean-clone CI run of b810c94), and the planted fault
       ``decoupling_tenth``, which takes pvdd - pvss to 454 to 796 mV in the same run.
   * - DR-39
     - serious
     - A PMOS follower on out, the first fix for DR-34, is off at the top of the range from
       1.62 V.
     - The servo of DR-34 in place of any follower, so no path has to hand over.
     - As DR-34.
   * - DR-40
     - serious
     - Without deep n-well, pvss and vss would be one net in the extraction, and the low side's
       drain diode would inject into the substrate.
     - Every NMOS of the power stage in a deep n-well on pvdd with its p-well on pvss, and the
       deep n-well's ring as the collector.
     - Not covered yet: the power stage is not drawn.
   * - DR-41
     - serious
     - Series resistance large enough to damp the pins' 250 MHz ring would drop 0.2 to 0.8 V at
       each edge's spike.
     - The decoupling keeps 0.05 to 0.07 ohm of channel, and a separate branch of 205 pF through
       3 ohm of res_generic_po damps the ring. The ripple row needed it: without it pvdd - pvss
       rang 422 mV peak to peak at ff_hot.
     - The supply bench's rows at every corner.
   * - DR-42
     - serious
     - The CI budget did not add up: 240 processor-minutes in 30 minutes needs all eight cores
       busy, and the configurations still to come add about 185 processor-minutes.
     - 240 processor-minutes stays the hard budget, 30 minutes the aim, with the longest runs
       first and ci_time in pending where the aim is missed.
     - The whole CI run, timed, and the README's processor-minute table (as DR-37).
   * - DR-43
     - minor
     - ib_drv's PMOS diode sits on pvdd while the bias's sink is on vss, so pvdd's ring would
       modulate the dead-time starve current.
     - A pfet_01v8_lvt capacitor of 0.75 pF from the diode's gate to pvdd.
     - ``deadtime`` at ff_cold (1.07 ns from the low side to the high side, 1.34 ns the other
       way, schematic, ``signoff sim`` of this revision) and the supply bench at ff_cold.
