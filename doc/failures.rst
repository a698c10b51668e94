Design failures
===============

Each note gives what failed, the cause, and the fix or its state. The runs named are benches of
``signoff/newtrak.toml`` unless a note says otherwise.

Trim register one stage late
----------------------------

The first draft of ``rtl/calibration.sv`` drove ``trim`` from a register loaded from the search
code. A trial then reached the DAC one edge after it was set, and the decision two edges later
read the comparator's answer to the previous trial. The RTL bench fails that version in 65 of 72
cases. ``trim`` now comes straight from the code register.

Class-AB bias collapses at ss_cold
----------------------------------

The linear amplifier's floating class-AB control takes its references from two stacked
gate-source drops on each side. At ss_cold and 1.62 V the output NMOS needs 0.84 V and the output
PMOS 1.03 V for 1.5 mA, together more than the supply, so both stacks hit the rails and the output
quiescent current falls to about 50 uA. The phase margin there drops to 25 to 35 degrees, and the
idle gm2 falls far below 45 mS.

The same fault leaves the idle point short at the other corners too. At 0.9 V out with no DC load
the output stage carries 1.73 mA at tt but 0.77 mA at ss_hot and 4.96 mA at ff_hot, so idle gm2 is
42 mS at tt and 21 mS at ss_hot, against 45 mS, and the closed-loop output inductance at 16 MHz is
54 nH at tt and 158 nH at ss_hot, against 45 nH (the ``zout`` bench).

A second cut replaced the control with a resistor and capacitor between ``gp`` and ``gn``, fed
from a copy of a one-finger replica stack. It held 0.9 to 2.9 mA over the corners without
mismatch, but the copy current's mismatch across 80 kohm moves the gate split by tens of
millivolts, and on seed 7 the quiescent current fell to 0.1 mA. That cut was not taken. The state
of the row and the two attempts are in ``doc/attempts.rst``. The control was replaced by the
quasi-floating NMOS gate of the next notes.

Comparator stuck at the ends of its input range
-----------------------------------------------

The comparator's complementary input pairs left a gap at the corners. At ss_cold with the input
at 1.4 V the PMOS pair was off and the NMOS pair's drains sat below the common mode, so the output
stayed high. At ff_hot with the input at 0.4 V only the PMOS pair worked and the summing node
stopped short of the first inverter's threshold, so the output stayed low. With the two pairs
taking turns, the offset also moved from one pair's to the other's across the range.

The comparator now has one pfet_01v8_lvt pair, its well on the common source, behind matched
res_high_po dividers of 0.5 on sense and sref, so the pair sees 0.2 to 0.7 V. It drives a folded
cascode, because NMOS diode loads under a pair at 0.2 V leave it no drain room. The trim and
hysteresis currents enter at a 2.1 kohm tap at the foot of each divider, below 0.1 V, from PMOS
units. A MIM capacitor across each upper half keeps the divider from delaying the ramp. The
comparator bench resolves at the five corners and at 0.4, 0.9 and 1.4 V, with a window of 57.7 to
62.5 mV and a delay of 1.1 to 1.8 ns.

Comparator offset from the folded cascode
-----------------------------------------

On 10 mismatch seeds at tt the first cut of the new comparator tripped with about 16 mV sigma
of offset at sense (cal high, seeded DC sweeps), and 7 of the 10 lay beyond the trim's 15 mV.
The folded cascode's sinks (``xsk3``, ``xsk4``) and its short top mirror (``xl3``, ``xl4``) carry
as much current as the pair with a similar gm, so their mismatch reaches the input through the
pair's gm, and the divider doubles it at sense.

A pair of 48/1 um, sinks of 32/2 um and a mirror of 8/0.5 um bring it to about 10 mV sigma
with the delay still near 2 ns. Larger mirrors took it to 6 mV but slowed the comparator to 3 to
10 ns on the 4 mV/ns ramp (a 16/1 um lvt mirror, a 8/2 um one, a degenerated one, and a branch
current cut to 10 uA), against the 3 ns of the loop-delay budget. The trim step is therefore
1.6 mV at sense, for plus or minus 24 mV of range. With a 1.3 mV step one seed at ss_cold ran the
search to code 0 and left 0.72 mA (``trim``, ss_cold sample 1). The offset's movement across 0.4
to 1.4 V is about 2 mV sigma end to end, mostly from the divider resistors.

Comparator units in the failing pfet bin
----------------------------------------

The first cut drew the trim units as multi-finger pfet_01v8 at l = 4. At a total width of 4 um
and l of 2 um or more the model stops with a negative saturation velocity, and widths of 8 um and
up fall in another bin with about 11 % more current per finger. Every unit group is now m copies
of one 1 um finger.

Current-sense gain low from replica output conductance
------------------------------------------------------

With 150 ohm of summing resistance the sense gain came out about 13 % low, because the replicas'
drains move with the sense voltage and they lose current through their own output conductance.
The summing resistor is 175 ohm.

Bias spread over the corners
----------------------------

