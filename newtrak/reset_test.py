"""Outputs of the calibration logic left unknown by its reset, in Icarus."""
import os
import sys
from pathlib import Path

from newtrak import icarus

TESTBENCH = "tests/rtl/tb_reset.sv"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("reset test: not run by signoff, SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        text = icarus.simulate(TESTBENCH, Path(folder) / "reset")
        print(text, end="")
        icarus.counts(text, ["unknown_outputs"], TESTBENCH)
    except icarus.BenchError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
