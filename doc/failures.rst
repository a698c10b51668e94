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
of the row and the two attempts are in ``doc/attempts.rst``.

Comparator stuck at the ends of its input range
-----------------------------------------------

The comparator's complementary input pairs leave a gap at the corners. At ss_cold with the input
at 1.4 V the PMOS pair is off and the NMOS pair's drains sit below the common mode, so the output
stays high. At ff_hot with the input at 0.4 V only the PMOS pair works and the summing node stops
short of the first inverter's threshold, so the output stays low. Not fixed yet.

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
1.46, because the resistor's sheet corners alone give 1.34. Not fixed yet.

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