A plain constant-gm current on res_high_po spreads 2.1 times (weak inversion) to 3 times (strong
inversion) over the corners, against 1.35. A threshold-referenced branch (Vgs over a second
res_high_po) was added and summed with the constant-gm branch in the ratio 7 to 3. The spread is
1.46, because the resistor's sheet corners alone give 1.34. The linear amplifier now takes
``ib_la`` from the constant-gm loop alone (next notes), and the other outputs keep the mix.

False drift in the bias start-up
--------------------------------

With the default integration method the first start-up bench showed a drift of several microseconds in
the consumer currents. It disappears with gear integration and a tighter reltol, so it was a
numerical artefact of the bench, not of the circuit.

Trim bench aborted on one seed
------------------------------

On the first whole run the trim bench at ff_cold, mismatch seed 6, gave no figure. The operating
point failed, ngspice fell back to a transient from an unsettled state, and the time step then
collapsed at the logic's input bridge on cmp. The comparator's hysteresis and the logic's state
leave the cold circuit without one DC solution, so the whole-circuit benches now start from a
supply ramp with ``uic``, as the chip powers up, and need no operating point
(``benches/power_up.spice``). The same seed then gives 0.22 mA.

Hold fingers' drain at a fixed level
------------------------------------

The first cut of the quasi-floating output stage lifted the four hold fingers' drains by a
fixed 0.25 V (a resistor carrying 10 uA from the drain to the gates). The output NMOS's own drain
sits at out, so drain-induced threshold shift moved the output stage's quiescent current from
1.19 mA at out 0.4 V to 2.23 mA at 1.4 V (``zout`` at tt). A follower on out and a PMOS in
weak inversion now bring the hold drains to within about 0.1 V of out, and the current is 1.46,
1.97 and 2.00 mA at the same levels.

Hold current copy at ff_hot
---------------------------

The hold current came from an lvt mirror at L = 0.5 um whose output drain follows out. At
ff_hot its copy ratio rose by 20 %, and the output stage idled at 2.85 mA. The mirror is at
L = 1 um and idles at 2.15 mA at ff_hot with 21 units.

Folding sinks in triode
-----------------------

Lowering the cascode bias to keep the input pair saturated at env 0.2 V, ff_hot, put the
folding sinks (L = 0.5 um, 300 uA, 0.15 V of Vdsat) into triode at tt and ss. The first stage's
gain fell, the static error reached 18 mV at out 0.9 V with the PA load, and the sine's tracking
error at tt rose from 13.3 to 19.2 mV (``sine`` at tt, the two versions side by side). The
sinks are now twice as wide from their own 4/0.5 reference, for 0.1 V of Vdsat, the NMOS
cascodes are at L = 0.3 um, and the cascode bias is the first one again. The static error is
within 10 mV from 0.4 to 0.9 V at every corner, and 10.0 and 8.7 mV at 1.4 V at tt and ff_hot
(``transfer``).

Phase margin at ff_cold with a 1.3 kohm nulling resistor
--------------------------------------------------------

With Cc on gp alone (1.5 pF) and the old 1.3 kohm nulling resistor, the loop crossed at 230 to
250 MHz at ff_cold and had 44 to 45 degrees (``stability``). A larger resistor made it worse,
because its zero lifts the crossing further. With 0.8 kohm and 1.8 pF the margin is 60 degrees
or more at every corner.

Trim bench read the comparator's chatter
----------------------------------------

The first run of the reworked trim bench gave a window of zero and a centre of -3 mA. The
triangle's sign was inverted, and cmp chatters for a few nanoseconds as it trips, so a window
from the start of each level caught a rise and a fall at the same instant. The triangle now
first takes the stage to -6 mA, so cmp starts low, and each edge is read at its first crossing
in its own half of the triangle.

Anti-ringing switch open near mid-rail at ss_cold
-------------------------------------------------

The first anti-ringing switch was a transmission gate of a 2 um NMOS and a 4 um PMOS in series
with 0.8 kohm of res_high_po. Near 0.8 to 0.9 V on lx both devices have only about 0.8 V of gate
drive, and body effect raises both thresholds. At ss_cold the gate measured 435 kohm at 0.9 V
(4.2 kohm at tt), so the resonance of the inductor with the lx capacitance stayed undamped at 0.9 V
out. The linear amplifier's loop gain there had a notch of 14 dB at 76 MHz and the closed-loop
response one of 2.6 dB, and at ss_hot the loop gain had one of 2.2 dB.

The gate is now a 200 um NMOS beside a 600 um pfet_01v8_lvt at L = 0.35 um. It stays under 90 ohm
over 0.4 to 1.4 V at ss_cold, its worst corner, so the damping resistance seen at lx holds between
0.67 and 0.94 kohm at every corner and out level (``r_damp_out_*`` of the deadtime bench).
Neither notch is left. A first cut put the gate on the out side of the resistor, where its 2 pF
loads out directly and cost about 3 degrees of phase margin at tt, so the gate stays on the lx
side.

Whole-circuit transients on Magic's extraction
----------------------------------------------

