Newtrak envelope-tracking supply modulator
==========================================

Newtrak supplies the transmit power amplifier of a low-power radio on SKY130 and makes its supply
follow the RF envelope. A class-AB linear amplifier in a non-inverting gain of 2 sets the output
from a 0.2 to 0.7 V envelope, so the PA supply spans 0.4 to 1.4 V with 10 MHz of envelope
bandwidth. A synchronous buck in parallel with it carries the low-frequency bulk of the load
current through an off-chip 2.2 uH inductor. A hysteretic comparator watches the linear stage's
output current through 1/15 replicas of its output devices and switches the buck whenever that
current leaves a window, so the linear stage carries only the inductor's ripple and the fast part
of the envelope. A successive-approximation search at enable trims the comparator, so that the
buck and not the class-AB stage carries the DC load current.

Block diagram
-------------

::

    env ──► LINEAR AMPLIFIER (gain 2, class AB) ──────────────┬──► out ──► PA
               gp, gn │                                        │
                      ▼                                        │
            CURRENT SENSE (replicas 1/15) ──► sense, sref      │
                                                 │             │
                        trim[4:0], cal ──► COMPARATOR (window, trim DAC)
                                                 │ cmp         │
    clk, en, buck_en ──► CALIBRATION LOGIC ◄─────┘             │
         ready ◄──────── cal, sw_en │                          │
                                    ▼                          │
            POWER STAGE (dead time, anti-ringing switch) ──► lx ──[2.2 uH]──┘
    BIAS (constant gm with a threshold branch, start-up) ──► every block

    vdd, vss ───► linear stage (105 pF vdd - vss), comparator, bias, logic
    pvdd, pvss ─► power stage (205 pF pvdd - pvss, 205 pF through 3 ohm)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.8 V rail for every block but the power stage, 1.62 to 1.98 V
   * - vss
     - ground
     - ground of every block but the power stage, and the substrate
   * - pvdd
     - supply
     - the power stage's rail, from the same board supply as vdd through pins of its own
   * - pvss
     - ground
     - the power stage's ground, through pins of its own
   * - env
     - analog in
     - envelope, 0.2 to 0.7 V, from a source of 50 ohm or less
   * - out
     - analog out
     - PA supply, 2 x env
   * - lx
     - analog out
     - switch node, to the off-chip inductor whose other end is at out
   * - en
     - digital in
     - enable; low holds the bias off, both switches off and the logic in reset
   * - clk
     - digital in
     - 1 MHz calibration clock
   * - buck_en
     - digital in
     - high selects tracking, low the linear-only mode
   * - ready
     - digital out
     - high once the trim code is held and the chosen mode runs

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd and pvdd, one board rail
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Package pin on each of vdd, vss, pvdd and pvss
     -
     - 1 nH, 50 mohm
     -
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Envelope env
     - 0.2
     -
     - 0.7
     - V
   * - PA load at out
     -
     - 50 ohm parallel 24 pF
     -
     -
   * - Inductor (off chip), series loss
     -
     - 2.2 uH, 6.9 ohm
     -
     -
   * - Calibration clock
     -
     - 1
     -
     - MHz

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold
(1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with the kit's resistors and capacitors high at ss
and low at ff.

Modes
-----

Tracking (buck_en high) is the normal mode. The buck switches whenever the linear stage's current
leaves the comparator's window (32 mV at sense, about 3 mA of linear-stage current at the
ripple's frequency, plus the loop's delay), so its switching frequency follows
Vout (VDD - Vout) / (VDD L dI) and is highest at 0.9 V out. The linear stage holds out at
2 x env and carries the inductor's ripple.

Linear-only (buck_en low) keeps both switches off after calibration, and the anti-ringing switch
damps lx to out. The linear stage then drives the PA alone. Its output PMOS is sized for the
envelope's fast peaks, so at 1.62 V it cannot carry the PA's 28 mA at 1.4 V out (see Limitations).

