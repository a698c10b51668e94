Attempts on open rows
=====================

phase_margin at ss_cold
-----------------------

Met by the third attempt below. The first two are kept for the record.

The row asks for 50 degrees at every unity crossing. At ss_cold (1.62 V, -40 C) the margin is
26.2 degrees at 0.4 V out, 30.2 at 0.9 V and 34.4 at 1.4 V, from ``signoff run
signoff/newtrak.toml`` on the schematic. Every other corner gives 58.7 degrees or more.

The cause is the class-AB bias. At ss_cold the output NMOS needs 0.84 V of gate drive and the
output PMOS 1.03 V for 1.5 mA, 1.86 V together, so ``gp`` must sit below ``gn``. A control device
between the two gates cannot conduct that way round.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - Floating class-AB control (an NMOS and an lvt PMOS between ``gp`` and ``gn``), each
       referenced to two stacked gate-source drops that include one output finger.
     - Output quiescent current 50 uA, phase margin 25 to 35 degrees at ss_cold.
     - The first cut in ``spice/linear_amplifier.spice``; the ``stability`` bench at ss_cold.
   * - 2
     - Resistor (80 kohm) and 2 pF between the gates, carrying a current copied from a
       one-finger replica stack so that the drop equals what the output stage needs.
     - 0.93 to 2.85 mA over the corners without mismatch and 74 degrees at ss_cold, but 0.1 mA
       and 38 to 43 degrees on mismatch seed 7, because a 1 % copy error moves the gate split by
       about 40 mV.
     - A block bench of the amplifier alone at the five corners and tt seed 7; not taken into
       the design.

The third attempt met the row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 3
     - Quasi-floating gate on ``gn``: a 2 pF MIM capacitor from ``gp`` and 135 kohm to the gate
       of four hold fingers of the output NMOS, fed at Iq x 4/30 with their drains near out.
       Cc of 1.8 pF on ``gp`` alone with 0.8 kohm of nulling resistance.
     - 71 to 88 degrees at ss_cold, 60 degrees or more at every corner.
     - ``signoff sim signoff/newtrak.toml stability`` at each corner, schematic.

ofdm_tracking at ss_hot and ff_hot
----------------------------------

Met by the second design attempt below. The row asks for at most 28 mV rms on the OFDM-like
envelope in the model, whose parameters come from block runs with the extracted linear stage.
Most of that error is the inductor's ripple through the linear stage's closed-loop output
impedance, which is 60 to 107 nH at 16 MHz at out 0.9 V over the corners against the 45 nH budget
(output_stage_l_eq in signoff/pending). The runs are the ``model`` bench of a scratch
configuration that lists it with the four cells of ``signoff/newtrak.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - Comparator window of 60 mV (19 hysteresis units), switching at about 16 MHz at 0.9 V.
       The model's output impedance was L_eq parallel to R_p fitted from 8 to 64 MHz.
     - 26.5 mV at tt, 31.1 at ss_cold, 36.2 at ss_hot, 18.2 at ff_cold, 33.5 at ff_hot. The same
       model put the 1 MHz sine's error 10 to 40 % above the transistors'.
     - ``model`` at the five corners.
   * - 1a
     - No change to the design. The model takes the impedance as the ``zout`` bench measures it
       from 1 MHz to 1 GHz, carries the linear stage's own current through it in parallel with
       the PA's 50 ohm, and its 16 MHz triangle test agrees with the transistors' within 11 %.
     - 30.7 mV at ss_hot, with the sine's error 11 % above the transistors' (26.5 against
       23.9 mV).
     - ``model`` at ss_hot.
   * - 2
     - Comparator window of 32 mV (10 hysteresis units). The ripple's steps are the impedance
       times the inductor's slope at any window, but the resistive part of the impedance sees
       the current's excursion, which the narrower window halves. The switching frequency rises
       to about 30 MHz, and the model's sine efficiency falls by 0.2 points at ss_hot.
     - 27.1 mV at ss_hot, 24.3 at ff_hot; the transistors' 1 MHz sine error at mid-scale code
       falls from 23.9 to 21.4 mV at ss_hot, and their efficiency on it at ff_hot from 59.3 to
       58.7 %.
     - ``model`` at ss_hot and at ff_hot.