With the layout key in ``signoff/newtrak.toml`` the sine bench ran on Magic's extraction of the
linear stage, in which every drawn finger is a device of its own (494 MOS against 60 in the
schematic). No corner finished within the bench's 20 minutes. ``scripts/reduce_extracted.py``
merges the fingers that share model, length and nets into one multi-finger device and drops the
shorted dummies, keeping every parasitic capacitor, and the configurations point at that netlist
through ``extracted``. The stability bench gives the same margins on both netlists (66.3 and
66.3 degrees at tt, out 0.4 V), and the sine runs in about 8 minutes.

Phase margin lost to the drawn stage's wiring
---------------------------------------------

The extraction adds about 3.3 pF of wiring, 0.38 pF of it on ``gp`` and 0.18 pF on each folding
node. The margin at ff_cold fell from 60 to 47 degrees (``stability`` on the extracted stage).
Cc is 2.3 pF and the nulling resistor 0.6 kohm, which give 61 degrees or more at every corner on
the extracted stage.

Output stage parked at ff_cold
------------------------------

The detector that parks ``gp`` and ``gn`` while the bias is off compared one copy of
``ib_hold`` (13 uA at ff_cold) with a pull-down of 0.42/8 um whose gate sits at vdd. At ff_cold
and 1.98 V that pull-down carries about 15 uA, so on some mismatch seeds ``ok`` fell, the park
devices held ``gn`` at 0.05 V, and the stage could not sink at all. The trim bench gave no
figure on two seeds at ff_cold, because the stage current never reached the window's lower edge
(``trim``, ff_cold samples 2 and 7). The detector now has four copies against a 0.42/20 um
pull-down, under 8 uA at ff_cold, and ``ok`` sits within 20 mV of vdd at every corner.

No transient start at the ss corners with a 20 um pull-down
-----------------------------------------------------------

A first mend of the park detector lengthened its pull-down to 0.42/20 um. Every transient from
the supply ramp at ss_cold and ss_hot then stopped at its first time point ("Timestep too
small", sine, calibration and trim benches), while the operating points and the AC benches ran.
The pull-down is back at 0.42/8 um, and the four copies alone give the margin.

Trim deck compared with a redirection
-------------------------------------

The trim deck first tested its mid-scale edges with ``<``, which ngspice's control language
reads as an input redirection, so the test never held and the run was voided on every seed.
The deck compares with ``lt`` and ``gt``.

Model sine efficiency under the transistors' by 4.4 points
----------------------------------------------------------

The model's first supply law charged the linear stage's PMOS with every milliampere the stage
sourced and never less than its idle current, max(i, 0) above quiescent. At tt it gave 60.3 %
on the 1 MHz sine at mid-scale code against the transistors' 64.7 % (``model``, tt, scratch
run). In the transistors the quasi-floating NMOS moves with the PMOS at the ripple's frequency,
so the PMOS current falls while the stage sinks. The ``classab`` bench now drives a 16 MHz
triangle of plus or minus 8 mA into out in linear-only mode and measures the supply current's
rise, and the model uses the class-AB law (i + sqrt(i^2 + 4 I_ab^2)) / 2 - I_ab with I_ab fitted
to it.

Triangle bench measured the PA's current
----------------------------------------

The first ``classab`` deck kept the PA's 50 ohm on out, so the stage sourced 18 mA and the
triangle rode on the PMOS alone, and its pulse had a zero width, which ngspice replaces with the
run's length, so the source stepped to its top and stayed. The supply current fell by 3.2 mA
under a "zero-mean" triangle. The deck now has no DC load, as in tracking, and a 0.1 ns top.

Model switched at 11 MHz against the transistors' 18 MHz
--------------------------------------------------------

The model converted the comparator's 60 mV window to current with the sense gain measured at
DC, 5.8 mV/mA at tt. At DC the hold keeps the NMOS current fixed and only the PMOS replica
moves, but at the ripple's frequency both output devices and both replicas move, and the gain is
10.1 mV/mA (``zout``, 16 MHz, extracted). The transistors' sense node swung 94 mV for 11 mA of
ripple in a sine run at tt. ``zout`` now prints the 16 MHz gain, and the model takes the window
at it and the centre, which sets the mean current, at the DC gain.

Model ripple from the inductor's whole current
----------------------------------------------

A version that moved out by Z times the inductor's current, with the PA's own current left to
the measured bandwidth, put the 18 mA DC load through the real part of the low-frequency output
impedance, about 40 mV of offset at ff_hot, which the one-pole amplifier has no droop to cancel.
The model now moves out by the impedance times the linear stage's own current, with the PA's
resistance in parallel, since the PA takes its share of the ripple.

Impedance file names read as variables
--------------------------------------

``wrdata zout_out$level.dat`` in the ``zout`` deck failed with "level.dat: no such variable",
because ngspice takes the dot as part of the variable's name. The files have no extension.

Comparator model of the logic bench never evaluated
---------------------------------------------------