Calibration runs at every rise of en. The envelope source must hold env at 0.45 V until ready
rises. While cal is high the replicas are switched from the sense node to out and the
comparator's hysteresis is off, so the comparator decides on its own offset at the window's
centre.

Start-up and calibration timing
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - en rises
     - bias starts, settled within 0.6 us at every corner (startup bench, extracted bias)
   * - rising clock edges 1 and 2
     - en synchroniser
   * - edges 3 to 5
     - settle wait, trim at mid-scale code 16
   * - edges 6 to 15
     - five bits, two edges each: a trial is applied on a rising edge, cmp is sampled on the
       next falling and rising edges, and the bit is taken on the rising edge after
   * - edge 16
     - cal falls, ready rises, sw_en follows buck_en
   * - en falls
     - logic returns to reset at once (asynchronous clear)

Calibration is done 16.0 us after en at every corner (calibration bench, transistors and logic).

Electrical characteristics
--------------------------

Every row of the specification is listed below with its source. "Extracted linear stage and
bias, other blocks schematic" is the whole circuit with the drawn linear stage and bias as
extracted by Magic (their fingers merged) and the comparator, power stage and logic buffers as
schematics with estimated wire loads. The comparator is drawn too, but its extracted cell does
not yet meet its own delay and trim rows, so the whole circuit runs its schematic. Model rows come
from the behavioural model (newtrak/model.py), whose parameters the model bench takes from block
simulations at the same corner, with the extracted linear stage and bias. Min and max are taken over the corners (and the seeds where a row has them), typ is
the value at tt. The output noise is an estimate from .noise of the linear stage in linear-only
mode, because ngspice has no periodic noise analysis and its devices are silent in transient. It
enters the model as a seeded noise source band-limited to 10 MHz.

.. generated tables begin

.. generated by scripts/datasheet_table.py from the clean-clone CI run of b810c94; do not edit

