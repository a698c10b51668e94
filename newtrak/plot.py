"""Figures for the datasheet.

    python3 -m newtrak.plot sine RUN_DIR OUT.png "source note"
    python3 -m newtrak.plot response BENCH_DIR OUT.png "source note"
    python3 -m newtrak.plot ofdm MODEL_RUN_DIR OUT.png "source note"
    python3 -m newtrak.plot efficiency MODEL_RUN_DIR OUT.png "source note"
    python3 -m newtrak.plot supply SUPPLY_BENCH_DIR OUT.png "source note"
"""
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from newtrak import measure, model, post  # noqa: E402


def sine(folder, target, note):
    data = post.read_table(Path(folder) / "sine.dat", 6)
    time, envelope, output = data[:, 0], data[:, 1], data[:, 2]
    figures = post.sine(Path(folder))
    window = measure.whole_cycles(time, post.SINE_PERIOD, post.SINE_CYCLES)
    t = time[window]
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)
    axis.plot((t - t[0]) * 1e6, output[window], lw=0.8, label="out")
    axis.plot((t - t[0]) * 1e6, 2 * envelope[window], lw=0.8, ls="--", label="2 x env")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right")
    axis.set_title(f"1 MHz sine: {figures['rms_error_mv']:.1f} mV rms after "
                   f"{figures['delay_ns']:.1f} ns, {figures['efficiency_pct']:.1f} % efficient",
                   fontsize=9)
    _finish(figure, target, note)


def _finish(figure, target, note):
    # two lines of source note fit under the axes; a longer one would run off the page
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 130)[:2]), fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


def response(folder, target, note):
    """Closed-loop response at every corner and level in a bandwidth bench's run folders."""
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)
    for run in sorted(Path(folder).iterdir()):
        table = run / "response.dat"
        if not table.is_file():
            continue
        frequency, real, imaginary = post.read_table(table, 3).T
        gain = 20 * np.log10(np.abs(real + 1j * imaginary))
        f3db = measure.bandwidth_3db(frequency, real + 1j * imaginary) / 1e6
        axis.semilogx(frequency, gain, lw=0.8,
                      label=f"{run.name.replace('_venv_', ', env ')} V: {f3db:.0f} MHz")
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(-20, 12)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / env (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    axis.set_title("closed-loop response, linear-only mode with the PA load", fontsize=9)
    _finish(figure, target, note)


def ofdm(folder, target, note, span=4e-6):
    """Model output against 2 x env over a stretch of the OFDM-like record."""
    data = np.load(Path(folder) / "ofdm.npz")
    time, wanted, out = data["time"], data["target"], data["out"]
    start = time[0] + 10e-6
    keep = (time >= start) & (time < start + span)
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)
    axis.plot((time[keep] - start) * 1e6, out[keep], lw=0.6, label="out (model)")
    axis.plot((time[keep] - start) * 1e6, wanted[keep], lw=0.8, ls="--", label="2 x env")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("5 MHz, 8 dB PAR OFDM-like envelope", fontsize=9)
    _finish(figure, target, note)


def efficiency(folder, target, note):
    """Model efficiency into the PA at constant output levels, calibrated code."""
    params = model.Parameters.load(Path(folder) / "parameters.json")
    levels = np.linspace(0.4, 1.4, 11)
    values = []
    for level in levels:
        time = np.array([0.0, 6e-6])
        result = model.simulate(params, time, np.full(2, level / 2))
        values.append(100 * result.efficiency(3e-6))
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)
    axis.plot(levels, values, marker="o", ms=3)
    axis.set_xlabel("out (V), 50 ohm PA")
    axis.set_ylabel("efficiency (%)")
    axis.grid(alpha=0.3)
    axis.set_title("efficiency at constant output (model)", fontsize=9)
    _finish(figure, target, note)


def supply(folder, target, note):
    """Both rails through the pins at the corner whose pvdd - pvss ripples most."""
    runs = {}
    for run in sorted(Path(folder).iterdir()):
        if (run / "supply.dat").is_file():
            runs[run.name] = post.supply(run)
    if not runs:
        raise SystemExit(f"no supply.dat under {folder}")
    corner = max(runs, key=lambda name: runs[name]["pvdd_ripple_mv"])
    time, _, rail, power_rail, envelope, _, _, _ = post.read_table(
        Path(folder) / corner / "supply.dat", 8).T
    start = min(start for start, _ in post.SUPPLY_SEGMENTS.values())
    window = time >= start - 0.5e-6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6), dpi=110)
    top.plot(time[window] * 1e6, power_rail[window], lw=0.5, color="C3")
    top.set_ylabel("pvdd - pvss (V)")
    bottom.plot(time[window] * 1e6, rail[window], lw=0.5, color="C0")
    bottom.set_ylabel("vdd - vss (V)")
    levels = bottom.twinx()
    levels.plot(time[window] * 1e6, 2 * envelope[window], lw=0.8, ls="--", color="0.5")
    levels.set_ylabel("2 x env (V)", color="0.5")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        for _, stop in post.SUPPLY_SEGMENTS.values():
            axis.axvline(stop * 1e6, color="0.8", lw=0.6)
    bottom.set_xlabel("time (us)")
    figures = runs[corner]
    top.set_title(f"{corner}: pvdd - pvss {figures['pvdd_ripple_mv']:.0f} mV pk-pk, up to "
                  f"{figures['pvdd_max_v']:.3f} V; vdd - vss {figures['vdd_ripple_mv']:.1f} mV pk-pk",
                  fontsize=9)
    _finish(figure, target, note)


PLOTS = {"sine": sine, "response": response, "ofdm": ofdm, "efficiency": efficiency,
         "supply": supply}


def main(argv):
    if len(argv) != 5 or argv[1] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 2
    PLOTS[argv[1]](argv[2], argv[3], argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