The first run of the logic bench gave 940 failures. Its comparator model was guarded by
``$isunknown({trim, cal})``, which returned 1 for known values in Icarus 13, so cmp never moved.
The guard is now ``(^{trim, cal}) !== 1'bx``. The same bench first failed to compile because
``edge`` and ``before`` are SystemVerilog keywords.

Comparator window read at the start of its ramp
-----------------------------------------------

With 10 hysteresis units the comparator bench gave a 40 mV window, and with 6 and 4 units no
edge at all. Its slow stretches started at plus and minus 20 mV, inside which a 60 mV window's
edges lay, so a narrower window's upper edge was passed before the stretch began and read at its
first point (20.03 mV). The stretches now start at plus and minus 5 mV and rise at 0.05 mV/ns,
and the bench gives 31.7 mV for 10 units at tt.

Top mirror in triode at ff_hot
------------------------------

At ff_hot the folded cascode's DC loop gain was 28 to 42 dB against 50 to 62 dB at the other
corners, and out sat up to 20 mV above 2 env with no DC load. The output PMOS needs only 0.445 V
of gate drive there at out 0.4 V, so gp sits 0.445 V below vdd, and the top mirror and its
cascodes, carrying 1.4 times their tt current, could not fit in it: xmpc4 was 0.21 V into
triode and xmp3 and xmp4 0.24 to 0.34 V. The gain at gp fell to about 8 kohm on the mirror side.
The mirror is now 96/0.75 um and its cascodes 96/0.5 um, with the cascode bias diode at
L = 0.75 um, and the NMOS cascodes are 40 um wide with the folding bias diode at L = 0.9 um. On the
extracted stage the transfer bench gives at least 45.8 dB of loop gain and at most 2.7 mV of
idle error at the five corners and three levels (49.3 dB and 4.2 mV at the crossed corners). A longer mirror (L = 1 um, 128 um) gave more DC gain but cost 8.6 degrees of
phase margin once extracted, and sinks cut from 30 to 28 units raised the DC gain but lowered the
gain at 16 MHz, so both were dropped.

Sense gain from a false operating point
---------------------------------------

The zout bench took the DC sense gain from operating points with 1 mA sourced and 1 mA forced
into out. The second converged to a state that no transient reaches (out 2.28 V, gn 0.04 V at
tt), and the bench printed 5.7 mV/mA against about 10 mV/mA at 16 MHz. The gain now comes from
points that source 0 and 2 mA, each checked to be within 10 mV of 2 env, and the bench quits
otherwise. It gives 9.6 mV/mA at tt and out 0.9 V, within 10 % of the 16 MHz gain at every
corner and level.

Start-up bench blind to the threshold loop
------------------------------------------

The startup bench settled and bounded ib_la alone. A copy of the bias with the threshold loop's
kick on the wrong node never starts that loop on a 1 us ramp, so the kick holds gp low and ib_la
settles within 0.07 us at 160 to 270 uA, which the bench passed. Every output must now settle
and end inside its bounds. The first edit printed its figures as ``i_la""_ua``, because ngspice
keeps the quotes of a joined name, so each name now ends with the output's name.

Bandwidth at 1.4 V out of regulation
------------------------------------

The model takes its closed-loop pole at each level. At ss_cold and ss_hot the bandwidth bench at
env 0.7 V asks the stage for the PA's 28 mA from 1.62 V, which its PMOS cannot give, and the
gain at 10 kHz was 0.39 and 0.44. The f3db read from such a run is no closed-loop figure, so the
model bench now fails on a run whose gain is more than 5 % off 2. Its bandwidth runs carry the
PA's DC current with a source on out, as the buck does in tracking, and the rows' runs do not.

Mean current with the high side held on
---------------------------------------

The first tracking run at ss_hot failed with no whole switching cycle at out 1.4 V. From 1.62 V
the high side stays on there (lx at 1.583 V), the inductor settles at 26.5 mA against the PA's
28 mA, and the stage carries the rest as a steady current. Where lx does not switch, the mean is
now taken over the whole window.

Sine bench time-out with the holds
----------------------------------

The mean linear-stage current was first measured in the sine bench, with env held at the three
levels for 2.5 us each after the sine. The bench then switched for twice as long, the first run
at ff_cold passed the 20-minute time-out (1125 s of processor time), and with 1.8 us holds the
ff_cold sine still took over 19 minutes in a whole CI run, which set CI's length. The holds are
now a bench of their own, ``tracking``, which starts them right after calibration and runs at
the five corners from ``make corners``, and the sine bench is as it was.

Idle table with three columns
-----------------------------

``wrdata transfer_idle.dat v(env) v(out)`` with ``wr_singlescale`` writes the sweep as a column
of its own, so the model read env from the sweep and out from v(env). The deck now writes v(out)
alone beside the sweep, which equals env because no DC current flows in the envelope's source
resistance.

Dead time spread over the corners
---------------------------------

