"""Self-checking bench of the calibration logic around a comparator model from transistors."""
import math
import sys

from newtrak import blocks, icarus

DECK = "benches/comparator.sp"
TESTBENCH = "tests/rtl/tb_calibration.sv"
USED = ["cal_centre_mv_cm0p9", "trim_step_mv", "trip_code0", "trip_code31", "window_mv_cm0p9",
        "delay_up_ns_cm0p9", "delay_down_ns_cm0p9"]


def comparator_model(folder):
    found = blocks.run(DECK, folder, options=["reltol=1e-3"])
    figures = blocks.need(found, USED, DECK)
    direction = math.copysign(1.0, figures["trip_code31"] - figures["trip_code0"])
    return {
        "offset_mv": figures["cal_centre_mv_cm0p9"],
        "slope_mv": direction * abs(figures["trim_step_mv"]),
        "window_mv": figures["window_mv_cm0p9"],
        "delay_up_ns": figures["delay_up_ns_cm0p9"],
        "delay_down_ns": figures["delay_down_ns_cm0p9"],
    }


def main():
    try:
        _, _, work = blocks.environment()
        model = comparator_model(work / "comparator")
        for name, value in model.items():
            print(f"{name} = {value:.6g}")
        plusargs = [f"+{name}={value:.9g}" for name, value in model.items()]
        text = icarus.simulate(TESTBENCH, work / "logic", plusargs)
        print(text, end="")
        icarus.counts(text, ["cases", "failures"], TESTBENCH)
    except (blocks.BlockError, icarus.BenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
