"""Figures of the sine, stability and bandwidth benches."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar


class MeasureError(ValueError):
    pass


@dataclass
class Tracking:
    rms_error: float
    delay: float


def _check_series(time, *columns):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 16:
        raise MeasureError("too few samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    out = []
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != time.shape:
            raise MeasureError("columns differ in length")
        if not np.all(np.isfinite(column)):
            raise MeasureError("non-finite sample")
        out.append(column)
    return time, out


def whole_cycles(time, period, cycles):
    """Index mask of the last `cycles` whole periods before the end of the record."""
    start = time[-1] - cycles * period
    if start < time[0] - 1e-15:
        raise MeasureError("record shorter than the cycles asked for")
    return time >= start - 1e-15


def tracking_error(time, envelope, output, gain, period, cycles, max_delay):
    """RMS of output - gain * envelope(t - delay) over whole cycles, at the best-fit delay.

    The delay is searched over [-max_delay, max_delay], so an output that leads shows as a
    negative delay instead of being clipped.
    """
    time, (envelope, output) = _check_series(time, envelope, output)
    window = whole_cycles(time, period, cycles)
    if time[window][0] - max_delay < time[0]:
        raise MeasureError("not enough record before the window for the delay search")
    step = min(period / 4000.0, 0.1e-9)
    grid = np.arange(time[window][0], time[-1], step)
    target = np.interp(grid, time, output)

    def rms(delay):
        shifted = gain * np.interp(grid - delay, time, envelope)
        return float(np.sqrt(np.mean((target - shifted) ** 2)))

    coarse = np.linspace(-max_delay, max_delay, 401)
    errors = [rms(d) for d in coarse]
    best = int(np.argmin(errors))
    low = coarse[max(best - 1, 0)]
    high = coarse[min(best + 1, coarse.size - 1)]
    fit = minimize_scalar(rms, bounds=(low, high), method="bounded",
                          options={"xatol": 1e-12})
    return Tracking(rms_error=float(fit.fun), delay=float(fit.x))


def efficiency(time, supply_voltage, supply_current, load_voltage, load_current, period, cycles):
    """Load power over supply power, averaged over whole cycles.

    Currents are positive flowing out of the supply and into the load.
    """
    time, (vs, is_, vl, il) = _check_series(time, supply_voltage, supply_current,
                                            load_voltage, load_current)
    window = whole_cycles(time, period, cycles)
    t = time[window]
    supply = np.trapezoid(vs[window] * is_[window], t) / (t[-1] - t[0])
    load = np.trapezoid(vl[window] * il[window], t) / (t[-1] - t[0])
    if supply <= 0:
        raise MeasureError("supply delivers no power")
    return float(load / supply), float(supply)


def _check_sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8 or frequency.shape != values.shape:
        raise MeasureError("bad frequency sweep")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError("bad frequency sweep")
    return frequency, values


def _unwrap_degrees(phase):
    return np.degrees(np.unwrap(np.radians(phase)))


def phase_margins(frequency, loop_gain):
    """Phase margin at every unity crossing of a complex loop gain T (negative feedback
    loop, T = -v_return / v_forward), returned in frequency order.

    The phase is unwrapped from the start of the sweep, where T is near the positive real
    axis, so a crossing past -180 degrees gives a negative margin.
    """
    frequency, loop_gain = _check_sweep(frequency, loop_gain)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    if magnitude[0] <= 0:
        raise MeasureError("loop gain below unity at the start of the sweep")
    phase = _unwrap_degrees(np.angle(loop_gain, deg=True))
    crossings = []
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((float(at), float(180.0 + angle)))
    if not crossings:
        raise MeasureError("no unity crossing in the sweep")
    return crossings


def bandwidth_3db(frequency, response):
    """First frequency where |H| falls 3 dB below its low-frequency value."""
    frequency, response = _check_sweep(frequency, response)
    magnitude = 20 * np.log10(np.abs(response))
    level = magnitude[0] - 3.0
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB in the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own reference")
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def rising_crossings(time, signal, level):
    """Times where a signal crosses a level going up, by linear interpolation."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    k = np.nonzero(below & above)[0]
    share = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + share * (time[k + 1] - time[k])


def cycle_mean(time, value, switch_node, level, start, stop, min_cycles=4):
    """Time-weighted mean of a value over the whole switching cycles inside [start, stop].

    A cycle runs from one rising crossing of the switch node through `level` to the next.
    Where the switch node stays on one side of `level` throughout (one switch held on, as
    at the top of the range from a low supply), the mean is taken over the whole window.
    Returns the mean and the number of whole cycles, 0 for a held switch.
    """
    time, (value, switch_node) = _check_series(time, value, switch_node)
    if not time[0] <= start < stop <= time[-1] + 1e-15:
        raise MeasureError("averaging window outside the record")
    inside = (time >= start) & (time <= stop)
    held = switch_node[inside] > level
    if held.all() or not held.any():
        first, last = start, stop
        keep = inside & (time > first) & (time < last)
        t = np.concatenate(([first], time[keep], [last]))
        v = np.interp(t, time, value)
        return float(np.trapezoid(v, t) / (last - first)), 0
    edges = rising_crossings(time[inside], switch_node[inside], level)
    if edges.size < min_cycles + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole switching cycles between "
                           f"{start * 1e6:.3g} and {stop * 1e6:.3g} us, "
                           f"at least {min_cycles} needed")
    first, last = edges[0], edges[-1]
    keep = (time > first) & (time < last)
    t = np.concatenate(([first], time[keep], [last]))
    v = np.concatenate(([np.interp(first, time, value)], value[keep],
                        [np.interp(last, time, value)]))
    return float(np.trapezoid(v, t) / (last - first)), int(edges.size - 1)