The margin at ss_hot is 0.9 mV. A larger one needs the output stage's gm, which the efficiency
row at ff_hot bounds.

Loop delay on each edge
-----------------------

The loop delay, from the comparator's input to lx, is budgeted at 4 ns on each edge at every
corner with the two edges within 1 ns. It was 4.45 ns rising and 3.08 ns falling at ss_hot, and
3.7 and 2.6 ns at tt, because lx rises only when the high side turns on, after the low side has
turned off and the dead time has passed. The figures are the comparator's delay on its 4 mV/ns
ramp plus the power stage's delay on the same edge, from the ``comparator`` and ``deadtime``
benches on the schematics. The design runs were hand-made decks of the power stage alone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - Low-to-high dead time from a detector that trips low, with and without its capacitor.
     - 2.67 and 1.42 ns at ss_cold, 1.40 and 0.79 ns at ff_cold (the second under the 1 ns
       floor).
     - Power-stage decks at ss_cold and ff_cold.
   * - 2
     - Each delay on a MOS gate capacitor with a threshold-referenced trip (lvt PMOS against an
       NMOS), lvt PMOS in the low-side sense inverter, drivers skewed for a fast high-side
       turn-on and low-side turn-off, a wide PMOS on cmpb in the low-side gate.
     - Dead times 1.07 to 1.91 ns at the five corners. Power stage rising 1.48 ns and falling
       0.67 ns at tt, 1.76 and 0.93 ns at ss_hot.
     - ``deadtime`` at the five corners.
   * - 3
     - The comparator's second stage at 2.1/0.35 um with its pull-down at 1.54 um (a larger one
       loads o1 and was slower), and a narrow PMOS on cmp in the high-side gate, which delays
       the falling edge by about 0.19 ns at ss_cold.
     - Rising at most 3.35 ns and falling at most 2.79 ns at the eleven corners, edges within
       0.91 ns (ss_cold). At ss_hot the two edges add up to 5.59 ns against 7.55 ns before.
     - ``comparator`` and ``deadtime`` at the five and the six crossed corners.

The third attempt meets the budget. The comparator's supply current rose to 0.36 mA at ff_cold
against its 0.3 mA budget (0.34 mA before), which stands in ``signoff/pending``.

DC loop gain at ff_hot
----------------------

At ff_hot the DC loop gain was 28.0, 37.4 and 41.9 dB at out 0.4, 0.9 and 1.4 V, against the
45 dB budget, because the top mirror and its cascodes ran into triode (see
``doc/failures.rst``). The figures below are at ff_hot and out 0.4 V on the schematic, from an
operating-point deck of the linear stage, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - Top mirror 48/0.5 um, cascodes 36/0.35 um, the old cascode bias.
     - 33.5 dB, cascodes in triode.
     - Operating-point deck.
   * - 2
     - Mirror 64/0.5 um, cascodes 64/0.35 um, cascode bias diode at L = 0.5 um; then the mirror at
       L = 1 um and cascodes 96/0.5 um.
     - 36.7 dB, then 39.0 dB.
     - Operating-point deck.
   * - 3
     - Folding sinks cut to 28 units, the folding bias diode at L = 1.2 um, cascode bias at
       L = 0.75 um.
     - 47.1 dB, but 53.3 degrees of phase margin at ff_cold once extracted, and with the mirror at
       96/0.75 um the tt sine error rose to 20.74 mV, because the smaller branch current cut the
       gain at 16 MHz.
     - ``stability`` and ``sine`` on the extracted stage.
   * - 4
     - Sinks at 28 units with the NMOS cascodes widened to 40/0.3 um for the gain at 16 MHz,
       the folding bias diode at L = 0.9 um, mirror 96/0.75 um, cascodes 96/0.5 um. With the
       sinks back at 30 units the loop gain had been 42.8 to 45.2 dB.
     - 45.8 dB at ff_hot and 0.4 V, at least 55.3 dB elsewhere at ff_hot, at least 57.7 dB at
       the other corners, extracted. Phase margin 55.1 degrees at worst (ff_hot, 0.9 V).
     - ``transfer`` and ``stability`` at the eleven corners, extracted.