.. list-table:: Electrical characteristics over the corners
   :header-rows: 1
   :widths: 30 14 7 7 7 5 10 20

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Source
   * - RMS tracking error, 1 MHz sine, typical
     - tt only
     - 19.1
     - 19.1
     - 19.1
     - mV
     - <= 30
     - extracted linear stage and bias, other blocks schematic
   * - RMS tracking error, 1 MHz sine
     - all corners
     - 15
     - 19.1
     - 20.4
     - mV
     - <= 30
     - extracted linear stage and bias, other blocks schematic
   * - best-fit fixed delay, 1 MHz sine, typical
     - tt only
     - 2.1
     - 2.1
     - 2.1
     - ns
     - <= 25
     - extracted linear stage and bias, other blocks schematic
   * - best-fit fixed delay, 1 MHz sine
     - all corners
     - 1.58
     - 2.1
     - 3
     - ns
     - <= 25
     - extracted linear stage and bias, other blocks schematic
   * - efficiency from the supply to the load on the 1 MHz sine, whole cycles, all rail current
     - all corners
     - 57.7
     - 62.5
     - 67.4
     - %
     - >= 55
     - extracted linear stage and bias, other blocks schematic
   * - magnitude of the linear-stage DC output current at the code the search selects
     - tt, ss_cold, ss_hot, ff_cold, ff_hot only; 10 seeds a corner
     - 0.0513
     - 0.157
     - 1.04
     - mA
     - <= 0.5
     - extracted linear stage and bias, other blocks schematic
   * - linear-stage DC output current at mid-scale code, before trim (printed only)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot only; 10 seeds a corner
     - 0.0401
     - 0.622
     - 3.16
     - mA
     - printed
     - extracted linear stage and bias, other blocks schematic
   * - calibration done after enable, transistors and logic
     - all corners
     - 16
     - 16
     - 16
     - us
     - <= 20
     - extracted linear stage and bias, other blocks schematic
   * - supply current with switching idle
     - tt only
     - 3.28
     - 3.28
     - 3.28
     - mA
     - <= 4
     - extracted linear stage and bias, other blocks schematic
   * - closed-loop -3 dB bandwidth at 0.4 and 0.9 V out, switches off, PA load attached (extracted once drawn)
     - venv = 0.2, 0.45
     - 44.4
     - 78.5
     - 133
     - MHz
     - >= 10
     - extracted linear stage and bias, other blocks schematic
   * - closed-loop -3 dB bandwidth, stretch goal
     - venv = 0.2, 0.45
     - 44.4
     - 78.5
     - 133
     - MHz
     - >= 20 (stretch)
     - extracted linear stage and bias, other blocks schematic
   * - linear amplifier phase margin at every unity crossing, linear-only mode, 24 pF only
     - venv = 0.2, 0.45, 0.7
     - 52.9
     - 64.9
     - 79.2
     - deg
     - >= 50
     - extracted linear stage and bias, other blocks schematic
   * - bias current settled after the supply ramp ends
     - ramp_us = 1, 100
     - 0
     - 0.165
     - 0.576
     - us
     - <= 5
     - extracted linear stage and bias, other blocks schematic
   * - RMS tracking error, 5 MHz 8 dB PAR OFDM-like envelope (model)
     - all corners
     - 14.5
     - 20.3
     - 24.6
     - mV
     - <= 28
     - model, parameters from block runs with the extracted linear stage and bias
   * - efficiency on the OFDM-like envelope (model), stretch goal
     - all corners
     - 48
     - 53.9
     - 59.1
     - %
     - >= 50 (stretch)
     - model, parameters from block runs with the extracted linear stage and bias
   * - model against transistors on the 1 MHz sine efficiency
     - all corners
     - 0.103
     - 1.57
     - 1.57
     - points
     - <= 4
     - model, parameters from block runs with the extracted linear stage and bias
   * - self-checking bench of the calibration logic around the model
     - one run, no analog corner
     - 0
     - 0
     - 0
     - 
     - <= 0
     - RTL in Icarus, comparator figures from its transistors at tt
   * - outputs unknown after reset, Icarus
     - one run, no analog corner
     - 0
     - 0
     - 0
     - 
     - <= 0
     - RTL in Icarus
   * - routing, DRC and antenna violations of the calibration logic
     - one run, no analog corner
     - 0
     - 0
     - 0
     - 
     - <= 0
     - OpenROAD flow, sky130_fd_sc_hd
   * - setup slack at the slow corner with a 5% derate
     - one run, no analog corner
     - 97.6
     - 97.6
     - 97.6
     - ns
     - >= 0
     - OpenROAD flow, sky130_fd_sc_hd
   * - hold slack at the slow corner with a 5% derate
     - one run, no analog corner
     - 0.812
     - 0.812
     - 0.812
     - ns
     - >= 0
     - OpenROAD flow, sky130_fd_sc_hd
   * - setup slack at the fast corner with a 5% derate
     - one run, no analog corner
     - 99.1
     - 99.1
     - 99.1
     - ns
     - >= 0
     - OpenROAD flow, sky130_fd_sc_hd
   * - hold slack at the fast corner with a 5% derate
     - one run, no analog corner
     - 0.232
     - 0.232
     - 0.232
     - ns
     - >= 0
     - OpenROAD flow, sky130_fd_sc_hd
   * - closed-loop -3 dB bandwidth at 0.4 and 0.9 V out, linear-only mode, PA load attached, extracted linear stage
     - venv = 0.2, 0.45
     - 44.4
     - 78.9
     - 135
     - MHz
     - >= 10
     - extracted linear stage (signoff/linear_stage.toml)
   * - closed-loop -3 dB bandwidth, extracted linear stage, stretch goal
     - venv = 0.2, 0.45
     - 44.4
     - 78.9
     - 135
     - MHz
     - >= 20 (stretch)
     - extracted linear stage (signoff/linear_stage.toml)
   * - vdd - vss peak to peak through 1 nH and 50 mohm pins, buck switching (supply bench)
     - all corners
     - 3.54
     - 3.98
     - 6.08
     - mV
     - <= 20
     - extracted linear stage and bias, other blocks schematic; project row, pins of 1 nH and 50 mohm
   * - pvdd - pvss peak to peak through 1 nH and 50 mohm pins, buck switching (supply bench)
     - all corners
     - 107
     - 163
     - 163
     - mV
     - <= 300
     - extracted linear stage and bias, other blocks schematic; project row, pins of 1 nH and 50 mohm
   * - highest pvdd - pvss above the corner's supply, through the pins (supply bench)
     - all corners
     - 54.7
     - 71.7
     - 71.7
     - mV
     - <= 150
     - extracted linear stage and bias, other blocks schematic; project row, pins of 1 nH and 50 mohm

