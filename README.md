# Newtrak

Newtrak is a linear-assisted envelope-tracking supply modulator for the transmit power amplifier
of a low-power radio on SKY130. It runs from one 1.8 V rail (1.62 to 1.98 V, -40 to 85 C) and
makes the PA supply follow a 10 MHz-bandwidth envelope. A wideband class-AB linear amplifier in a
non-inverting gain of 2 sets the output from a 0.2 to 0.7 V envelope, so the output spans 0.4 to
1.4 V. A hysteretic comparator watches the amplifier's output current through 1/15 replicas of its
output devices and drives a synchronous buck, which carries the low-frequency bulk of the load
current through an off-chip 2.2 uH inductor. At enable, a successive-approximation search trims
the comparator's offset, so the buck and not the class-AB stage carries the DC load current.

```
  env ──► LINEAR AMPLIFIER (gain 2, class AB) ──────────────┬──► out ──► PA (50 ohm || 24 pF)
             gp, gn │                                        │
                    ▼                                        │
          CURRENT SENSE (replicas 1/15) ──► sense, sref      │
                                               │             │
                      trim[4:0], cal ──► COMPARATOR (window, trim DAC)
                                               │ cmp         │
  clk, en, buck_en ──► CALIBRATION LOGIC ◄─────┘             │
       ready ◄──────── cal, sw_en │                          │
                                  ▼                          │
          POWER STAGE (dead time, PMOS/NMOS, anti-ringing) ──► lx ──[2.2 uH]──┘
  BIAS (constant gm with a threshold branch, start-up) ──► every block

  vdd, vss ───► linear stage (105 pF vdd - vss at its edge), comparator, bias, logic
  pvdd, pvss ─► power stage (205 pF pvdd - pvss beside the switches, 205 pF through 3 ohm)
```

The two supply pairs come from the one board rail through package pins of their own.

## Blocks

| Block | Cell | File | Ports |
| --- | --- | --- | --- |
| Linear amplifier | in `linear_stage` | spice/linear_amplifier.spice | vdd vss env out outs ib_la ib_hold gp gn |
| Current sense | in `linear_stage` | spice/current_sense.spice | vdd vss gp gn out cal sense sref |
| Linear stage | `linear_stage` | spice/linear_stage.spice, layout/linear_stage.tcl | vdd vss env out outs ib_la ib_hold cal sense sref |
| Comparator | `comparator` | spice/comparator.spice, layout/comparator.tcl | vdd vss sense sref trim0..trim4 cal ib_comp cmp |
| Power stage | `power_stage` | spice/power_stage.spice | pvdd pvss cmp sw_en ib_drv lx out |
| Bias | `bias` | spice/bias.spice, layout/bias.tcl | vdd vss en ib_la ib_hold ib_comp ib_drv |
| Calibration logic | | rtl/calibration.sv, rtl/wrapper.v, spice/calibration_logic.spice | clk en cmp buck_en trim[4:0] cal sw_en ready |
| Top | | spice/newtrak.spice | vdd vss pvdd pvss env out lx en clk buck_en ready |

`out` is the amplifier's output and `outs` the top of its gain network. The top cell ties them,
and the stability bench breaks the loop between them. The logic runs inside ngspice through
d_cosim with Verilator and drives the analog blocks through sky130_fd_sc_hd__buf_2 cells.

## Operation

While en is low the bias is off, both switches are off, and the logic holds cal high, sw_en low,
ready low and the trim code at 16. The envelope source must hold env at 0.45 V until ready rises.
When en rises the bias starts, the amplifier drives the PA alone, and after a two-flop
synchroniser and three cycles of settling the search decides one bit every two clock cycles.
While cal is high the replicas' drains are switched from the sense node to out, and the
comparator's hysteresis current is steered away from its inputs. Ready rises on the 16th rising
edge of the 1 MHz clock after en, when cal falls and sw_en follows buck_en. With buck_en low the
switches stay off and the anti-ringing switch (200 um NMOS, 600 um lvt PMOS and 0.8 kohm) damps
lx to out, which is the linear-only mode of the bandwidth and stability rows. In linear-only mode
at 1.62 V the output PMOS delivers about 19 mA at out 1.4 V (ss_cold), so the stage alone cannot
carry the PA's 28 mA there, and the bandwidth rows are taken at 0.4 and 0.9 V.

## Design