Bringing the rising loop delay under 4 ns needed the low-to-high dead time near 1 ns at ff and
under 1.5 ns at ss, but the current-starved delays spread 2.2 times. Three causes added up: ib_drv
is about 8.6 uA at ss against 12.2 uA at ff, the MIM capacitors are at their high corner at ss,
and at ss_cold with 1.62 V the detector inverter has vtn + |vtp| near vdd and took 0.53 ns on the
slow ramp. Each delay now charges a MOS gate, whose capacitance falls once the node passes a
threshold, and ends at a threshold-referenced trip (an lvt PMOS against an NMOS), so the delay
shrinks where thresholds are high and the supply low. Widening every PMOS of the low-side gate
to 3 um on the way pushed the high-to-low dead time at ss_cold to 2.56 ns, over its 2.5 ns, so
only the PMOS on cmpb is wide.

Comparator slower with a larger second stage
--------------------------------------------

Doubling the comparator's second stage to speed it up gave 2.50 and 3.61 ns at ss_hot against
1.92 and 2.41 ns, because the gate of xq loads o1, the folded cascode's high-impedance node. The
second stage is now smaller (2.1/0.35 um) and 1.34 and 1.49 ns. Its pull-down at 1.3 um moved
the window's centre to -3.65 mV at ss_hot, so it is 1.54 um (-0.08 mV).

Latch-up rule on the bias's tall devices
----------------------------------------

The first drawing of the bias put its 20 um NMOS and 16 um PMOS fingers under the rows' single
tap strip, which sits above the gate tracks. Their far ends lay more than 15 um from a tap, and
Magic's deck flagged 12 LU.2 and 28 LU.3 errors. ``layout/rows.tcl`` now draws a second tap
strip, on li alone so that the source and drain strips cross it, under any row whose devices
reach 14 um or more below the top strip. The linear stage's rows stay under that reach, and its
GDS is unchanged (XOR of the two files).

Bias layout fault never simulated
---------------------------------

The bias's planted fault, xo4 drawn on the gate nc instead of nb, was first given the build
``make extract``. ``signoff extract`` writes no netlist for a layout that does not match the
schematic, so the build failed, which is no catch. Mending the build would not have helped.
The stale reduced netlist of the clean layout only repeats the clean figures, and signoff
refuses to simulate a project netlist that does not match the schematic, as one edited to the
fault by hand showed. The fault now rebuilds the GDS with ``make layout`` and empties the
configuration's ``extracted``, so the rows run on signoff's own extraction of the faulty layout.
There ib_drv is 6.64 uA at ss_cold and 14.3 uA at ff_hot, against bounds of 8 and 13 uA.

Trim edges stepped over
-----------------------

The trim bench reads i(vstage) where cmp crosses 0.9 V while a 100 mA/us triangle sweeps the
stage's current. With a 5 ns maximum step the solver sometimes takes the comparator's whole
transition in one step of about 1.4 ns, and the measure then interpolates the current across 0.14
mA. In the tt run of seed 7 two of the six trimmed edges fell in such steps and the other four in
steps of 9 to 47 ps. A change of numerics moves which edges are caught. KLU moved down_1p4 by 0.11
mA and dc_current_ma from 0.317 to 0.262 mA, and a 10 ns maximum step moved the centre at out 0.4 V
by 0.24 mA. The worst of the 50 seeded runs, 0.465 mA against the 0.5 mA row, lies within this
error.

With ``chgtol=1e-16`` the truncation error catches every edge within 5 ps, and the trimmed figures
then agree within 0.001 mA over 5 and 20 ns steps and both solvers. That costs 12 % more processor
time at the 5 ns step and 13 % less at 20 ns. The figures move from the present ones, though
(centre at out 0.4 V from -0.234 to -0.193 mA, window at out 0.9 V from 3.32 to 3.43 mA), and every
seed's dc_current_ma would move with them. The option given in the control block did not reach the
mid-scale pass after its ``reset``, so it belongs on a ``.option`` line. The bench now carries it
there with a 20 ns step ceiling, and its figures moved once with it.

Efficiency over two switching cycles follows the numerics
---------------------------------------------------------

The efficiency of sine_code over its last two cycles at tt is 62.10 % as run (1 ns maximum step,
reltol 1e-3), 62.95 % at a 0.5 ns step, 62.90 % at reltol 1e-4 and 62.40 % with KLU. The hysteretic
loop's switching instants follow the numerics, and two cycles of the sine hold about 60 switching
cycles, so the figure carries about half a point of scatter. The sine bench shows the same between
cycle pairs of one run. Ending it at 21 us instead of 22 us gives 62.16 % and 18.32 mV against
62.79 % and 18.99 mV. KLU kept the sine bench within 0.006 points and 0.003 mV at tt and ss_hot, so
that bench runs on KLU, while sine_code and its record stay as they were.

Divider units and their heads
-----------------------------

