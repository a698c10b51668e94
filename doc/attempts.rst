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
