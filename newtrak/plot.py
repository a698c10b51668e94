"""Figures for the datasheet.

    python3 -m newtrak.plot sine RUN_DIR OUT.png "source note"
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from newtrak import measure, post  # noqa: E402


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
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


PLOTS = {"sine": sine}


def main(argv):
    if len(argv) != 5 or argv[1] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 2
    PLOTS[argv[1]](argv[2], argv[3], argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
