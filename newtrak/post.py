"""Post scripts of the benches: read what a deck wrote in its run folder, print figures.

    python3 -m newtrak.post sine|tracking|supply|stability|bandwidth [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR. Figures are printed as `name = value`.
"""
import os
import sys
from pathlib import Path

import numpy as np

from newtrak import measure

SINE_PERIOD = 1e-6
SINE_CYCLES = 2
SINE_GAIN = 2.0
MAX_DELAY = 100e-9

# the tracking bench's holds (benches/tracking.sp)
HOLD_START = 18e-6
HOLD_LEVELS = {"0p4": 0.2, "0p9": 0.45, "1p4": 0.7}
HOLD_TIME = 1.8e-6
HOLD_EDGE = 20e-9
HOLD_SETTLE = 1e-6

# the supply bench's segments (benches/supply.sp): from the buck's first half microsecond on,
# each from one env step to the next
SUPPLY_SEGMENTS = {"hold_out0p9": (3.5e-6, 4.5e-6), "step_out0p4": (4.5e-6, 6.0e-6),
                   "step_out1p4": (6.0e-6, 7.5e-6), "step_out0p9": (7.5e-6, 8.5e-6)}
SUPPLY_MIN_EDGES = 10


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise measure.MeasureError(f"{path.name} is empty")
    names = lines[0].split()
    if len(names) != columns:
        raise measure.MeasureError(f"{path.name}: {len(names)} columns, expected {columns}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path.name}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise measure.MeasureError(f"{path.name}: ragged table")
    return data


def sine(folder):
    data = read_table(folder / "sine.dat", 6)
    time, envelope, output, supply_v, supply_i, load_i = data.T
    time, keep = np.unique(time, return_index=True)
    envelope, output, supply_v, supply_i, load_i = (
        c[keep] for c in (envelope, output, supply_v, supply_i, load_i))
    fit = measure.tracking_error(time, envelope, output, SINE_GAIN, SINE_PERIOD,
                                 SINE_CYCLES, MAX_DELAY)
    ratio, supply_power = measure.efficiency(time, supply_v, supply_i, output, load_i,
                                             SINE_PERIOD, SINE_CYCLES)
    window = measure.whole_cycles(time, SINE_PERIOD, SINE_CYCLES)
    t = time[window]
    supply_current = np.trapezoid(supply_i[window], t) / (t[-1] - t[0])
    load_power = ratio * supply_power
    return {
        "rms_error_mv": fit.rms_error * 1e3,
        "delay_ns": fit.delay * 1e9,
        "efficiency_pct": ratio * 100.0,
        "supply_ma": supply_current * 1e3,
        "supply_mw": supply_power * 1e3,
        "load_mw": load_power * 1e3,
    }


def hold_means(folder):
    """Mean linear-stage current over whole switching cycles at each held level.

    The stage delivers the PA's current less the inductor's. The capacitors at out take part
    of the ripple too, but their charge returns within each cycle, so they drop out of the
    mean over whole cycles.
    """
    data = read_table(folder / "hold.dat", 6)
    time, envelope, load_i, inductor_i, switch_node, supply_v = data.T
    time, keep = np.unique(time, return_index=True)
    envelope, load_i, inductor_i, switch_node, supply_v = (
        c[keep] for c in (envelope, load_i, inductor_i, switch_node, supply_v))
    if time[-1] < HOLD_START + len(HOLD_LEVELS) * HOLD_TIME - 1e-12:
        raise measure.MeasureError("hold.dat ends before the last hold")
    level = 0.5 * float(np.median(supply_v[time >= HOLD_START]))
    figures = {}
    for index, (name, env) in enumerate(HOLD_LEVELS.items()):
        start = HOLD_START + index * HOLD_TIME + HOLD_EDGE + HOLD_SETTLE
        stop = HOLD_START + (index + 1) * HOLD_TIME
        window = (time >= start) & (time <= stop)
        if np.abs(envelope[window] - env).max() > 1e-3:
            raise measure.MeasureError(f"env is not held at {env} V from {start * 1e6:.3g} us")
        mean, _ = measure.cycle_mean(time, load_i - inductor_i, switch_node, level, start, stop)
        figures[f"mean_stage_ma_out{name}"] = mean * 1e3
    figures["mean_stage_ma"] = max(figures.values(), key=abs)
    return figures



def peak_to_peak(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise measure.MeasureError(f"no samples from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    return float(value[window].max() - value[window].min())


def switching_edges(time, switch_node, level, start, stop):
    window = (time >= start) & (time <= stop)
    high = switch_node[window] > level
    return int(np.count_nonzero(high[1:] != high[:-1]))


def supply_ripple(time, board, rail, power_rail, switch_node, ground_shift=None,
                  segments=SUPPLY_SEGMENTS):
    """Peak-to-peak ripple of both rails in each segment, the worst of them, and how far the
    power stage's rail rises above the board's supply."""
    figures = {}
    for name, (start, stop) in segments.items():
        if time[-1] < stop - 1e-12:
            raise measure.MeasureError(f"the record ends before {name}")
        level = 0.5 * float(np.median(board[(time >= start) & (time <= stop)]))
        figures[f"lx_edges_{name}"] = switching_edges(time, switch_node, level, start, stop)
        figures[f"vdd_ripple_mv_{name}"] = 1e3 * peak_to_peak(time, rail, start, stop)
        figures[f"pvdd_ripple_mv_{name}"] = 1e3 * peak_to_peak(time, power_rail, start, stop)
    # from 1.62 V the high side stays on at out 1.4 V, so one segment may not switch
    edges = sum(figures[f"lx_edges_{name}"] for name in segments)
    if edges < SUPPLY_MIN_EDGES:
        raise measure.MeasureError(f"lx switched {edges} times in all, the buck is not running")
    for rail_name in ("vdd", "pvdd"):
        values = [figures[f"{rail_name}_ripple_mv_{name}"] for name in segments]
        # an ideal supply gives exactly none
        if min(values) <= 1e-3:
            raise measure.MeasureError(f"{rail_name} does not ripple, the pins are not modelled")
        figures[f"{rail_name}_ripple_mv"] = max(values)
    start = min(start for start, _ in segments.values())
    stop = max(stop for _, stop in segments.values())
    window = (time >= start) & (time <= stop)
    highest = int(np.argmax(power_rail[window]))
    figures["pvdd_max_v"] = float(power_rail[window][highest])
    figures["pvdd_over_supply_mv"] = 1e3 * float(power_rail[window][highest] - board[window][highest])
    if ground_shift is not None:
        figures["ground_bounce_mv"] = 1e3 * float(np.abs(ground_shift[window]).max())
    return figures


def supply(folder):
    data = read_table(folder / "supply.dat", 8)
    time, board, rail, power_rail, _, _, switch_node, ground_shift = data.T
    time, keep = np.unique(time, return_index=True)
    return supply_ripple(time, board[keep], rail[keep], power_rail[keep], switch_node[keep],
                         ground_shift[keep])


def stability(folder):
    data = read_table(folder / "loop.dat", 3)
    frequency, real, imaginary = data.T
    crossings = measure.phase_margins(frequency, real + 1j * imaginary)
    worst = min(margin for _, margin in crossings)
    first = crossings[0][0]
    return {"pm_deg": worst, "crossings": len(crossings), "f_unity_mhz": first / 1e6}


def bandwidth(folder):
    data = read_table(folder / "response.dat", 3)
    frequency, real, imaginary = data.T
    response = real + 1j * imaginary
    return {"f3db_mhz": measure.bandwidth_3db(frequency, response) / 1e6,
            "low_frequency_gain": float(abs(response[0]))}


BENCHES = {"sine": sine, "tracking": hold_means, "supply": supply, "stability": stability,
           "bandwidth": bandwidth}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"post: no run folder {folder}", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