The comparator's dividers were redrawn at 1.41 um, the width that Magic's res_high_po generator
draws. Each kit segment carries a head of about 220 ohm with a mismatch of its own, so a divider
of unit segments matches worse than one resistor of the same area. With units of the low arm's
3.05 kohm (12.06 um), the two dividers' ratios differed by 0.24 % sigma on 150 seeded pairs at
tt (a divider deck of its own), against 0.196 % for the single 1.5 um resistors. The units are
now 6.1 kohm (25.32 um), three in series for each upper arm and two in parallel for each low arm,
which gives 0.194 %. The window, centre and trim step at tt are as they were, and the delays grew
by 0.01 to 0.06 ns with the extra poly of the low arms. The units were later widened to 2.85 um
(52.41 um long), for the reason given under Trim range on the drawn comparator.

Comparator delay on the drawn cell
----------------------------------

On the extracted comparator the comparator bench resolves in 3.9 to 4.2 ns at tt, 4.0 to 4.5 ns at
ff_hot and 4.4 to 4.9 ns at ss_hot (``signoff/comparator.toml``), against 1.3 to 1.8 ns on the
schematic and the 3 ns budget. The schematic carries no wire load, and its delay rests on two
small nodes. o1, the folded cascode's output, integrates the pair's current from 0.47 to 0.74 V
away from its trip at tt, so its time grows about as the square root of its capacitance, and o2 is
pulled up against about 15 uA. On the schematic at tt, 10 fF more on o1 costs 0.6 to 0.75 ns and
10 fF on o2 0.54 ns.

The first drawing, its rows in no order of the signal path, put about 50 fF of wire on o1 and on
o2 and gave 10.5 ns at tt. With the signal path in adjacent rows and its trunks nearest the rows,
o1 and o2 carried 17 to 20 fF and the delay was 5.5 to 5.9 ns. The fast nets now run on trunks
over their own rows beside their devices, with their bars and tracks next to the devices, and the
second stage sits below its mirror, so o1 carries 10 fF and o2 8 fF.

The layout alone did not reach 3 ns. With the wiring of one group of nets at a time taken out of
the extracted netlist at tt, the divider taps inp and inn cost 0.57 ns, o1 and o2 1.3 to 1.5 ns,
the inverter chain 0.65 ns and the mirror and folding nodes 0.4 ns. The taps' wire had upset the
divider's compensation, and the fast nodes had no drive to spare. A lead on the divider
capacitors with larger first inverters met 3 ns on the drawn cell, but none of those designs
could enter the whole circuit (``doc/attempts.rst``, The drawn comparator), so the comparator
keeps its first sizes and the delay rows stand in ``signoff/pending``.

Trim range on the drawn comparator
----------------------------------

With the drawn comparator extracted, the trim bench's search ran out of codes on some seeds. In
the comparator's configuration, seeds 1, 3 and 4 needed codes beyond 0 and 31 at every corner
(7 of 50 runs over 0.5 mA, up to 3.0 mA), and in ``signoff/newtrak.toml`` with the drawn
comparator the untrimmed current reached 5.5 mA at ss_cold. The same benches on the schematic
comparator stay within codes 2 to 23. Both netlists hold the same devices and no systematic
offset (within 0.01 mA on the nominal run), so the difference lies in the mismatch draws, and
the range of about 24 mV at sense covers only about 2.5 sigma of what the extracted cell needs.
A second term came out on the way. The trimmed centre moved by up to 0.52 mA from out 0.4 to
1.4 V on single seeds, which is the two dividers' ratio mismatch, and four times the divider
area halved it. The dividers are now 2.85 um units. The drawn comparator still runs out of codes
at ss_cold on three seeds in its configuration, so ``signoff/newtrak.toml`` keeps the
comparator's schematic and both stand in ``signoff/pending`` (``doc/attempts.rst``).

Logic bench's comparator model and a faster falling edge
--------------------------------------------------------

The first whole run of this revision gave 36 failures of the logic bench, all in the three cases
that raise en 250, 500 and 999 ns after a clock edge with the input at zero. The comparator
model of tests/rtl/tb_calibration.sv followed its input through two transport delays, one for
each edge. The comparator bench now gives a falling delay (1.51 ns) shorter than the rising one
(1.53 ns), and a pulse on the model's input shorter than the delay then had its falling edge
land first and its rising edge last, so cmp stayed high with the input low and the search ran to
code 0. Any falling delay under the rising one does it, and none of the earlier comparators had
one. The model now drives cmp through one continuous assignment with a rise and a fall delay,
which drops a pulse shorter than the delay as the transistors do. The 91 cases and 2258 checks
pass with either order of the delays, a delay of 600 ns still gives 780 failures, and the planted
rising-edge sample still gives 779.

Decoupling vias and islands in the first drawing
------------------------------------------------

