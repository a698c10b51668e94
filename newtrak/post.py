"""Post scripts of the benches: read what a deck wrote in its run folder, print figures.

    python3 -m newtrak.post sine|stability|bandwidth [RUN_DIR]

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
    return {"f3db_mhz": measure.bandwidth_3db(frequency, real + 1j * imaginary) / 1e6}


BENCHES = {"sine": sine, "stability": stability, "bandwidth": bandwidth}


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