The folded cascode drives the output PMOS gate `gp` alone. The output NMOS gate `gn` is
quasi-floating: a 2 pF MIM capacitor couples it to `gp`, so both gates move together above about
0.5 MHz, and res_high_po of 148 kohm at tt (155 kohm as drawn, 133 to 176 kohm over the
corners) holds its mean at the gate of four hold fingers of the output NMOS, a time constant of
about 0.3 us. The hold fingers carry 4/30 of the quiescent current, copied from `ib_hold` by 19
units, and a small servo amplifier holds their drains `hd` at out, so drain-induced threshold
shift moves them as it moves the output NMOS. No follower serves the whole range from 1.62 V (an
NMOS follower on out is off at 0.4 V, a PMOS one needs its source above the supply at 1.4 V),
so the servo compares `hd` with out through two matched 150 kohm res_high_po halving dividers,
with an lvt pair at 0.2 to 0.7 V folded onto the amplifier's own sink and cascode biases, and
its mirror's output is the hold node itself, whose 2.4 pF is the servo's dominant pole. The output
PMOS idles at about 1.9 mA at tt and 1.5 to 2.3 mA over the corners (zout, out 0.9 V), and
carries the quiescent current plus the stage's mean output current, which the buck and the trim
keep near zero. The bias gives ib_hold from 9 units of its output mirror against 8 for the others,
which raises gm2 at ss_hot for the OFDM row's margin while ff_hot stays at 57.7 % on the sine.
The DC sink capacity is the quiescent current. Larger sinks reach the NMOS only through the
coupling capacitor, for times short against the hold's time constant, which covers the PA capacitance, the inductor's ripple
and the handover from calibration. The hold fingers, the servo amplifier and the hold node's
2.4 pF form a loop of their own, whose gain the `hold` bench takes by double injection at the
fingers' gates, with `hd` - out at five levels from 0.4 to 1.4 V. While no current flows in `ib_hold` (en low) `gp` is
pulled to vdd and `gn` to vss. The technique is the quasi-floating-gate class-AB stage described
by Lopez-Martin, Ramirez-Angulo, Carvajal and others ("Design of Two-Stage Class AB CMOS Buffers:
A Systematic Approach", ETRI Journal).

The comparator has one pfet_01v8_lvt pair, its n-well on the common source, behind matched
res_high_po dividers of 0.5 on sense and sref, so the pair sees 0.2 to 0.7 V over the whole
output range and its offset does not move from one pair to another. A folded cascode and a
second stage whose pull-down copies a replica at the mirror's gate make it resolve in 1.1 to
1.9 ns on a 4 mV/ns ramp on the schematic. The dividers are unit segments of 6.1 kohm (2.85 by
52.41 um), whose area sets how far the trimmed centre moves over the output range, and their
350 fF capacitors to sense and sref keep a ramp at the pair in step with sense. The second stage is small (2.1/0.35 um), because its gate loads the
folded cascode's output, and its pull-down's width sets the window's centre. The trim DAC and
the hysteresis enter as currents at the low taps of the dividers. The trim step is 1.6 mV at
sense (plus or minus 24 mV of range), not 1 mV, because the
pair, sinks and mirror that still resolve in under 3 ns leave about 10 mV sigma of untrimmed
offset at sense, which a 15 mV range would not cover. Ten units of hysteresis current give a
window of 32 mV at sense. The sense gain is about 10 mV/mA at DC and at the ripple's frequency
alike, so the window is about 3 mA of linear-stage current, to which the loop delay adds the
inductor's slope times the delay on each edge. A 60 mV window, the first choice, switched at
about 16 MHz but left the model's tracking error on the OFDM-like envelope at 30.7 mV at ss_hot
(doc/attempts.rst). The range is too narrow for the drawn comparator, whose extracted netlist
needs codes beyond both ends on a few seeded runs (signoff/pending).

The input pair is fed from the bias block's constant-gm loop alone, so its weak-inversion gm
moves less from cold to hot than a current with the threshold branch in it. Miller compensation
is 2.3 pF from `gp` through 0.74 kohm (the kit's value of the drawn res_high_po at tt) to out. At
ff_hot the output PMOS needs only about 0.45 V of gate drive at out 0.4 V, so the folded
cascode's top mirror (96/0.75 um) and cascodes (96/0.5 um) are sized to stay in saturation in
that room, which holds the DC loop gain at 45.8 dB or more at every corner and level.

The loop delay from the comparator's input to lx sets how far the ripple overshoots the window,
and its two edges set the mean linear-stage current in tracking. lx rises only when the high
side turns on, after the low side has turned off and the dead time has passed, so that edge is
the slow one. Each dead-time delay charges a MOS gate from ib_drv and ends at a
threshold-referenced trip, which shortens it at the slow corners where the logic is slower,
and the drivers are skewed for a fast high-side turn-on and low-side turn-off. Both edges stay
under 3.6 ns and within 0.93 ns of each other at the eleven corners on the schematic (see the
block figures).

The power stage has supply pins of its own, pvdd and pvss. The high side's turn-on draws 130 to
260 mA for under 1 ns at every edge, and through one shared pair of 1 nH pins that swung the
rail from 0.94 to 2.48 V. Inside the cell, 205 pF of nfet_01v8 gates (2560 units of 5/2 um, 0.05
to 0.07 ohm of channel in parallel) sit between pvdd and pvss. With the two pins they form a
tank near 250 MHz at about 3.1 ohm, so a second bank of the same size through 3 ohm of
res_generic_po damps it. Without that branch pvdd - pvss rang 422 mV peak to peak at ff_hot
(`doc/failures.rst`). The linear stage carries 105 pF of the same gates between vdd and vss
along its top edge, because its supply current steps by a few mA at every switching edge. The
kit gives its 1.8 V models for gate voltages up to 1.95 V. At ff (1.98 V) the decoupling's
gates, like the switches', are already past that, and the pins' ring adds about 60 mV at the
edges. A small MOS capacitor (0.75 pF) from ib_drv to pvdd makes the dead-time mirror's gate
follow pvdd's ring, so the starve current holds.

The `supply` bench feeds all four supply pins through 1 nH and 50 mohm each from one board
source, with the PA, the inductor, env and en on the board's ground, and the logic's outputs
held by kit buffers on the chip's rails at code 16. The buck switches with env at 0.45 V, then
steps to 0.2, 0.7 and 0.45 V. Rows of the project's own in signoff/newtrak.toml hold the ripple
at every corner. The specification's rows keep the ideal supply, because the pins move tracking
by about 0.5 mV and efficiency not at all.

| Corner | vdd - vss (mV pk-pk) | pvdd - pvss (mV pk-pk) | highest pvdd - pvss (V) | pvss - vss, largest (mV) |
| --- | --- | --- | --- | --- |
| tt | 4.0 | 163 | 1.872 | 430 |
| ss_cold | 6.1 | 107 | 1.675 | 327 |
| ss_hot | 3.9 | 112 | 1.676 | 265 |
| ff_cold | 3.5 | 161 | 2.042 | 663 |
| ff_hot | 4.4 | 145 | 2.040 | 437 |
| limit | 20 | 300 | supply + 0.15 | printed |

These come from the supply bench of the clean-clone CI run of b810c94 at the five corners
(extracted linear stage and bias, other blocks schematic). At ss_cold and ss_hot the high side
stays on at out 1.4 V from 1.62 V, so that segment does not switch there. The last column is the
ground shift between the two domains. It comes in spikes of under 1 ns at each lx edge, when the
inductor's current moves between the pvdd and pvss pins and the schematic gives the power domain
little capacitance to the rest. The drawn cell's deep n-well will add some. The nets that cross
between the domains stay safe through it:

| Net | From, to | Why a bounce between vss and pvss leaves it working |
| --- | --- | --- |
| cmp | comparator (vdd, vss) to the drivers' first gates (pvdd, pvss) | full swing, and it changes 2 to 3 ns before the edge whose bounce follows it; the supply bench shows no extra lx edge (the shortest lx interval is 3.36 ns at ff_cold, the low-side pulse at out 1.4 V, in the CI run above) |
| sw_en | logic buffer (vdd, vss) to the enable inverters (pvdd, pvss) | static while the buck runs, full swing |
| ib_drv | bias sink (vss) to the PMOS diode on pvdd | the sink is a current source whose current does not depend on pvdd, and the diode's gate follows pvdd through its 0.75 pF |
| out, through the anti-ringing switch | lx to out | the switch is off while the buck runs, its gates held at pvss and pvdd, and while it is on the buck is off and nothing bounces |

## Results

Figures from `signoff run signoff/newtrak.toml` on this revision: the linear stage and the bias
are extracted layouts (Magic's capacitance extraction with its parallel fingers merged, see
`scripts/reduce_extracted.py`), and the comparator, power stage and logic buffers are
schematics with their estimated wire loads. The comparator is drawn, but the whole circuit
keeps its schematic until the drawn cell meets its delay and trim rows (signoff/pending,
comparator_in_newtrak).
The corners are the kit's (tt, ss_cold, ss_hot, ff_cold, ff_hot), with 10 fixed mismatch seeds
a corner on the trim bench. signoff prints the status of such a mixed netlist as "met on the
schematic", because two of the four cells are not extracted there.

| Row | Limit | tt | Worst (corner) | Bench | State |
| --- | --- | --- | --- | --- | --- |
| RMS tracking error, 1 MHz sine | at most 30 mV | 19.1 mV | 20.4 mV (ff_hot) | sine | met |
| Best-fit delay, 1 MHz sine | under 25 ns | 2.1 ns | 3.0 ns (ss_cold) | sine | met |
| Efficiency, 1 MHz sine | at least 55 % | 62.5 % | 57.7 % (ff_hot) | sine | met |
| DC current after trim, worst of out 0.4, 0.9 and 1.4 V | at most 0.5 mA | 0.32 mA (seed 8) | 1.04 mA (ss_cold, seed 4) | trim | missed on 3 of 50 runs (signoff/pending) |
| DC current at mid-scale code, worst of the three levels | printed | 2.15 mA (seed 4) | 0.04 to 3.16 mA over the 50 runs | trim | printed |
| Calibration time | at most 20 us | 16.0 us | 16.0 us | calibration | met |
| Quiescent current | at most 4 mA at tt | 3.28 mA | | idle | met |
| Bandwidth, 0.4 and 0.9 V out | at least 10 MHz (stretch 20) | 76.9 MHz | 44.4 MHz (ss_cold, 0.9 V) | bandwidth | met |
| Phase margin, every crossing, 0.4, 0.9 and 1.4 V out | at least 50 deg | 63.5 deg | 52.9 deg (ff_hot, 1.4 V) | stability | met |
| Bias settling after the ramp, every output | at most 5 us | 0.33 us | 0.58 us (ss_cold) | startup | met |
| RMS tracking error, OFDM-like envelope | at most 28 mV | 20.3 mV | 24.6 mV (ss_hot) | model | met |
| Efficiency, OFDM-like envelope | stretch, at least 50 % | 53.9 % | 48.0 % (ff_hot) | model | stretch missed at ff_cold and ff_hot and printed |
| Model against transistors, 1 MHz sine efficiency | at most 4 points | 1.57 points | 1.57 points (tt) | model | met |
| Failures of the logic bench | 0 | 0 of 2258 checks | | logic | met |
| Unknown outputs after reset | 0 | 0 | | reset | met |
| Routing, DRC and antenna violations | 0 | 0 | | flow | met |
| Setup and hold slack with a 5 % derate, slow corner | at least 0 | 97.6 and 0.81 ns | | flow | met |
| Setup and hold slack with a 5 % derate, fast corner | at least 0 | 99.1 and 0.23 ns | | flow | met |
| vdd - vss through the pins, buck switching (project row) | at most 20 mV peak to peak | 4.0 mV | 6.1 mV (ss_cold) | supply | met |
| pvdd - pvss through the pins, buck switching (project row) | at most 300 mV peak to peak | 163 mV | 163 mV (tt) | supply | met |
| Highest pvdd - pvss above the corner's supply (project row) | at most 150 mV | 72 mV | 72 mV (tt) | supply | met |

The figures are those of the whole CI run on a clean clone of revision b810c94 (`bash .ci/run`
with an empty HOME and shared/ beside it), which ended SIGNOFF PASS for signoff/linear_stage.toml
and signoff/bias.toml and SIGNOFF OPEN for signoff/newtrak.toml and signoff/comparator.toml,
whose failing items all stand in signoff/pending, and exit 0. The last whole run, of 5ee2e25
(documents, pending reasons and one size comment changed since), ended the same way with all 206
figures of signoff/newtrak.toml identical, in 24.8 minutes on 8 cores and 108.0
processor-minutes without the build (20.9 minutes and 91.4 processor-minutes for b810c94). The run before it, of 0a32ff4, failed: the class-AB
bench read the stage before the hold servo had settled, which stopped the model bench at ss_cold
and ss_hot (`doc/failures.rst`). The trim rows are the worst of 10 fixed seeds a corner. In
signoff/newtrak.toml the trim row is missed on 3 of its 50 runs (1.04 mA at worst, ss_cold seed
4), and it stands in signoff/pending with its analysis. The earlier runs of this design had met it
on other draws of the same distributions, so it is a margin that was never there, not a change
of the circuit.
The drawn linear stage's own configuration gives DRC clean in KLayout's deck and Magic's, LVS
matched, and bandwidth_extracted of 44.4 MHz at worst (ss_cold, 0.9 V out; limit 10, stretch
20). The drawn bias's gives DRC and LVS clean, start-up within 0.58 us and its four currents
within their bounds. The planted faults were caught in the same run: the power stage's
decoupling and its damping branch at a tenth of their size take pvdd - pvss to 454 to 796 mV
peak to peak, the feed mirror drawn as one copy takes the model's OFDM error at ss_hot to 32.8
mV, the threshold loop's kick on the wrong node and the start-up kick on the wrong side each fail
bias_startup, the comparator sampled on the rising edge gives 779 failures of the logic bench, the
PMOS replica's gate on gn fails LVS, and xo4 drawn on the feed mirror's gate takes ib_drv to 6.64
uA at ss_cold. The wire on the comparator's o1 is not caught, because its delay rows already fail
on the clean cell (signoff/pending).
doc/datasheet.rst is the IP's reference manual, with every row over the corners and its source,
generated from that run by `make datasheet`. After that run only documents, figures and the
reasons in signoff/pending changed.

The block budgets that the design does not meet stand in signoff/pending with their reasons.
`doc/failures.rst` keeps the design failures met so far, `doc/attempts.rst` the attempts on the
phase margin, the OFDM row and its margin, the loop delay and the DC loop gain at ff_hot, and
`doc/design_review.rst` the reviews of the plan.

![1 MHz sine at tt](doc/figures/sine_tt.png)

![1 MHz sine at ff_hot, the worst tracking corner](doc/figures/sine_ff_hot.png)

Both plots come from the sine bench of that run (extracted linear stage), made by
`python3 -m newtrak.plot` (`make sim CORNER=...` makes them again).

### Processor time

CI must end within 30 minutes on 8 cores and within 240 processor-minutes, so that a 2-core
machine still ends inside CI's 120 minutes. The table is made from the run folders of the whole
run named in it. A bench's figure is the sum of its runs' times, each run on one thread, and the
totals are each configuration's user and system time. The model bench runs its block
simulations in two lanes but counts as one of signoff's jobs, so a run can have more
simulations than cores, and each run's time then exceeds its processor time, which is why the
benches add up to more than the total. The run of bb54e60 took 12.6 minutes and 76.0
processor-minutes with the build. This revision adds the supply bench at five corners (13.4
processor-minutes in the run of 5ee2e25) and its planted fault (25.7), whose runs with a tenth
of the decoupling take up to 5.5 minutes each, because the step follows a ring several times larger, and that fault's
five runs in one job end the newtrak configuration's run. A fault row at one corner, as the
feed-mirror fault has, would take most of it away.

<!-- cpu:begin -->
Processor time of the clean-clone CI run of 5ee2e25, from `python3 scripts/cpu_table.py`.

| Configuration | Phase | Bench | Runs | Processor-minutes | Longest run (min) |
| --- | --- | --- | --- | --- | --- |
| bias | spec | startup | 10 | 0.4 | 0.1 |
| bias | faults | bias_mirror_gate | 11 | 1.0 | 0.4 |
| comparator | spec | comparator | 5 | 5.0 | 1.1 |
| comparator | spec | trim | 50 | 20.9 | 0.6 |
| comparator | faults | comparator_o1_wire | 6 | 5.1 | 1.5 |
| linear_stage | spec | bandwidth | 10 | 1.7 | 0.9 |
| linear_stage | faults | replica_gate | 1 | 0.2 | 0.2 |
| newtrak | spec | bandwidth | 10 | 0.2 | 0.0 |
| newtrak | spec | calibration | 5 | 0.7 | 0.2 |
| newtrak | spec | flow | 1 | 2.1 | 2.1 |
| newtrak | spec | idle | 1 | 0.1 | 0.1 |
| newtrak | spec | logic | 1 | 0.8 | 0.8 |
| newtrak | spec | model | 5 | 37.1 | 10.5 |
| newtrak | spec | reset | 1 | 0.0 | 0.0 |
| newtrak | spec | sine | 5 | 13.7 | 3.8 |
| newtrak | spec | stability | 15 | 0.5 | 0.1 |
| newtrak | spec | startup | 10 | 0.1 | 0.0 |
| newtrak | spec | supply | 5 | 13.4 | 3.5 |
| newtrak | spec | trim | 50 | 19.1 | 0.5 |
| newtrak | faults | cmp_sample_edge | 2 | 0.9 | 0.5 |
| newtrak | faults | decoupling_tenth | 6 | 25.7 | 10.5 |
| newtrak | faults | feed_mirror | 2 | 4.4 | 2.8 |
| newtrak | faults | startup_kick | 11 | 0.4 | 0.1 |
| newtrak | faults | threshold_kick | 11 | 0.4 | 0.1 |

- bias: 0.6 minutes of wall time and 0.5 processor-minutes in all
- comparator: 10.6 minutes of wall time and 23.1 processor-minutes in all
- linear_stage: 1.8 minutes of wall time and 1.4 processor-minutes in all
- newtrak: 23.8 minutes of wall time and 83.1 processor-minutes in all
<!-- cpu:end -->

### Calibration logic

The logic bench, `python3 -m newtrak.logic_bench`, first runs the comparator's transistor bench
(benches/comparator.sp) at tt and takes its trip point with cal high at out 0.9 V (0.261 mV at code
16), its trim step and direction (1.566 mV a code, the trip point falling as the code rises), its
window (31.5 mV) and its delays (1.53 and 1.51 ns). tests/rtl/tb_calibration.sv runs
rtl/calibration.sv in Icarus Verilog around a comparator model with those figures, its hysteresis
acting only while cal is low and its output following through a rise and a fall delay that drop
any shorter pulse, and compares trim, cal, sw_en and ready at every falling clock edge
and after every fall of en with a model of the search written in the testbench. Its 91 cases
approach each of the 32 trip points from 0.05 mV on either side, raise en at four clock phases, drop
en after each of the 15 edges before ready, toggle buck_en before and after ready, hold the
comparator high and low, and sweep the input through the window after ready while the code must
hold. The logic bench of the CI run of bb54e60 gives failures = 0 over 2258 checks. The reset test,
`python3 -m newtrak.reset_test` (tests/rtl/tb_reset.sv), starts the logic with every signal unknown,
holds en low with the clock running and with it stopped, and counts the output bits still x or z
after 3.5 us. The CI run of bb54e60 gives unknown_outputs = 0, where a hand run of the test on a copy of
the RTL without the asynchronous clear gives 8. The planted fault tests/faults/cmp_sample_edge.patch
moves the comparator's first sampling flop to the rising edge, and the logic bench then reports 779
failures (the faults of the same CI run).

### Behavioural model

newtrak/model.py models the whole modulator on any envelope and returns the output, the supply
current and the linear stage's current. The `model` bench (`python3 -m newtrak.model_bench`)
first runs the blocks at its corner through signoff's header and the cells' netlist, with the
extracted linear stage: zout (the output impedance from 1 MHz to 1 GHz at out 0.4, 0.9 and
1.4 V, the sense gain at DC and at 16 MHz, and the sense offset with cal high, which the model's
search sees), bandwidth at out 0.4, 0.9 and 1.4 V with the PA's DC current carried by a source on
out as the buck carries it in tracking, transfer (the static transfer with no DC load), slew,
classab (a 16 MHz triangle of plus or minus 8 mA into out, for the class-AB supply law and a
check of the impedance), noise, comparator, deadtime (with the body diode's drop at the
corner), switches (the switch resistances), drive (the drive energy a cycle), idle, and
sine_code, the sine deck on transistors from the mid-scale code without the
calibration. The model then runs the same sine from the same code, and the OFDM-like envelope of
newtrak/envelopes.py (5 MHz, 8 dB PAR, 80 us, fixed seed) with its own search for the trim
code. The output noise (about 0.1 mV rms to 10 MHz) is an estimate from
.noise of the linear stage, because ngspice has no periodic noise analysis and its devices are
silent in transient, and enters the model as a seeded noise source. tests/test_model.py checks
the model on cases with known answers and on missing or garbled parameters.

| Corner | OFDM error (mV) | OFDM efficiency (%) | Sine error, model / transistors (mV) | Sine efficiency, model / transistors (%) | Switching on OFDM (MHz) |
| --- | --- | --- | --- | --- | --- |
| tt | 21.0 | 52.1 | 19.0 / 18.8 | 61.9 / 61.9 | 36.8 |
| ss_cold | 21.3 | 57.2 | 18.4 / 18.0 | 66.3 / 67.8 | 35.8 |
| ss_hot | 24.5 | 55.6 | 21.1 / 20.5 | 65.3 / 66.2 | 34.6 |
| ff_cold | 16.4 | 49.1 | 15.2 / 15.8 | 58.8 / 59.9 | 36.5 |
| ff_hot | 22.5 | 45.9 | 20.9 / 19.7 | 55.8 / 56.3 | 35.1 |

The table comes from the model bench of that CI run (model, parameters from the extracted
linear stage and bias and the schematic blocks; the sine columns compare it with the transistors at
mid-scale code over the same two cycles). The OFDM figure moves by less than 0.02 mV between the
record's second half and the whole 80 us. The efficiency on the OFDM-like envelope is a stretch
goal and is missed at ff_cold and ff_hot, where the output stage's quiescent current is
highest. The OFDM error is at most 24.5 mV (ss_hot), inside the 25 mV that the plan keeps as
margin for the blocks still to be drawn. It was 24.1 mV before this revision, which slows the
schematic comparator by 0.2 to 0.3 ns at ss_hot with its larger dividers and their capacitors and
simulates the bias extracted. The two were not run apart.
doc/figures/ofdm_tt.png shows the model's output against 2 x env, and
doc/figures/efficiency_tt.png the model's efficiency at constant output.

The planted fault tests/faults/feed_mirror.patch draws the bias's feed mirror for the linear
amplifier as one copy of its reference instead of four, so ib_la and the amplifier's currents are
a quarter of their size. It is caught by ofdm_tracking_ss_hot, a row of the project's own that
holds the OFDM figure to the same 28 mV at ss_hot alone, so the fault reruns one model bench
instead of five. The model's OFDM error at ss_hot then rises from 24.5 to 32.2 mV (the faults of
the same CI run). The faulty stage's supply rises by the whole positive half of the 16 MHz
triangle, which the model takes as a class-B stage.

### Block figures

The block benches run at the five corners and at six crossed corners that the supply and
temperature ranges allow (ss at -40 C with the resistors and capacitors low, ff at 85 C and
1.62 V, sf and fs at both temperature ends at 1.62 V), on the schematics, by `make corners`.
No row is locked on them. The zout bench takes gm2 from the 16 MHz impedance (the current that
the 24 pF does not take, over v(gp)) and the sense gain at DC from two sourcing operating
points, each within 10 mV of 2 env, and quits otherwise. The transfer bench's idle columns are
out - 2 env and the DC loop gain with no DC load, the point where the stage sits in tracking.
The hold bench breaks the hold servo at the hold fingers' gates. The tracking bench runs the
whole circuit through calibration and then holds env at 0.2, 0.45 and 0.7 V for 1.8 us each with
the buck running, and takes the mean of the PA's current less the inductor's over whole switching
cycles in the last 0.8 us of each hold. Its budget is plus or minus half the output PMOS's idle
current at the corner, and it runs at the five corners only, because each run takes about as
long as a sine. The loop delay table adds the
comparator's delay on its 4 mV/ns ramp at each level to the power stage's delay on the same
edge, and its budget is 4 ns on each edge with the edges within 1 ns.

The tables below come from `make corners` on this revision's circuits, run after the CI run of
1a88381. The comparator's are those of its schematic, and the drawn comparator's
own figures at the five corners are in Drawn comparator.

<!-- corners:begin -->
Generated by `make corners` (scripts/corners.py) from `signoff sim corners/blocks.toml` on the schematics, every run at its corner with no mismatch. A run that gave no figure is listed with the first error in its log.

**Output stage at 16 MHz, linear-only mode, no DC load (zout, schematic)**

| Corner | L_eq 0.4 V (nH) | L_eq 0.9 V (nH) | L_eq 1.4 V (nH) | gm2 0.9 V (mS) | PMOS 0.4 V (mA) | PMOS 0.9 V (mA) | PMOS 1.4 V (mA) | sense DC 0.9 V (mV/mA) | sense 16 MHz 0.9 V (mV/mA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 58.2 | 56.7 | 57.9 | 42.5 | 1.89 | 1.87 | 1.8 | 9.52 | 10.1 |
| ss_cold | 71.8 | 73.9 | 85.6 | 43.5 | 1.62 | 1.59 | 1.42 | 9.91 | 10.3 |
| ss_hot | 88.4 | 88.2 | 102 | 33.4 | 1.58 | 1.55 | 1.36 | 11.3 | 11.7 |
| ff_cold | 35.2 | 31.9 | 30.5 | 57.9 | 2.35 | 2.31 | 2.25 | 8.29 | 8.54 |
| ff_hot | 61.9 | 46.4 | 44.4 | 41.9 | 2.2 | 2.21 | 2.18 | 8.8 | 9.04 |
| ss_cold_rlow | 41.8 | 42.7 | 49.7 | 51.8 | 2.15 | 2.12 | 1.87 | 7.53 | 7.86 |
| ff_hot_lowv | 70.5 | 55.1 | 60.7 | 39.6 | 2.04 | 2.03 | 1.73 | 8.46 | 8.83 |
| sf_cold | 63.1 | 62.3 | 71 | 45.5 | 1.7 | 1.68 | 1.49 | 7.87 | 8.78 |
| sf_hot | 75.9 | 74.3 | 84 | 34.6 | 1.66 | 1.64 | 1.44 | 9.67 | 10.4 |
| fs_cold | 54.5 | 53.6 | 59 | 48.9 | 1.93 | 1.9 | 1.68 | 9.02 | 9.09 |
| fs_hot | 95.4 | 67.7 | 77.2 | 37.8 | 1.9 | 1.88 | 1.6 | 10.1 | 10.3 |

**Static error out - 2 env and DC loop gain, linear-only mode, idle and with the PA load (transfer, schematic)**

| Corner | idle 0.4 V (mV) | idle 0.9 V (mV) | idle 1.4 V (mV) | loop gain 0.4 V (dB) | loop gain 0.9 V (dB) | loop gain 1.4 V (dB) | PA load 0.4 V (mV) | PA load 0.9 V (mV) | PA load 1.4 V (mV) | PMOS drive at 1.4 V (mA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -1.08 | -1.4 | -1.93 | 65.2 | 64 | 62.8 | -2.21 | -3.61 | -6.48 | -42.7 |
| ss_cold | -1.29 | -1.8 | -2.73 | 68.9 | 67 | 70.3 | -2.3 | -4.51 | -129 | -19.6 |
| ss_hot | -1.12 | -1.38 | -1.79 | 67.5 | 66.1 | 81.7 | -2.63 | -4.6 | -112 | -20.5 |
| ff_cold | -0.847 | -1.22 | -1.82 | 62.9 | 62 | 60.5 | -1.67 | -2.77 | -4.35 | -70.1 |
| ff_hot | -1.07 | -1.29 | -1.86 | 54.1 | 58.5 | 58.6 | -3.5 | -3.9 | -5.64 | -69.8 |
| ss_cold_rlow | -1.3 | -1.78 | -2.64 | 68.7 | 67 | 75.8 | -2.27 | -4.59 | -137 | -19.6 |
| ff_hot_lowv | -1.81 | -1.83 | -2.42 | 55.9 | 58.9 | 68.3 | -4.11 | -4.81 | -65.2 | -25.3 |
| sf_cold | -0.897 | -1.32 | -2.2 | 66.7 | 64.8 | 64.5 | -1.74 | -3.72 | -139 | -19.2 |
| sf_hot | -0.652 | -0.911 | -1.31 | 65.1 | 64 | 73.6 | -1.98 | -3.73 | -107 | -21 |
| fs_cold | -1.91 | -2.46 | -3.36 | 64.5 | 63.6 | 68 | -2.99 | -4.79 | -66.1 | -24.4 |
| fs_hot | -4.77 | -3.32 | -3.81 | 56.7 | 61.3 | 86.1 | -8.05 | -6.7 | -72 | -24.5 |

**Hold fingers' drains against out, and the hold servo broken at the hold node (hold, schematic)**

| Corner | hd - out 0.4 V (mV) | hd - out 0.65 V (mV) | hd - out 0.9 V (mV) | hd - out 1.15 V (mV) | hd - out 1.4 V (mV) | PM 0.4 V (deg) | PM 0.9 V (deg) | PM 1.4 V (deg) | crossing 0.9 V (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -2.81 | -3.19 | -3.56 | -3.92 | -4.32 | 82.1 | 78.2 | 79.5 | 10.2 |
| ss_cold | 6 | 5.94 | 5.96 | 6.1 | 6.5 | 82.8 | 80.6 | 91.7 | 8.35 |
| ss_hot | 0.612 | 0.346 | 0.114 | -0.12 | -0.59 | 80 | 76.4 | 93 | 9.11 |
| ff_cold | -5.4 | -6 | -6.53 | -7.02 | -7.51 | 86 | 79.3 | 74.1 | 12.3 |
| ff_hot | -8.57 | -8.78 | -9.17 | -9.58 | -10 | 85.6 | 79.6 | 75.7 | 10.3 |
| ss_cold_rlow | 6.83 | 6.8 | 6.88 | 7.14 | 7.81 | 81.6 | 78.9 | 93.8 | 12.4 |
| ff_hot_lowv | -3.44 | -3.93 | -4.39 | -4.86 | -5.55 | 86.5 | 80.9 | 93.3 | 9.13 |
| sf_cold | 4.88 | 4.73 | 4.69 | 4.84 | 5.48 | 85.3 | 82.5 | 92.3 | 8.39 |
| sf_hot | 0.075 | -0.233 | -0.511 | -0.79 | -1.26 | 82.4 | 79.1 | 93.1 | 9 |
| fs_cold | 1.75 | 1.33 | 0.972 | 0.65 | 0.18 | 83.4 | 79.7 | 90.3 | 9.74 |
| fs_hot | -4.03 | -4.38 | -4.78 | -5.23 | -6 | 81.8 | 77.5 | 93.5 | 9.55 |

**Comparator, 4 mV/ns ramp, code 16 (comparator, schematic)**

| Corner | window 0.4 V (mV) | window 0.9 V (mV) | window 1.4 V (mV) | centre 0.4 V (mV) | centre 0.9 V (mV) | centre 1.4 V (mV) | delay up 0.4 V (ns) | delay up 1.4 V (ns) | delay down 0.4 V (ns) | delay down 1.4 V (ns) | supply (mA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 31.6 | 31.6 | 31.6 | 0.158 | 0.154 | 0.149 | 1.55 | 1.51 | 1.55 | 1.5 | 0.295 |
| ss_cold | 30.4 | 30.4 | 30.4 | -1.12 | -1.14 | -1.38 | 1.21 | 1.12 | 1.14 | 1.07 | 0.288 |
| ss_hot | 31.2 | 31.1 | 31.1 | -0.0706 | -0.0778 | -0.0952 | 1.67 | 1.61 | 1.73 | 1.68 | 0.247 |
| ff_cold | 32.1 | 32.1 | 32.1 | 0.27 | 0.269 | 0.267 | 1.44 | 1.42 | 1.44 | 1.39 | 0.36 |
| ff_hot | 32.5 | 32.5 | 32.5 | 1.48 | 1.37 | 1.37 | 1.8 | 1.72 | 1.89 | 1.79 | 0.307 |
| ss_cold_rlow | 30.7 | 30.7 | 30.7 | -1.27 | -1.3 | -1.89 | 1.81 | 1.72 | 1.87 | 1.72 | 0.376 |
| ff_hot_lowv | 30.7 | 30.7 | 30.7 | 0.186 | 0.167 | 0.152 | 1.93 | 1.84 | 2 | 1.91 | 0.282 |
| sf_cold | 28.6 | 28.6 | 28.5 | -1.12 | -1.15 | -1.86 | 1.31 | 1.13 | 1.31 | 1.08 | 0.277 |
| sf_hot | 29.5 | 29.5 | 29.5 | -0.202 | -0.211 | -0.243 | 1.84 | 1.75 | 2.05 | 1.93 | 0.231 |
| fs_cold | 31.2 | 31.2 | 31.2 | -0.764 | -0.776 | -0.804 | 1.71 | 1.63 | 1.72 | 1.62 | 0.329 |
| fs_hot | 32.4 | 32.4 | 32.4 | 0.8 | 0.708 | 0.691 | 1.86 | 1.7 | 1.82 | 1.71 | 0.29 |

**Loop gain, linear-only mode, 24 pF only (stability, schematic)**

| Corner | PM 0.4 V (deg) | PM 0.9 V (deg) | PM 1.4 V (deg) | crossing 0.9 V (MHz) |
| --- | --- | --- | --- | --- |
| tt | 75.6 | 76.7 | 76.7 | 86.8 |
| ss_cold | 86.8 | 88.9 | 89.1 | 63.6 |
| ss_hot | 77.1 | 78.8 | 78.4 | 69.4 |
| ff_cold | 74.4 | 75 | 75.5 | 115 |
| ff_hot | 69.9 | 64.6 | 64.2 | 97.5 |
| ss_cold_rlow | 74.9 | 76.5 | 76.8 | 94.8 |
| ff_hot_lowv | 70.3 | 67 | 65.9 | 83.5 |
| sf_cold | 81.3 | 84 | 85.4 | 70.1 |
| sf_hot | 72.8 | 74.1 | 73.7 | 76.1 |
| fs_cold | 80.2 | 81.8 | 81.5 | 77.9 |
| fs_hot | 75.7 | 71.2 | 70.1 | 74.8 |

**Bias start-up from a supply ramp (startup, schematic)**

| Corner | settling, 1 us ramp (us) | settling, 100 us ramp (us) | ib_la (uA) | ib_hold (uA) | ib_comp (uA) | ib_drv (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.186 | 0 | 10.7 | 12 | 10.1 | 10.1 |
| ss_cold | 0.396 | 0 | 7.15 | 10.4 | 8.67 | 8.67 |
| ss_hot | 0.308 | 0 | 10.2 | 10 | 8.48 | 8.48 |
| ff_cold | 0.126 | 0 | 11.1 | 14.8 | 12.3 | 12.3 |
| ff_hot | 0.121 | 0 | 14.9 | 13.9 | 11.8 | 11.8 |
| ss_cold_rlow | 0.354 | 0 | 9.54 | 14 | 11.6 | 11.6 |
| ff_hot_lowv | 0.184 | 0 | 13.9 | 13.2 | 11.1 | 11.1 |
| sf_cold | 0.47 | 0 | 8.07 | 11.2 | 9.34 | 9.34 |
| sf_hot | 0.245 | 0 | 11.5 | 10.7 | 9.1 | 9.1 |
| fs_cold | 0.268 | 0 | 8.54 | 12.4 | 10.2 | 10.2 |
| fs_hot | 0.244 | 0 | 12 | 11.9 | 10 | 10 |

**Mean linear-stage current in tracking, env held after calibration (tracking, schematic, five corners)**

| Corner | mean 0.4 V (mA) | mean 0.9 V (mA) | mean 1.4 V (mA) |
| --- | --- | --- | --- |
| tt | -0.101 | 0.0974 | -0.335 |
| ss_cold | -0.0516 | 0.366 | 1.07 |
| ss_hot | -0.0351 | 0.232 | 1.16 |
| ff_cold | -0.0792 | 0.0981 | -0.962 |
| ff_hot | -0.0628 | 0.255 | -0.589 |

**Power stage (deadtime and switches, schematic)**

| Corner | dead time HS to LS (ns) | dead time LS to HS (ns) | R high side (ohm) | R low side (ohm) | delay fall (ns) | delay rise (ns) | damping 0.4 V (ohm) | damping 0.9 V (ohm) | damping 1.4 V (ohm) | body diode (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.64 | 1.22 | 1.13 | 0.681 | 0.67 | 1.48 | 816 | 783 | 773 | 0.646 |
| ss_cold | 1.95 | 1.48 | 1.46 | 0.695 | 0.951 | 1.81 | 896 | 900 | 837 | 0.632 |
| ss_hot | 2.04 | 1.42 | 1.44 | 0.963 | 0.93 | 1.76 | 941 | 892 | 865 | 0.598 |
| ff_cold | 1.34 | 1.07 | 0.914 | 0.427 | 0.49 | 1.25 | 691 | 670 | 669 | 0.643 |
| ff_hot | 1.45 | 1.14 | 0.957 | 0.811 | 0.537 | 1.36 | 681 | 682 | 692 | 0.651 |
| ss_cold_rlow | 1.67 | 1.26 | 1.46 | 0.695 | 0.949 | 1.59 | 682 | 699 | 648 | 0.634 |
| ff_hot_lowv | 1.44 | 1.07 | 1.17 | 0.939 | 0.696 | 1.34 | 702 | 696 | 692 | 0.562 |
| sf_cold | 1.57 | 1.41 | 1.48 | 0.562 | 0.913 | 1.7 | 795 | 832 | 755 | 0.591 |
| sf_hot | 1.58 | 1.37 | 1.4 | 0.85 | 0.855 | 1.68 | 835 | 806 | 780 | 0.556 |
| fs_cold | 1.75 | 1.13 | 1.19 | 0.611 | 0.74 | 1.41 | 801 | 775 | 763 | 0.642 |
| fs_hot | 1.88 | 1.14 | 1.21 | 0.925 | 0.771 | 1.44 | 820 | 798 | 790 | 0.608 |

**Loop delay, comparator input to lx, worst of out 0.4, 0.9 and 1.4 V (comparator and deadtime, schematic)**

| Corner | lx rising (ns) | lx falling (ns) | rising - falling, worst (ns) |
| --- | --- | --- | --- |
| tt | 3.02 | 2.22 | 0.836 |
| ss_cold | 3.01 | 2.09 | 0.928 |
| ss_hot | 3.43 | 2.66 | 0.775 |
| ff_cold | 2.7 | 1.93 | 0.797 |
| ff_hot | 3.16 | 2.43 | 0.748 |
| ss_cold_rlow | 3.4 | 2.82 | 0.636 |
| ff_hot_lowv | 3.27 | 2.69 | 0.579 |
| sf_cold | 3.02 | 2.22 | 0.839 |
| sf_hot | 3.52 | 2.91 | 0.645 |
| fs_cold | 3.12 | 2.46 | 0.686 |
| fs_hot | 3.3 | 2.59 | 0.715 |

Output stage on 10 mismatch seeds (zout, schematic):

- row output_stage_gm2, missed on the schematic: 30.947 mS (at least 45) at ss_hot sample 7; 20 values from 30.947 to 45.97, 19 outside
- row output_stage_iq, met on the schematic: 2.5223 mA (at most 2.9) at ff_hot sample 8; 20 values from 1.4087 to 2.5223
<!-- corners:end -->

All 20 seeded zout runs give figures, now that the guard against a false operating point allows
50 mV off 2 env. gm2 misses its 45 mS budget on 19 of them (30.3 mS at worst, ss_hot seed 7),
which stands in signoff/pending, and the output PMOS idles at up to 2.49 mA (ff_hot seed 8),
within the 2.9 mA budget. The hold servo keeps `hd` within 10 mV of out at every corner and level
above, and its loop at least 74 degrees.

### Drawn linear stage

The linear stage (linear amplifier and current-sense replicas) is drawn by layout/linear_stage.tcl
from the kit's Magic generators, and `make layout` builds build/layout/linear_stage.gds. Devices sit
in rows over their own met2 bars, and nets that leave a row run on met3 trunks at the left edge.
The input pair is a common centroid over two rows in one n-well tied to the tail. The output PMOS
has its replica fingers at both ends and in the middle, and the output NMOS has one replica finger
at each end and the hold fingers in the middle. The MIM capacitors have a row of their own, and
the hold node's 2.4 pF another. The hold servo's four divider halves are one array of 17.9 um
res_high_po segments, the hd and out sides alternating segment by segment with a dummy at each
end, and the servo's pair sits in an n-well of its own on its tail. The servo's inner nets run on
short trunks over its own rows, because on the left-edge trunks their wiring took the servo's
margin from 64 to 57 degrees. The 105 pF of decoupling is four rows of 13 units of 8 x 16/2 um
nfet_01v8 along the top edge, under a vss plane on met3 and a vdd plane on met4. Its analog
configuration, signoff/linear_stage.toml, checks DRC in both decks, LVS, and the closed-loop
bandwidth on the extracted netlist. The comparator, power stage and bias are simulated there
from their schematics. The cell is 261.6 by 500.8 um (130,997 um2, from
`linear_stage.area_um2`), and its wiring adds 7.7 pF of capacitance (`linear_stage.wiring_fF`),
4.4 pF of it between vdd and vss in the decoupling. Magic extracts every drawn finger as a device
of its own, so `make extract` merges the fingers that share model, length and nets (962 MOS
become 53) and drops the shorted dummies, keeping every parasitic capacitor. Both
configurations simulate that netlist. On it the hold servo keeps at least 63.8 degrees at tt,
ss_hot and ff_hot, against 75.7 on the schematic, and `hd` - out is the schematic's to within
0.03 mV (`signoff sim` of this revision). The decoupling sits about 2 ohm of trunk away from the
output rows' supply bars, which the capacitance-only extraction does not see, so the macro's
supply straps should reach the decoupling rows directly.

![Layout of the linear stage](doc/figures/linear_stage_layout.png)

The picture is rendered from the GDS by scripts/layout_png.py (`make layout-png`).

### Drawn comparator

layout/comparator.tcl draws the comparator from the kit's generators in the same rows as the
linear stage, with the drawing procs of layout/rows.tcl. The lvt input pair is a common centroid
over two rows in one n-well tied to the tail, with dummies at both ends. The 20 divider segments
of sense and sref form one array, the two sides alternating segment by segment in chain order,
with a dummy at each end. The 86 unit sources of the bias, trim DAC and hysteresis (pfet_01v8,
1/4 um) form one array of three rows, point-symmetric about the single unit of bit 0, which the
script checks group by group. The folding sinks, cascodes and mirror loads are interdigitated
with end dummies, and the two divider capacitors sit side by side. The signal path from the
mirror to cmp takes adjacent rows, and its nets run on trunks over their own rows, so o1
carries 10 fF of wire and o2 8 fF. The cell is 221.9 by 317.2 um (70,383 um2,
`comparator.area_um2`) and its wiring adds 1.94 pF (`comparator.wiring_fF`).

signoff/comparator.toml checks DRC in both decks, LVS and the extraction, and holds the trim
bench's residual on the drawn comparator (the locked row, 10 seeds at each corner) together with
rows of the project's own on the comparator bench: the window at out 0.4, 0.9 and 1.4 V within
28 to 36 mV, and the delay on each edge at each level at most 3 ns. DRC and LVS are clean and the
window is 31.5 to 32.7 mV at the five corners, but the delay is 3.7 to 5.0 ns against 1.1 to
1.9 ns on the schematic, and 3 of the 50 trim runs at ss_cold run out of trim codes (up to
0.94 mA). Designs with a lead on the divider capacitors met 3 ns on the drawn cell, but their
trim range still fell short and their schematic, which the whole circuit then runs, switched
too fast (doc/attempts.rst, The drawn comparator). The comparator therefore keeps its first
sizes, with dividers of 2.85 um units for the trimmed centre's slope over the output range, and
the delay rows, the trim row and the planted fault stand in signoff/pending. The fault,
tests/faults/comparator_o1_wire.patch, runs o1 out and down the cell's edge on met1, about
30 fF that LVS does not see. On the phase-lead design it took the falling delay at 0.4 V to 4.82 ns at
ff_hot (`signoff sim` on a scratch copy). The other figures of this section come from
signoff/comparator.toml in the clean-clone CI run of bb54e60.

![Layout of the comparator](doc/figures/comparator_layout.png)

### Drawn bias

layout/bias.tcl draws the bias the same way. The constant-gm pair is a 3 x 3 common centroid of
20/2 um units with xm1 in the middle, beside the nb output mirror (xnb, xo2, xo3 and xo4 in 2 um
fingers) as a 3 x 11 array point-symmetric about its middle finger. The PMOS mirrors and the
feed mirror are interdigitated with dummies at both ends, and the loop resistors are unit
segments (four of 33.67 um for 32 kohm and ten of 34.4 um for 82 kohm, at 1.41 um) with a dummy
at each end. The schematic carries the same segments, so the four output currents of the
schematic moved by less than 0.4 % at the five corners. The cell is 127.1 by 272.4 um
(34,629 um2, `bias.area_um2`) and its wiring adds 1.14 pF (`bias.wiring_fF`).

signoff/bias.toml holds the locked start-up row on the extracted bias and bounds each of the four
output currents in rows of the project's own, from the spread that `make corners` records over
the eleven corners, about 5 % wider: ib_la 6.8 to 15.7 uA, ib_hold 9.5 to 15.5 uA, ib_comp and
ib_drv 8.0 to 13.0 uA. In the clean-clone CI run of bb54e60 the extracted bias settles in 0.20
to 0.58 us after a 1 us ramp and its currents lie between 7.14 and 14.9 uA, within 0.6 % of the
schematic's (`signoff sim` of both at the five corners). The planted fault tests/faults/bias_mirror_gate.patch
draws xo4 on the feed mirror's gate, so ib_drv copies ib_la and reads 6.64 uA at ss_cold and 14.3
uA at ff_hot. signoff simulates only an extracted netlist that matches the schematic, so that
patch also empties the configuration's `extracted` and the rows run on signoff's own extraction
of the faulty layout. In signoff/newtrak.toml the bias is simulated extracted, and its three
planted faults there (the two kicks and the feed mirror) are made in its schematic and its
drawing alike, rebuilt by `make extract`.

![Layout of the bias](doc/figures/bias_layout.png)

### Laid-out calibration logic

flow/run.sh takes rtl/calibration.sv through the kit's OpenROAD flow scripts for sky130hd, with
flow/config.mk and the constraints in flow/calibration.sdc, and leaves every output in the folder
it is given (build/flow for `make flow`). The flow repairs timing at the slow corner (ss, 100 C,
1.60 V) and the fast one (ff, -40 C, 1.95 V) together, with a 0.2 ns hold margin. The script then
times the routed block on its extracted parasitics with each corner's Liberty alone, under the
1 MHz clock and a 5% derate early and late, and runs the kit's KLayout deck on the GDS. The `flow`
bench of signoff/newtrak.toml runs the script and reads its reports with scripts/flow_figures.py.
`signoff sim signoff/newtrak.toml flow` gave no routing, antenna or KLayout violation, a setup
slack of 97.58 ns at the slow corner and 99.07 ns at the fast one, and a hold slack of 0.81 and
0.23 ns, in 2 minutes 34 seconds on two cores, and the CI run of bb54e60 gave the same figures. The setup figures are those of trim, which must
settle within the first 100 ns of the period so that the comparator has settled when cmp is
sampled on the falling edge.

## Running

    make sim       # whole-circuit sine bench at tt on the extracted linear stage, and doc/figures/sine_tt.png
    make layout    # every drawn cell (linear stage, comparator, bias), build/layout/CELL.gds
    make extract   # Magic's extraction of each with the parallel fingers merged, for the simulations
    make corners   # block benches at the five and the six crossed corners, into the table above
    make flow      # the calibration logic through the OpenROAD flow, into build/flow
    make datasheet # doc/datasheet.rst's tables and curves from the last signoff run of both configurations
    make test      # venv, logic library, kit netlists, layout, pytest, then signoff run on every configuration

`make datasheet RUN="..."` names the run in the tables and the curves. `make signoff` runs the
configurations side by side, each on a share of the cores that follows its work (six eighths for
signoff/newtrak.toml, three for the comparator's 50 trim runs, one for each of the others), and
leaves each one's log and time in build/signoff, from which `python3 scripts/cpu_table.py "RUN"` writes the
processor-time table below.
`make sim CORNER=ss_hot` runs another corner. Single benches run with
`signoff sim signoff/newtrak.toml BENCH --corner tt`, the rails through the pins with
`signoff sim signoff/newtrak.toml supply --corner tt`. The zout bench reads device currents by
name and needs `--schematic`. `make layout-png` renders doc/figures/CELL_layout.png of
every drawn cell from its GDS with the klayout module of `$PYTHON_EXE`.

## Tools

- `signoff`, the project's sign-off command. It runs the benches at every corner and holds each
  figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. While rows stand in
  signoff/pending the last line is SIGNOFF OPEN.
- ngspice 45 with d_cosim and its vlnggen script, Verilator and Icarus Verilog.
- The sky130A kit under `$PDK_ROOT`, for the device models, the standard-cell netlists and
  Magic's device generators.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys, OpenROAD and KLayout, which lay out the
  calibration logic.
- Magic and Netgen, which draw, extract and match the linear stage, the comparator and the bias, and KLayout, whose sky130
  deck checks its DRC.
- Python 3.11 with numpy, scipy, matplotlib and pytest, pinned in requirements.txt. Every package
  that the project names is served by PyPI here.

`make` sets up build/venv from requirements.txt before anything that needs Python, so `make sim`
and `make test` work on a fresh clone. `.ci/run` installs the Debian packages (make, g++,
python3-venv, time), prints signoff/pending and calls `make test`.