The first drawing of the linear stage's decoupling failed DRC in both decks. Each source and drain
strip carried one via1 column along the whole vss strap on the generator's 0.23 um met1, and
Magic's deck flagged the cuts at both ends of every column, where the strip narrows from the via's
0.26 um (3744 via.5a errors). The strips are now widened to 0.26 um over the whole strap, 0.1 um
past the ends of the column. The met3 islands that lift the vdd straps to met4 sat 0.3 um from the
vss plane, and wide met3 needs 0.4 um (586 met3.3c and met3.3d errors in Magic's deck, 105 m3.3cd
in KLayout's). They are 0.4 um clear now.

Decoupling's vss plane cut by its islands
-----------------------------------------

In the first drawing each vdd island ran the length of its unit, 18.3 um, so the vss plane between
the rows was joined only by bridges 0.9 um wide at the tap columns, and the island over the end of
the vss trunk left the trunk 0.9 um of plane to feed. A resistor grid of the drawn plane gave
0.28 ohm from the rows to the trunk, twice the bank's channel resistance. Islands of 6 um, one in
the middle of each unit, bring the plane to 0.08 ohm, with 0.07 ohm in the vdd plane on met4.

Power stage's decoupling rang with the pins
-------------------------------------------

The first supply bench, with 205 pF of MOS decoupling between pvdd and pvss and nothing else, gave
pvdd - pvss 388 mV peak to peak at ff_hot and 288 mV at tt, and up to 187 mV above the supply
(1 ns step ceiling). The two pins and the decoupling form a tank near 250 MHz at about 3.1 ohm,
and with 0.1 ohm of loss in it one edge's ring had not died out by the next edge 50 ns later. At
a 0.2 ns ceiling the same run gave 422 mV, so the first step ceiling had also smoothed the peaks
away. A second bank of 205 pF through 3 ohm of res_generic_po damps the tank, and the ripple fell
to 153 to 157 mV at tt and ff_hot with the peak 60 mV above the supply. The bench keeps a 0.2 ns
ceiling, which a 0.1 ns run at ff_hot confirmed to within 3 %.

The damping branch first had the MOS gate behind the resistor. A transient of 1.5 us then took
356,740 Newton iterations on 11,288 time points and 139 s, against 7,355 and 4 s without the
branch. With the gate on pvdd and the channel on the resistor the same span took 6,941 iterations
and 4 s, and the branch is electrically the same.

Hold drains off out at both ends of the range
---------------------------------------------

The hold fingers' drains were set by an NMOS follower on out and a PMOS from ``hd`` to the hold
node, which passes current only from ``hd`` down to ``hold``, while ``hold`` sits at the fingers'
gate voltage of 0.7 to 0.85 V. At out 0.4 V the follower was off and ``hd`` sat 0.36 V (ff_hot)
to 0.52 V (ss_cold) above out. At out 1.4 V the PMOS took more than the 10 uA sink and ``hd``
fell 0.15 V (tt) to 0.32 V (ff_hot) below out. The output NMOS therefore idled at 1.52, 2.39 and
2.56 mA at out 0.4, 0.9 and 1.4 V at ff_hot (operating points of the ``hold`` deck). A PMOS
follower on out fails at the top instead. With fixed currents into ``hold`` and ``hd``, the
current between the two nodes has to change direction across the range, so no pair of passive
paths serves both ends.

A small servo amplifier now drives the fingers' gates. Two matched 150 kohm res_high_po dividers
halve ``hd`` and out, an lvt pair at 0.2 to 0.7 V is folded into NMOS sinks on ``nfold`` with
cascodes on ``vcn``, and the output of an lvt mirror is the hold node itself, so the 2.4 pF there
is the dominant pole. By hand, the fingers' 3.1 mS into the 5.4 kohm at ``hd`` give 17 from
``hold`` to ``hd``, the pair gives 21 uS behind the halving at tt, and the loop crosses near 12
MHz, far below the divider's pole with the pair's gate (140 MHz) and the ``hd`` pole (470 MHz). The
``hold`` bench measures a crossing of 2.6 to 16 MHz and at least 74 degrees at the five corners and
five levels, and ``hd`` between 10 mV below and 6.5 mV above out from 0.4 to 1.4 V. A divider on
``fb`` would have saved the one on out, but its 4.3 kohm halves are of another geometry and belong
to the gain network, so the out side has its own segments, the same as on ``hd``.

Two limits remain. At the ss corners ``xmhs`` has 0.22 V left at out 1.4 V and leaves
saturation, so the output NMOS idles at 1.18 mA there against 1.44 mA at 0.9 V (ss_hot).
Doubling ``xmhb`` and ``xmhs`` moved it only from 1.29 to 1.36 mA at 21 units and was not kept.
The servo also absorbs the current that ``gn`` returns through ``xrhold`` with only its pair's
gm, so when out steps from 0.9 to 0.4 V with 8 mA sunk (``trim``, ss_hot), ``hd`` lags out by up
to 0.1 V for about 0.4 us while ``gn`` settles.

Hold servo offset from its folding sinks
----------------------------------------

The first cut of the hold servo had sinks of 2/1 um and a pfet_01v8 mirror. On the ten seeds
at ss_hot and ff_hot ``hd`` sat -20 to +62 mV from out, about 25 mV sigma, because the sinks'
current mismatch reaches ``hd`` through the pair's 21 uS and the halving. Sinks of 6/4 um cut the
sinks' share by about three, but at ss_cold the pfet_01v8 mirror's diode then stood 1.39 V below
vdd, its cascode fell into triode and the systematic offset rose to 17 mV. The mirror is lvt,
the sinks 6/4 um and the cascodes 3 um wide. ``hd`` now sits -28 to +32 mV from out on the same
seeds, 13.5 mV sigma, and -10 to +6.5 mV at the five corners without mismatch.

Efficiency at ff_hot with the hold drains at out
------------------------------------------------

With ``hd`` at out the output stage no longer idles low at out 0.4 V, and the sine's efficiency at
ff_hot fell from 57.06 % to 56.55 % (``sine``, schematic, 21 units of ``xmhs``), under the plan's
57 %. With 20 units it gave 56.99 % and with 19 units 57.63 %. ``xmhs`` has 19 units, and the
final circuit gives 57.54 % at ff_hot. gm2 at out 0.9 V and ss_hot falls from 35.8 to 33.4 mS
(``zout``), and L_eq there rises from 82 to 88 nH.

Output-impedance guard tripped by mismatch
------------------------------------------

The ``zout`` bench quit when out sat more than 10 mV from 2 env, to reject the false operating
point that sits hundreds of mV off. Mismatch alone put seeds 7 and 8 at ss_hot and ff_hot
10.1 to 14.4 mV off, so 4 of the 20 seeded runs gave no gm2 or idle current. The bound is
now 50 mV, and all 20 seeded runs give figures.

Hold servo's margin lost to its wiring
--------------------------------------

The first drawing of the hold servo put its sinks and cascodes at the far end of the ``bias_n``
row and its mirror and tail at the far end of ``bias_p``, with its inner nets on trunks at the
left edge. Its bars then ran about 140 um back to those trunks, and the extracted stage carried
95 fF of wiring on ``sm``, 59 fF on ``st``, 50 fF each on ``sa`` and ``so`` and 24 to 29 fF on the
divider taps. The ``hold`` bench gave 57.4 degrees at worst at tt, ss_hot and ff_hot (ff_hot, out
1.4 V), against 75.7 degrees on the schematic. With the wiring of one group of nets at a time taken
out of the extracted netlist, ``sm`` cost 8 to 9 degrees, the taps 5, ``sa`` and ``so`` 3 and
``st`` 2 (tt and ff_hot).

The servo now has three rows of its own above its dividers, and its inner nets run on trunks over
those rows beside the devices, so each carries 12 to 28 fF. The worst margin is 63.8 degrees at
those corners (ss_hot, out 0.9 V) and 60.9 degrees over all five (ff_cold, out 1.4 V). About 6
degrees of the difference from the schematic stay when the wiring of every servo net is taken
out, so they come from elsewhere in the extracted stage.

Hold servo's slow start and the class-AB bench
----------------------------------------------

The first whole run with the servo hold stopped the model bench at ss_cold and ss_hot: the
``classab`` bench read a supply step of 2.28 mA for the 8 mA triangle, past the class-B bound of
2.2 mA, so the class-AB law had no fit. The bench took the idle current 1.5 to 2 us after the
supply ramp began, and at ss_cold the stage then drew 0.91 mA against the 2.6 mA it settles to.
The servo's tail is a quarter unit of ib_la, 1.8 uA at ss_cold, which slews the 2.4 pF hold node
at about 0.35 V/us, and gn follows through its coupling network, so the stage reaches its idle
current only about 6 us after the ramp. A tail four times as large brought the hold node up in
1.2 us, but the pair then left weak inversion and ``hd`` sat 30 mV under out at ff_hot
against 10 mV, so it was not kept. The bench now starts its triangle at 7 us and takes the idle
current from 6.5 to 7 us. The calibration's first trial comes 5 us after en, when the stage has
settled even at ss_cold, the slowest corner (trim bench at ss_cold, seed 4: the supply current
within 0.3 % of its final value 4.5 us after en).

Trim residual on other mismatch draws
-------------------------------------

The devices added in this revision changed the draw of every device on each seed, and the trim
row then failed on 3 of its 50 runs (``newtrak:spec:dc_current_trimmed`` in
``signoff/pending``). At ss_cold seeds 4 and 8 the comparator's offset lies beyond the end of
the trim range and the search ends at code 0, and at ff_cold seed 8 the search leaves 0.4 mA at
out 0.9 V that it cannot see. Over the 50 runs the untrimmed centre spreads 1.13 mA sigma, so the
plus or minus 24 mV range covers only about 2.1 sigma, and the trimmed centre still spreads 0.11
to 0.17 mA sigma at tt and ff. The earlier draws had passed with 0.436 mA at worst. The row needs
a wider range and a smaller untrimmed offset, not a luckier draw.

A planted fault that signoff could not count
--------------------------------------------

The first whole run of the supply work carried a planted fault that held ready low in the RTL,
meant to show that the idle deck's guard now stops on a measure that never fired. It was not
counted as caught: signoff voids every figure that rests on a failed measure, so the row went
from met to unmeasured, not to missed, and a fault needs a missed row. The same copy was run by
hand instead, and the idle deck stopped with "not ready before the window" (recorded under DR-36
in ``doc/design_review.rst``). The fault and its patch were removed.
