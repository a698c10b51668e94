"""Behavioural model of the modulator, with parameters from block simulations.

The linear amplifier follows its measured static transfer from env (nominally 2 env) through
one closed-loop pole at f3db, both taken at the output level, with slew limits, and its output
current i moves out through the closed-loop output impedance Z(f) that the zout bench
measures, in parallel with the PA's resistance, out = va - (Z || R_pa) * i.
Its PMOS draws (i + sqrt(i^2 + 4 I_ab^2)) / 2 - I_ab above the quiescent current when the
stage delivers i, a class-AB law fitted to a triangle of output current.
The comparator sees v(sense) - v(sref) = sense_offset + sense_gain * i_lin, with the DC gain
for the window's centre and the 16 MHz gain for the window that the ripple crosses, trips at
its centre plus or minus half its window (no window while cal is high) and acts after its
delay. The search sees the sense output with the replicas dumped, as cal leaves it. The power stage adds its own delay, dead times with the body diode conducting,
switch resistances and a drive energy for every cycle. The inductor is 2.2 uH with its
6.9 ohm, and the PA is 50 ohm with 24 pF.
"""
import heapq
import json
import math
from dataclasses import dataclass, fields

import numpy as np

LEVELS = (0.4, 0.9, 1.4)
TRIM_BITS = 5
MID_SCALE = 16
CLASS_B_MARGIN = 1.1
CLASS_B_IQ = 1e-9
TRANSFER_SANITY = 0.1


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    vdd: float                      # V
    f3db: tuple                     # Hz at out 0.4, 0.9, 1.4 V, closed loop with the PA load
    transfer_env: tuple             # V, rising, of the static transfer with no DC load
    transfer_out: tuple             # V at out for each transfer_env
    slew_rise: float                # V/s
    slew_fall: float                # V/s
    z_frequency: tuple              # Hz, rising, of the output impedance tables
    z_real: tuple                   # ohm, one table for each of out 0.4, 0.9, 1.4 V
    z_imag: tuple                   # ohm
    classab_iq: float               # A, I_ab of the class-AB law
    noise_rms: float                # V at out, integrated to 10 MHz
    sense_gain: tuple               # V/A at out 0.4, 0.9, 1.4 V, DC
    sense_gain_ac: tuple            # V/A at 16 MHz, where the ripple is
    sense_offset: tuple             # V at zero linear-stage current
    sense_offset_cal: float         # V with cal high (replicas dumped), out 0.9 V
    window: tuple                   # V at sense, the comparator's hysteresis
    centre: tuple                   # V at sense, window centre at mid-scale code
    cal_centre: float               # V at sense, trip with cal high at mid-scale code, out 0.9 V
    trim_step: float                # V at sense per code, the trip falls as the code rises
    comparator_delay: tuple         # s on a 4 mV/ns ramp
    stage_delay_rise: float         # s, cmp rising to lx rising
    stage_delay_fall: float         # s, cmp falling to lx falling
    dead_high_to_low: float         # s
    dead_low_to_high: float         # s
    r_high: float                   # ohm
    r_low: float                    # ohm
    drive_energy: float             # J per switching cycle, lx wiring included
    iq: float                       # A, supply current with switching idle
    diode_drop: float               # V, switch body diode during dead time
    inductance: float = 2.2e-6
    inductor_r: float = 6.9
    r_pa: float = 50.0
    c_pa: float = 24e-12

    def __post_init__(self):
        tables = {"z_frequency", "z_real", "z_imag", "transfer_env", "transfer_out"}
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, tuple) != (field.type in (tuple, "tuple")):
                kind = "a list" if field.type in (tuple, "tuple") else "one number"
                raise ParameterError(f"{field.name} must be {kind}")
            values = value if isinstance(value, tuple) else (value,)
            if field.name in tables:
                values = self._table(field.name)
            elif isinstance(value, tuple) and len(value) != len(LEVELS):
                raise ParameterError(f"{field.name}: {len(value)} values, not {len(LEVELS)}")
            for item in values:
                if isinstance(item, bool) or not isinstance(item, (int, float)):
                    raise ParameterError(f"{field.name}: {item!r} is not a number")
                if not math.isfinite(item):
                    raise ParameterError(f"{field.name}: {item} is not finite")
        signed = {"sense_offset", "sense_offset_cal", "centre", "cal_centre", "z_real", "z_imag"}
        for field in fields(self):
            if field.name in signed:
                continue
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            if field.name in tables:
                values = self._table(field.name)
            if any(item < 0 for item in values):
                raise ParameterError(f"{field.name} is negative")
        for name in ("vdd", "slew_rise", "slew_fall", "inductance", "r_pa", "trim_step",
                     "diode_drop"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("f3db", "sense_gain", "sense_gain_ac"):
            if any(item <= 0 for item in getattr(self, name)):
                raise ParameterError(f"{name} must be positive")
        if len(self.z_frequency) < 8 or any(
                b <= a for a, b in zip(self.z_frequency, self.z_frequency[1:])):
            raise ParameterError("z_frequency must hold at least 8 rising frequencies")
        for name in ("z_real", "z_imag"):
            rows = getattr(self, name)
            if len(rows) != len(LEVELS) or any(len(row) != len(self.z_frequency)
                                               for row in rows):
                raise ParameterError(f"{name} must hold one row of z_frequency's length "
                                     f"for each of {len(LEVELS)} levels")
        self._check_transfer()

    def _check_transfer(self):
        env, out = self.transfer_env, self.transfer_out
        if len(env) < 2 or len(out) != len(env):
            raise ParameterError("transfer_env and transfer_out must be equal and hold "
                                 "at least 2 points")
        if any(b <= a for a, b in zip(env, env[1:])):
            raise ParameterError("transfer_env must rise")
        if env[0] > LEVELS[0] / 2 + 1e-9 or env[-1] < LEVELS[-1] / 2 - 1e-9:
            raise ParameterError(f"the transfer must span env {LEVELS[0] / 2} to "
                                 f"{LEVELS[-1] / 2} V")
        # a table far from 2 env is a misread one (columns swapped, wrong units), not a
        # stage with a gain error
        if any(abs(o - 2 * e) > TRANSFER_SANITY for e, o in zip(env, out)):
            raise ParameterError(f"the transfer strays more than {TRANSFER_SANITY} V "
                                 f"from 2 env")

    def _table(self, name):
        value = getattr(self, name)
        if not isinstance(value, tuple):
            raise ParameterError(f"{name} is not a table")
        flat = []
        for item in value:
            flat.extend(item if isinstance(item, tuple) else (item,))
        return flat

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise ParameterError("unknown parameters: " + ", ".join(sorted(unknown)))
        required = {field.name for field in fields(cls)
                    if field.default is field.default_factory}
        missing = required - set(values)
        if missing:
            raise ParameterError("missing parameters: " + ", ".join(sorted(missing)))

        def freeze(value):
            return tuple(freeze(item) for item in value) if isinstance(value, list) else value

        return cls(**{name: freeze(value) for name, value in values.items()})

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(open(path).read())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(values, dict):
            raise ParameterError(f"{path}: not a table of parameters")
        return cls.from_dict(values)

    def to_dict(self):
        def thaw(value):
            return [thaw(item) for item in value] if isinstance(value, tuple) else value

        return {field.name: thaw(getattr(self, field.name)) for field in fields(self)}

    def at(self, name, out):
        return float(np.interp(out, LEVELS, getattr(self, name)))

    def transfer(self, envelope):
        """Static output for an envelope, by the measured transfer."""
        return np.interp(envelope, self.transfer_env, self.transfer_out)


def classab_excess(current, iq):
    """Supply current above quiescent when the linear stage delivers `current`."""
    return (current + np.sqrt(current ** 2 + 4 * iq ** 2)) / 2 - iq


def fit_classab(supply_step, amplitude):
    """I_ab that gives `supply_step` as the mean excess over a triangle of +-`amplitude`."""
    from scipy.optimize import brentq

    ramp = np.linspace(-amplitude, amplitude, 2001)

    def mismatch(iq):
        return float(np.mean(classab_excess(ramp, iq))) - supply_step

    class_b = amplitude / 4
    if not 0 < supply_step < CLASS_B_MARGIN * class_b:
        raise ParameterError(f"a supply step of {supply_step * 1e3:.3g} mA for "
                             f"+-{amplitude * 1e3:.3g} mA lies outside the class-AB law")
    # a stage that draws the whole positive half, or a few percent more from its other
    # branches, is taken as class B
    if supply_step >= class_b * (1 - 1e-6):
        return CLASS_B_IQ
    return brentq(mismatch, CLASS_B_IQ, 10 * amplitude, xtol=1e-9)


def impedance(params, frequency):
    """Output impedance at each level on a frequency grid, from the measured tables, in
    parallel with the PA's resistance, which takes its share of the ripple current. The
    tables already hold the PA's capacitance.

    Below the first point the reactance falls in proportion to frequency and the resistance is
    held. Above the last point the impedance falls in inverse proportion to frequency, as the
    capacitance at out takes over.
    """
    table = np.array(params.z_frequency)
    log_f = np.log(np.clip(frequency, table[0], table[-1]))
    result = []
    for real, imag in zip(params.z_real, params.z_imag):
        value = np.interp(log_f, np.log(table), real) + 1j * np.interp(log_f, np.log(table), imag)
        low = frequency < table[0]
        value[low] = real[0] + 1j * imag[0] * frequency[low] / table[0]
        high = frequency > table[-1]
        value[high] *= table[-1] / frequency[high]
        result.append(value * params.r_pa / (value + params.r_pa))
    return result


def through_impedance(params, current, level, step):
    """Voltage that a current out of the stage makes across its output impedance.

    Each level's table filters the whole record, and the results are blended by the output
    level at each instant.
    """
    padded = np.concatenate([current, current[::-1]])
    frequency = np.fft.rfftfreq(padded.size, step)
    spectrum = np.fft.rfft(padded)
    weights = [np.interp(level, LEVELS, np.eye(len(LEVELS))[k]) for k in range(len(LEVELS))]
    voltage = np.zeros(current.size)
    for weight, z in zip(weights, impedance(params, frequency)):
        voltage += weight * np.fft.irfft(z * spectrum, padded.size)[:current.size]
    return voltage


def triangle_ripple(params, amplitude, frequency, level, step=0.1e-9, periods=32):
    """RMS ripple that a triangle of output current makes at one level."""
    time = np.arange(0, periods / frequency, step)
    phase = (time * frequency) % 1.0
    current = amplitude * (1 - 4 * np.abs(phase - 0.5))
    voltage = through_impedance(params, current, np.full(time.size, level), step)
    settled = time >= periods / frequency / 2
    return float(np.std(voltage[settled]))


def trip(params, code):
    """Comparator trip with cal high at a trim code, at out 0.9 V."""
    return params.cal_centre - (code - MID_SCALE) * params.trim_step


def calibrate(params):
    """The SAR search of the logic on the model's comparator: env at 0.45 V, cal high.

    Cal dumps the replicas into out, so the search sees the sense output with cal high. A
    trial code whose trip lies below it makes cmp high, and the logic then drops the trial
    bit.
    """
    sense = params.sense_offset_cal
    code = MID_SCALE
    for bit in reversed(range(TRIM_BITS)):
        code |= 1 << bit
        if sense > trip(params, code):
            code &= ~(1 << bit)
    return code


def threshold_current(params, code, out):
    """Linear-stage current at the window's centre, at a trim code, in tracking."""
    centre = params.at("centre", out) - (code - MID_SCALE) * params.trim_step
    return (centre - params.at("sense_offset", out)) / params.at("sense_gain", out)


@dataclass
class Result:
    time: np.ndarray
    target: np.ndarray              # 2 env
    out: np.ndarray
    supply_current: np.ndarray      # A from vdd, drive energy spread over its cycle
    linear_current: np.ndarray      # A out of the linear stage
    inductor_current: np.ndarray
    load_current: np.ndarray
    switch_times: np.ndarray        # s, each turn-on of the high-side switch
    code: int

    def window(self, start, stop=None):
        stop = self.time[-1] if stop is None else stop
        return (self.time >= start - 1e-15) & (self.time <= stop + 1e-15)

    def efficiency(self, start, stop=None):
        keep = self.window(start, stop)
        t = self.time[keep]
        load = np.trapezoid(self.out[keep] * self.load_current[keep], t)
        supply = np.trapezoid(self.supply_current[keep], t) * self.vdd
        return float(load / supply)

    def switching_frequency(self, start, stop=None):
        stop = self.time[-1] if stop is None else stop
        edges = self.switch_times[(self.switch_times >= start) & (self.switch_times <= stop)]
        if edges.size < 2:
            return 0.0
        return float((edges.size - 1) / (edges[-1] - edges[0]))


def _noise(count, step, rms, seed, bandwidth=10e6):
    if rms == 0:
        return np.zeros(count)
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(count)
    spectrum = np.fft.rfft(white)
    spectrum[np.fft.rfftfreq(count, step) > bandwidth] = 0.0
    shaped = np.fft.irfft(spectrum, count)
    return shaped * rms / np.sqrt(np.mean(shaped ** 2))


def simulate(params, time, envelope, step=0.1e-9, mode="tracking", code=None, seed=1,
             hold_switch=None):
    """Run the model on an envelope (time and env in volts, 0.2 to 0.7 V).

    mode "tracking" switches the buck from the comparator, "linear" keeps the switches off.
    code None runs the calibration first; an integer holds that trim code. hold_switch
    "high" or "low" keeps one switch on throughout, for tests.
    """
    if mode not in ("tracking", "linear"):
        raise ValueError(f"unknown mode {mode}")
    time = np.asarray(time, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if time.ndim != 1 or time.shape != envelope.shape or time.size < 2:
        raise ValueError("time and envelope must be equal one-dimensional series")
    code = calibrate(params) if code is None else int(code)

    grid = np.arange(time[0], time[-1] + step / 2, step)
    env = np.interp(grid, time, envelope)
    target = 2.0 * env
    command = params.transfer(env)
    count = grid.size
    noise = _noise(count, step, params.noise_rms, seed)

    vdd = params.vdd
    inductance = params.inductance

    # level-dependent figures, taken at the target level
    level = np.clip(target, LEVELS[0], LEVELS[-1])
    omega = 2 * math.pi * np.interp(level, LEVELS, params.f3db)
    # the window is crossed by the ripple, so it is taken at the 16 MHz gain; the centre
    # sets the mean current and is taken at the DC gain
    gain = np.interp(level, LEVELS, params.sense_gain_ac)
    half_window = np.interp(level, LEVELS, params.window) / 2 / gain
    delay = np.interp(level, LEVELS, params.comparator_delay)
    centre = np.interp(level, LEVELS, [threshold_current(params, code, x) for x in LEVELS])

    amplifier = np.empty(count)
    slope = np.empty(count)
    supply = np.empty(count)
    linear = np.empty(count)
    inductor = np.empty(count)
    switch_times = []

    va = command[0]
    vout = va
    il = vout / params.r_pa if mode == "tracking" else 0.0
    if mode == "linear":
        state = "open"
    else:
        state = hold_switch or "low"
    switching = mode == "tracking" and hold_switch is None
    cmp = False
    events = []
    sequence = 0
    iab4 = 4 * params.classab_iq ** 2

    for k in range(count):
        t = grid[k]

        # switch node
        while events and events[0][0] <= t:
            _, _, new_state = heapq.heappop(events)
            if new_state == "high" and state != "high":
                switch_times.append(t)
            state = new_state
        if state == "high":
            vlx = vdd - params.r_high * il
        elif state == "low":
            vlx = -params.r_low * il
        elif state == "dead":
            vlx = -params.diode_drop if il > 0 else vdd + params.diode_drop
        else:
            vlx = vout

        # linear amplifier
        dva = omega[k] * (command[k] - va)
        dva = min(max(dva, -params.slew_fall), params.slew_rise)
        iload = vout / params.r_pa + params.c_pa * dva
        i_lin = iload - il
        dil = 0.0 if state == "open" else (vlx - params.inductor_r * il - vout) / inductance
        vout = va + noise[k]

        # supply: quiescent, the linear stage's sourcing, the high side
        i_supply = params.iq + (i_lin + math.sqrt(i_lin * i_lin + iab4)) / 2 - params.classab_iq
        if state == "high":
            i_supply += il
        elif state == "dead" and il < 0:
            i_supply += il

        amplifier[k] = va
        slope[k] = dva
        supply[k] = i_supply
        linear[k] = i_lin
        inductor[k] = il

        # comparator with hysteresis, then the power stage's delays and dead times
        if switching:
            excess = i_lin - centre[k]
            decision = excess > half_window[k] if not cmp else excess > -half_window[k]
            if decision != cmp:
                cmp = decision
                when = t + delay[k]
                sequence += 1
                if cmp:
                    heapq.heappush(events, (when + params.stage_delay_rise
                                            - params.dead_low_to_high, sequence, "dead"))
                    heapq.heappush(events, (when + params.stage_delay_rise, sequence, "high"))
                else:
                    heapq.heappush(events, (when + params.stage_delay_fall, sequence, "dead"))
                    heapq.heappush(events, (when + params.stage_delay_fall
                                            + params.dead_high_to_low, sequence, "low"))

        va += dva * step
        il += dil * step

    # the linear stage's current through its output impedance; the ripple it adds to out is a
    # few percent of the inductor's voltage, so the loop above runs on va alone
    out = amplifier + noise - through_impedance(params, linear, level, step)
    load = out / params.r_pa + params.c_pa * slope

    # drive energy, spread evenly over the cycle it belongs to
    switch_times = np.array(switch_times)
    if switch_times.size > 1:
        cycle = np.searchsorted(switch_times, grid, side="right")
        inside = (cycle > 0) & (cycle < switch_times.size)
        period = np.diff(switch_times)
        supply[inside] += params.drive_energy / vdd / period[cycle[inside] - 1]

    result = Result(grid, target, out, supply, linear, inductor, load, switch_times, code)
    result.vdd = vdd
    return result
