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
```

## Blocks

| Block | Cell | File | Ports |
| --- | --- | --- | --- |
| Linear amplifier | in `linear_stage` | spice/linear_amplifier.spice | vdd vss env out outs ib_la gp gn |
| Current sense | in `linear_stage` | spice/current_sense.spice | vdd vss gp gn out cal ib_sense sense sref |
| Linear stage | `linear_stage` | spice/linear_stage.spice | vdd vss env out outs ib_la cal ib_sense sense sref |
| Comparator | `comparator` | spice/comparator.spice | vdd vss sense sref trim0..trim4 cal ib_comp cmp |
| Power stage | `power_stage` | spice/power_stage.spice | vdd vss cmp sw_en ib_drv lx out |
| Bias | `bias` | spice/bias.spice | vdd vss en ib_la ib_sense ib_comp ib_drv |
| Calibration logic | | rtl/calibration.sv, rtl/wrapper.v, spice/calibration_logic.spice | clk en cmp buck_en trim[4:0] cal sw_en ready |
| Top | | spice/newtrak.spice | vdd vss env out lx en clk buck_en ready |

`out` is the amplifier's output and `outs` the top of its gain network. The top cell ties them,
and the stability bench breaks the loop between them. The logic runs inside ngspice through
d_cosim with Verilator and drives the analog blocks through sky130_fd_sc_hd__buf_2 cells.

## Operation

While en is low the bias is off, both switches are off, and the logic holds cal high, sw_en low,
ready low and the trim code at 16. The envelope source must hold env at 0.45 V until ready rises.
When en rises the bias starts, the amplifier drives the PA alone, and after a two-flop
synchroniser and three cycles of settling the search decides one bit every two clock cycles.
While cal is high the replicas are disconnected from the sense node and the comparator's
hysteresis is off. Ready rises on the 16th rising edge of the 1 MHz clock after en, when cal falls
and sw_en follows buck_en. With buck_en low the switches stay off and the anti-ringing switch
damps lx to out, which is the linear-only mode of the bandwidth and stability rows.

## Results

Figures from `signoff run signoff/newtrak.toml` on the schematic netlists of this revision, with
the kit's corner models (tt, ss_cold, ss_hot, ff_cold, ff_hot) and 10 fixed mismatch seeds a corner
on the trim bench. They were measured on the schematic with its estimated wire loads, before the
linear stage was drawn, and have not been rerun since.

| Row | Limit | tt | Worst (corner) | Bench | State |
| --- | --- | --- | --- | --- | --- |
| RMS tracking error, 1 MHz sine | at most 30 mV | 15.3 mV | 36.8 mV (ss_cold) | sine | met at tt, missed at ss_cold |
| Best-fit delay, 1 MHz sine | under 25 ns | 1.6 ns | 2.8 ns (ss_hot) | sine | met |
| Efficiency, 1 MHz sine | at least 55 % | 63.5 % | 48.7 % (ff_hot) | sine | missed at ff_hot |
| DC current after trim | at most 0.5 mA | 0.28 mA | 0.39 mA (ff_cold, seed 5) | trim | met on 50 runs |
| DC current at mid-scale code | printed | 1.20 mA | 1.21 mA (ff_cold, seed 9) | trim | printed |
| Calibration time | at most 20 us | 16.0 us | 16.0 us | calibration | met |
| Quiescent current | at most 4 mA at tt | 3.15 mA | | idle | met |
| Bandwidth, 0.4 and 0.9 V out | at least 10 MHz | 98.8 MHz | 56.0 MHz (ss_hot) | bandwidth | met |
| Phase margin, every crossing | at least 50 deg | 66.0 deg | 26.2 deg (ss_cold) | stability | missed at ss_cold |
| Bias settling after the ramp | at most 5 us | 0.06 us | 0.22 us (ss_cold) | startup | met |

The tt column of the trim rows is the worst of the 10 seeds at tt. The rows not yet met, and the
parts not yet built (the model, the logic's own bench, reset test and flow, the layout of the
linear stage, the datasheet and three planted faults), are listed in signoff/pending with their
reasons. `doc/failures.rst` keeps the design failures met so far, `doc/attempts.rst` the attempts
on the phase margin, and `doc/design_review.rst` the review of the plan.

Block figures behind the budgets, from `signoff sim signoff/newtrak.toml BENCH --corner C` on the
schematic. The output stage misses its idle-point budgets at tt and both ss corners, which is the
open class-AB fault in doc/failures.rst.

| Figure | Budget | tt | Other corners | Bench |
| --- | --- | --- | --- | --- |
| Idle gm2 of the output stage, out 0.9 V, no DC load | at least 45 mS | 42.1 mS | 4.3 (ss_cold), 20.8 (ss_hot), 71.6 (ff_cold), 70.8 mS (ff_hot) | zout (--schematic) |
| Output stage quiescent current, same point | about 1.5 mA | 1.73 mA | 0.05 (ss_cold), 0.77 (ss_hot), 3.06 (ff_cold), 4.96 mA (ff_hot) | zout (--schematic) |
| Closed-loop output inductance at 16 MHz, same point | at most 45 nH at ss_hot | 54 nH | 608 (ss_cold), 158 (ss_hot), 20 (ff_cold), 28 nH (ff_hot) | zout |
| Comparator window at 0.9 V input | 60 mV | 61.6 mV | not run | comparator |
| Comparator delay on a 4 mV/ns ramp, rising, 0.4/0.9/1.4 V input | at most 3 ns | 2.52/1.92/2.80 ns | not run | comparator |
| Dead time, high side off to low side on, and back | 1 to 2.5 ns | 1.58, 1.39 ns | 2.49, 2.27 (ss_cold), 2.33, 1.87 (ss_hot), 1.06, 1.04 (ff_cold), 1.14, 1.05 ns (ff_hot) | deadtime |
| Switch resistance, high and low side | 1.5 and 1 ohm at ss_hot | 1.13, 0.68 ohm | 1.44, 0.96 (ss_hot), 1.46, 0.69 (ss_cold), 0.91, 0.43 (ff_cold), 0.96, 0.81 ohm (ff_hot) | deadtime |
| Delay cmp to lx, lx falling and rising | at most 3 ns | 0.47, 1.84 ns | 0.64, 2.88 ns (ss_cold) at worst | deadtime |
| Damping resistance at lx, switches off, out 0.4, 0.9 and 1.4 V, at the lx resonance | near 830 ohm | 816, 783, 773 ohm | 896, 900, 837 (ss_cold), 941, 892, 865 (ss_hot), 691, 670, 669 (ff_cold), 681, 682, 692 ohm (ff_hot) | deadtime |

![1 MHz sine at tt](doc/figures/sine_tt.png)

The plot comes from the schematic, sine bench at tt, made by `make sim`.

### Drawn linear stage

The linear stage (linear amplifier and current-sense replicas) is drawn by layout/linear_stage.tcl
from the kit's Magic generators, and `make layout` builds build/layout/linear_stage.gds. Devices sit
in rows over their own met2 bars, and nets that leave a row run on met3 trunks at the left edge.
The input pair is a common centroid over two rows in one n-well tied to the tail. The output PMOS
has its replica fingers at both ends and in the middle, and the output NMOS has one replica finger
at each end and the hold fingers in the middle. The MIM capacitors have a row of their own. Its
analog configuration, signoff/linear_stage.toml, checks DRC in both decks, LVS, and the
closed-loop bandwidth on the extracted netlist. The comparator, power stage and bias are
simulated there from their schematics.

![Layout of the linear stage](doc/figures/linear_stage_layout.png)

The picture is rendered from the GDS by scripts/layout_png.py (`make layout-png`).

## Running

    make sim     # whole-circuit sine bench at tt, its figures and doc/figures/sine_tt.png
    make layout  # the drawn linear stage, build/layout/linear_stage.gds
    make test    # builds the logic library and kit netlists, runs pytest, then signoff run on every configuration

`make sim CORNER=ss_hot` runs another corner. Single benches run with
`signoff sim signoff/newtrak.toml BENCH --corner tt`. The benches zout (closed-loop output
impedance at 16 MHz), comparator (window and delay on a 4 mV/ns ramp) and deadtime (dead times,
switch resistance, damping resistance) are run this way, because no row uses them.

## Tools

- `signoff`, the project's sign-off command. It runs the benches at every corner and holds each
  figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. While rows stand in
  signoff/pending the last line is SIGNOFF OPEN.
- ngspice 45 with d_cosim and its vlnggen script, Verilator and Icarus Verilog.
- The sky130A kit under `$PDK_ROOT`, for the device models and the standard-cell netlists.
- Python 3.11 with numpy, scipy, matplotlib and pytest, pinned in requirements.txt. Every package
  that the project names is served by PyPI here.

`.ci/run` installs the Python packages into build/venv, prints signoff/pending and calls
`make test`.