.. list-table:: Figures of the model bench over the corners
   :header-rows: 1
   :widths: 50 10 10 10 8

   * - Figure
     - Min
     - tt
     - Max
     - Unit
   * - Output noise, 1 kHz to 10 MHz, out 0.9 V, estimate from .noise
     - 77.7
     - 88
     - 95.5
     - uV
   * - Mean switching frequency on the OFDM-like envelope
     - 34.7
     - 36.9
     - 36.9
     - MHz
   * - Trim code the model's search selects
     - 15
     - 16
     - 16
     - 
   * - Efficiency, 1 MHz sine at mid-scale code (model)
     - 57.8
     - 63.4
     - 68.1
     - %
   * - Efficiency, 1 MHz sine at mid-scale code (transistors)
     - 56.8
     - 61.9
     - 67.9
     - %
   * - RMS tracking error, 1 MHz sine at mid-scale code (model)
     - 13.5
     - 18.5
     - 21.3
     - mV
   * - RMS tracking error, 1 MHz sine at mid-scale code (transistors)
     - 15
     - 19
     - 20.8
     - mV
   * - Closed-loop output inductance at 16 MHz, out 0.9 V (zout)
     - 37.4
     - 66
     - 102
     - nH
   * - Ripple of a 16 MHz, 8 mA triangle at out 0.9 V (model)
     - 18
     - 30.6
     - 45
     - mV
   * - Ripple of a 16 MHz, 8 mA triangle at out 0.9 V (transistors)
     - 18.4
     - 31.3
     - 46
     - mV
   * - I_ab of the class-AB supply law
     - 1.8
     - 2.46
     - 3.36
     - mA

Run: the clean-clone CI run of b810c94.

.. generated tables end

Curves
------

.. figure:: figures/sine_tt.png

   1 MHz sine, 0.4 to 1.4 V out, at tt (sine bench, extracted linear stage and bias, other
   blocks schematic).

.. figure:: figures/sine_ff_hot.png

   The same at ff_hot, the corner of the worst tracking error.

.. figure:: figures/supply.png

   Both supply pairs through 1 nH and 50 mohm pins with the buck switching, at the corner whose
   pvdd - pvss ripples most (supply bench, extracted linear stage and bias, other blocks
   schematic). The grey lines mark the steps of env.

.. figure:: figures/response.png

   Closed-loop response in linear-only mode with the PA load, every corner at out 0.4 and 0.9 V
   (bandwidth bench of signoff/linear_stage.toml, extracted linear stage).

.. figure:: figures/ofdm_tt.png

   The model's output against 2 x env on the OFDM-like envelope at tt (model bench).

.. figure:: figures/efficiency_tt.png

   Efficiency at constant output into the 50 ohm PA (model, parameters from the tt model bench).

.. figure:: figures/linear_stage_layout.png

   Layout of the linear stage, 261.6 by 500.8 um.

.. figure:: figures/comparator_layout.png

   Layout of the comparator, 221.9 by 317.2 um.

.. figure:: figures/bias_layout.png

   Layout of the bias, 127.1 by 272.4 um.

Behavioural model
-----------------