The fourth attempt meets the budget, with 0.8 dB of margin at ff_hot. Its phase margin is 6 to 14
degrees lower than before and just over the 55-degree budget, and the tt sine error rose from
19.58 to 20.49 mV, which is still inside the 30 mV limit.

Margin on the OFDM row
----------------------

The plan asks the model's OFDM tracking error to be at most 25 mV at every corner (the row's
limit is 28 mV), so that drawing the other blocks does not eat the margin. It was 27.1 mV at
ss_hot. The model is about 1.6 mV lower for 2 ns less loop delay at ss_hot and about 4 mV lower
for an output impedance 0.8 times as large, from the model run on the parameters of one ss_hot
model bench with only those parameters changed. The runs below are the ``model`` bench at
ss_hot with ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - The shorter and more equal loop delay (see Loop delay on each edge).
     - 24.9 mV at ss_hot with the earlier model and linear stage. With the model's mends (the
       static transfer and a pole at each level, the search with the replicas dumped, the
       diode's drop at the corner) and the ff_hot loop-gain fix it is 25.6 mV.
     - ``model`` at ss_hot, before and after merging those changes.
   * - 2
     - ib_hold raised by 1/8 (the bias's output mirror at 9 units against 8), so the output
       PMOS idles at 2.54 mA at ff_hot, under the 2.9 mA that 57 % efficiency there allows.
       A raise of 1/4 was tried on the sine at ff_hot first and gave 56.8 %.
     - 24.1 mV at ss_hot, and 57.6 % on the sine at ff_hot.
     - ``model`` at ss_hot and ``sine`` at ff_hot.

The second attempt meets the margin at ss_hot. The figures at every corner are those of the
whole CI run in the README. A raise of the amplifier's feed current (ib_la) by 1/4 was also
tried on zout and stability alone. It took L_eq at ss_hot down by about 11 %, but lowered the phase
margin at ff_cold and out 0.4 V from 61.9 to 56.1 degrees on the stage before the ff_hot
loop-gain fix. After that fix the worst margin is already near the 55-degree budget, so it was
not taken.

The drawn comparator
--------------------

``signoff/comparator.toml`` holds the drawn comparator to the trim bench's residual (0.5 mA on 10
seeds at each corner, the locked row) and to rows of the project's own on the comparator bench,
among them the delay on each edge at out 0.4, 0.9 and 1.4 V, at most 3 ns. On the extracted cell
of the first sizes the delay is 3.7 to 5.0 ns, against 1.1 to 1.9 ns on the schematic, because the
schematic carries no wire on o1, o2, the divider taps or the inverter chain. The trim range is 16
codes either way of mid-scale, 1.48 mV a code at sense at ss_cold and 1.62 mV at ff_hot, so about
24 mV, and with the extracted cell the search runs out of codes on a few seeds. Every run below
is ``signoff sim`` at the five corners, the trim bench on its 50 seeded runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - Tail and sinks at 1.5 times, divider capacitors at 15 um (a lead of about 100 fF over
       the pair's gate and the taps' wire), the first two inverters doubled, dividers of 1.41 um
       units.
     - Delay 1.38 to 2.51 ns on the drawn cell. Trim: 7 of 50 runs out, seeds 1, 3 and 4
       needing codes beyond 0 and 31 at every corner (3.0 mA at ss_cold). In
       ``signoff/newtrak.toml`` ff_hot seed 1 gave 0.56 mA on the schematic comparator, where
       the centre moved 0.52 mA from out 0.4 to 1.4 V.
     - ``comparator`` and ``trim`` in both configurations.
   * - 2
     - Tail and sinks as before, divider capacitors at 16 um, the first inverter at three
       times; then the lvt mirror loads at L = 1 um, which halve their share of the offset.
     - Delay 1.18 to 2.62 ns, all 50 trim runs within 0.45 mA, but 7 of 50 out in
       ``signoff/newtrak.toml`` with the drawn comparator (ss_cold seed 4 at code 0, 3.45 mA).
       The longer loads gave 3.2 to 5.3 ns.
     - ``comparator`` and ``trim`` in both configurations.
   * - 3
     - As attempt 2 with dividers of 2.85 um units (four times the area, which took the
       centre's slope over the output range from 0.52 to 0.25 mA/V on the schematic) and
       divider capacitors at 18 um, a lead of about 200 fF.
     - Delay 0.96 to 2.21 ns, 49 of 50 trim runs within 0.5 mA (ss_cold seed 7 at code 0,
       0.544 mA). In ``signoff/newtrak.toml`` the drawn comparator missed at ss_cold seeds 1
       and 6 (codes 0 and 31, 0.524 and 0.629 mA). Its schematic there, faster than any drawn
       cell, raised the switching frequency on the OFDM-like envelope from 36 to 51.5 MHz at
       ss_hot, took the sine's efficiency at ff_hot from 57.5 to 55.7 % and let the feed-mirror
       fault through (23.4 mV against 28 at ss_hot).
     - ``comparator``, ``trim``, ``sine`` at ff_hot and ``model`` at ss_hot with the fault.

None of the three can go into the whole circuit, so the comparator is landed at its first sizes
with the 2.85 um dividers and 13 um divider capacitors (about 350 fF, for the larger dividers'
bodies at the taps). signoff/newtrak.toml runs its schematic, which keeps the loop delay of the
design that met every row (ff_hot sine 57.3 %, the feed-mirror fault at 32.2 mV, all 50 trim
runs within 0.436 mA). On the drawn cell the delay is 3.7 to 5.0 ns, 47 of the 50 trim runs are
within 0.5 mA (ss_cold seeds 3, 8 and 10 at codes 0 and 31, up to 0.94 mA), and the planted wire
on o1 cannot be caught while the delay rows fail. These stand in signoff/pending. The mend is a
wider trim range, a sixth bit or a larger step with the residual's slope kept small, after which
attempt 3's lead can enter the whole circuit on the drawn cell, whose delay is then close to the
first schematic's.

The trim row on the whole circuit
---------------------------------

``dc_current_trimmed`` in ``signoff/newtrak.toml`` asks for at most 0.5 mA on each of its 50
seeded runs. On the clean-clone CI runs of 0a32ff4 and b810c94, whose added devices changed every
device's draw, 3 runs missed: ss_cold seed 4 (code 0, 1.04 mA at out 1.4 V), ss_cold seed 8
(code 0, 0.62 mA at 1.4 V) and ff_cold seed 8 (code 5, 0.57 mA at 0.4 V). The untrimmed centre
spreads 1.13 mA sigma, so the plus or minus 24 mV range covers about 2.1 sigma.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Attempt
     - Change
     - Result
     - Run
   * - 1
     - The trim DAC's units (and the 16 that centre the range) 1.5 um wide instead of 1 um, so the
       step is 2.4 mV at sense and the range plus or minus 36 mV; the hysteresis and bias units as
       before. The mismatch draws stay those of the CI run, because no device was added.
     - On the 20 runs at ss_cold and ff_cold, 2 still miss: ss_cold seed 4 at 0.64 mA (code 0,
       -0.14 mA at out 0.9 V, -0.64 mA at 1.4 V) and ff_cold seed 8 at 0.54 mA (code 7). ss_cold
       seed 8 falls to 0.41 mA but sits 0.39 mA off at out 0.9 V, where the search ran. Seed 8
       leaves +0.37 to +0.39 mA at out 0.9 V at both cold corners, which is a term the search
       cannot see (the replicas are disconnected while it runs), not the range.
     - ``trim`` at ss_cold and ff_cold on 10 seeds, a scratch copy of 5e86109 (schematic
       comparator, extracted linear stage and bias).

Not landed: a wider range alone leaves the row missed. The next attempts go after the term the
search cannot see on seed 8 (the replicas' idle currents against the output devices', and the
sense's offset between cal high and cal low) and the slope of the centre over the output range
on seed 4, with the wider range.

The zout bench measures that term on its own seeds: the sense output at zero injected current
with cal low, less the same with cal high, divided by the DC sense gain. On the 10 seeds at
ss_hot and at ff_hot of ``make corners`` on 0a32ff4 it is +0.149 and +0.135 mA on average, with
0.075 and 0.095 mA sigma and 0.29 mA at worst. The average matches by hand the current the output
PMOS gives the stage's own loads in that bench, which its replica counts and the search cannot
see: about 105 uA into the gain network at out 0.9 V, about 42 uA into the comparator's dividers
through the sense resistors, and 3 uA into the hold servo's divider. No run has yet confirmed
that split.
