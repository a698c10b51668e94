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

Changes since the review
------------------------

The linear amplifier has a sense port ``outs`` beside its output ``out``. The gain network hangs
from ``outs``, and the two are tied in the top cell. The stability bench puts its injection source
between them, because a loop-gain probe cannot be placed inside a drawn cell. This change has not
been reviewed.