The model runs on any envelope and returns the output, the supply current and the linear
stage's current. The linear amplifier follows the static transfer that the transfer bench measures with no DC
load, with one closed-loop pole at each of out 0.4, 0.9 and 1.4 V (the bandwidth bench with
the PA's DC current carried by a source on out, as the buck carries it in tracking) and the
measured slew rates. Its own output current moves the output
through the closed-loop output impedance that the zout bench measures from 1 MHz to 1 GHz at
out 0.4, 0.9 and 1.4 V, in parallel with the PA's resistance. The current sense has its DC gain for the mean current and
its 16 MHz gain for the window. The comparator has the measured window, centre at mid-scale code,
trim step and delays, and the model runs the logic's search on it with the sense's offset
taken with cal high, as the circuit sees it while the replicas are dumped. The power stage has
its delays, dead times (with the body diode conducting at the drop the deadtime bench measures
at the corner), switch resistances and drive energy a cycle.
The supply current is the quiescent current of the idle bench, the high-side switch's current and
the linear stage's PMOS current above idle, which follows the class-AB law
(i + sqrt(i^2 + 4 I_ab^2)) / 2 - I_ab with I_ab fitted to a 16 MHz triangle of output current.
A stage whose supply rises by the triangle's whole positive half, or up to 10 % more, is taken as
class B.

The OFDM-like envelope (newtrak/envelopes.py) is the magnitude of a QPSK multicarrier signal
occupying plus or minus 2.5 MHz, clipped and band-limited to 5 MHz over a fixed number of rounds
until its peak-to-average power ratio is 8 dB, and mapped from zero to its peak onto 0.4 to
1.4 V. The record is 80 us with a fixed seed. The tracking error is taken after the same best-fit
delay removal as the sine bench, over the whole record and over its second half, and the two
agree within 1 mV at every corner (model bench, ofdm_settling_mv). The model is held against the
transistors on the 1 MHz sine's efficiency, with both runs starting at the mid-scale code and
taken over the same two whole cycles.

Calibration logic
-----------------

The calibration logic (rtl/calibration.sv) is checked in Icarus by a self-checking testbench
around a comparator model with the offset, trim step, window and delays of the comparator's
transistors at tt, and by a reset test that counts unknown outputs with en low, the clock running
and stopped. flow/run.sh takes it through the kit's OpenROAD flow on sky130_fd_sc_hd at the slow
and fast corners with a 5% derate. Their rows are in the table above.

Limitations
-----------

- In linear-only mode at 1.62 V the output PMOS gives 19.6 to 25 mA at 1.4 V out against the PA's
  28 mA, so the static error there is 70 to 139 mV. Tracking is not affected, because the buck
  carries the DC current.
- In tracking at 1.4 V out from 1.62 V the high side stays on and the inductor's series
  resistance holds its current about 1.5 mA under the PA's 28 mA, so the linear stage carries
  that as a steady current, more than half its quiescent current.
- The DC sink capacity of the linear stage is its quiescent current. Larger sinks are served only
  for times short against 0.3 us.
- The trim step is 1.6 mV at sense and the range plus or minus 24 mV, about 2.1 times the
  untrimmed offset's sigma. On 3 of the 50 seeded trim runs the residual DC current is over the
  0.5 mA limit, two of them at ss_cold where the search runs out of codes (up to 1.04 mA), and
  the residual the search cannot see spreads 0.11 to 0.17 mA sigma at tt and ff. That row is
  not met.
- The hold servo settles slowly after a power-up from zero: at ss_cold the output stage reaches
  its idle current about 6 us after the supply ramp, which the calibration's settle wait covers.
- The ground of the power stage moves against vss by up to 0.66 V in spikes of under 1 ns at
  the lx edges through the package pins (supply bench, schematic power stage). The drawn cell's
  deep n-well will add capacitance between the domains that the schematic lacks.
- The linear stage's decoupling sits about 2 ohm of metal away from its output devices' supply
  bars, which the capacitance-only extraction does not see.
- The model does not include the coupling of lx edges into out through the anti-ringing switch,
  which shows in the transistor waveforms as spikes of a few nanoseconds at each switching edge.
