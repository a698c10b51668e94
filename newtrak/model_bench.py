"""Model bench: block simulations at the corner, the sine on transistors from mid-scale code,
then the model on the sine and on the OFDM-like envelope.

    python3 -m newtrak.model_bench        (as a signoff command bench)
"""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from newtrak import blocks, envelopes, measure, model, post

# the configuration's [spice] options, which a command bench's header leaves out
OPTIONS = ["reltol=1e-3"]

LEVEL_NAMES = ("0p4", "0p9", "1p4")
LEVEL_ENVELOPES = (0.2, 0.45, 0.7)
GAIN_TOLERANCE = 0.05
SINE_START = 4e-6
SINE_STOP = 8e-6
OFDM_RECORD = 80e-6
OFDM_LEAD = 2e-6
MAX_DELAY = 100e-9
TRIANGLE = 16e6
PA_RESISTANCE = 50.0


def _run(deck, folder, **keywords):
    return blocks.run(deck, folder, options=OPTIONS, **keywords)


def transistor_runs(folder):
    """Every block run, in two lanes of about the same length."""
    def first():
        found = {"deadtime": _run("benches/deadtime.sp", folder / "deadtime")}
        found["switches"] = _run("benches/switches.sp", folder / "switches")
        found["drive"] = _run("benches/drive.sp", folder / "drive")
        found["comparator"] = _run("benches/comparator.sp", folder / "comparator")
        found["zout"] = _run("benches/zout.sp", folder / "zout", control=["set no_device_names"])
        found["bandwidth"] = {}
        for name, envelope in zip(LEVEL_NAMES, LEVEL_ENVELOPES):
            run = folder / f"bandwidth_out{name}"
            _run("benches/bandwidth.sp", run, params={"venv": envelope},
                 control=[f"alter iassist dc = {2 * envelope / PA_RESISTANCE:.6g}"])
            response = post.bandwidth(run)
            # the buck's share of the PA current is carried by the bench, as in tracking;
            # a stage still out of regulation has no closed-loop pole
            if abs(response["low_frequency_gain"] - 2.0) > GAIN_TOLERANCE * 2.0:
                raise blocks.BlockError(
                    f"bandwidth at env {envelope} V: low-frequency gain "
                    f"{response['low_frequency_gain']:.3g}, the stage is out of regulation")
            found["bandwidth"][f"f3db_mhz_out{name}"] = response["f3db_mhz"]
        found["transfer"] = _run("benches/transfer.sp", folder / "transfer")
        found["slew"] = _run("benches/slew.sp", folder / "slew")
        return found

    def second():
        found = {"classab": _run("benches/classab.sp", folder / "classab")}
        found["noise"] = _run("benches/noise.sp", folder / "noise")
        found["idle"] = _run("benches/idle.sp", folder / "idle")
        _run("benches/sine_code.sp", folder / "sine_code")
        found["sine_code"] = post.sine(folder / "sine_code")
        return found

    with ThreadPoolExecutor(max_workers=2) as pool:
        lanes = [pool.submit(first), pool.submit(second)]
        found = {}
        for lane in lanes:
            found.update(lane.result())
    return found


def output_impedance(folder):
    """The zout bench's impedance sweeps, one for each level, on one frequency grid."""
    grid = None
    real, imaginary = [], []
    for level in LEVEL_NAMES:
        table = post.read_table(folder / "zout" / f"zout_out{level}", 3)
        if grid is None:
            grid = table[:, 0]
        elif table.shape[0] != grid.size or not np.allclose(table[:, 0], grid):
            raise blocks.BlockError("the zout sweeps differ in frequency")
        real.append(list(table[:, 1]))
        imaginary.append(list(table[:, 2]))
    return list(grid), real, imaginary


def static_transfer(folder):
    """The transfer bench's sweep of env with no DC load, as env and out columns."""
    table = post.read_table(folder / "transfer" / "transfer_idle.dat", 2)
    return list(table[:, 0]), list(table[:, 1])


def parameters(found, vdd, folder):
    """Model parameters from the block figures, each checked to be there."""
    def take(bench, names):
        return blocks.need(found[bench], names, bench)

    def per_level(bench, pattern, scale):
        names = [pattern.format(level) for level in LEVEL_NAMES]
        values = take(bench, names)
        return [values[name] * scale for name in names]

    zout = "zout"
    take(zout, [f"l_eq_nh_out{level}" for level in LEVEL_NAMES])
    up = per_level("comparator", "delay_up_ns_cm{}", 1e-9)
    down = per_level("comparator", "delay_down_ns_cm{}", 1e-9)
    comparator = take("comparator", ["cal_centre_mv_cm0p9", "trim_step_mv"])
    stage = take("deadtime", ["dead_hs_to_ls_ns", "dead_ls_to_hs_ns", "delay_rise_ns",
                              "delay_fall_ns", "diode_drop_v"])
    switches = take("switches", ["r_hs", "r_ls"])
    drive = take("drive", ["e_cycle_pj"])
    slew = take("slew", ["rise_v_per_us", "fall_v_per_us"])
    classab = take("classab", ["amplitude_ma", "supply_step_ma", "ripple_rms_mv"])
    z_frequency, z_real, z_imag = output_impedance(folder)
    transfer_env, transfer_out = static_transfer(folder)
    values = {
        "vdd": vdd,
        "f3db": per_level("bandwidth", "f3db_mhz_out{}", 1e6),
        "transfer_env": transfer_env,
        "transfer_out": transfer_out,
        "slew_rise": slew["rise_v_per_us"] * 1e6,
        "slew_fall": slew["fall_v_per_us"] * 1e6,
        "z_frequency": z_frequency,
        "z_real": z_real,
        "z_imag": z_imag,
        "classab_iq": model.fit_classab(classab["supply_step_ma"] * 1e-3,
                                        classab["amplitude_ma"] * 1e-3),
        "noise_rms": take("noise", ["out_noise_uv"])["out_noise_uv"] * 1e-6,
        "sense_gain": per_level(zout, "sense_gain_mv_per_ma_out{}", 1.0),
        "sense_gain_ac": per_level(zout, "sense_gain_16mhz_mv_per_ma_out{}", 1.0),
        "sense_offset": per_level(zout, "sense_offset_mv_out{}", 1e-3),
        "sense_offset_cal": take(zout, ["sense_offset_cal_mv_out0p9"])[
            "sense_offset_cal_mv_out0p9"] * 1e-3,
        "window": per_level("comparator", "window_mv_cm{}", 1e-3),
        "centre": per_level("comparator", "centre_mv_cm{}", 1e-3),
        "cal_centre": comparator["cal_centre_mv_cm0p9"] * 1e-3,
        "trim_step": comparator["trim_step_mv"] * 1e-3,
        "comparator_delay": [(a + b) / 2 for a, b in zip(up, down)],
        "stage_delay_rise": stage["delay_rise_ns"] * 1e-9,
        "stage_delay_fall": stage["delay_fall_ns"] * 1e-9,
        "dead_high_to_low": stage["dead_hs_to_ls_ns"] * 1e-9,
        "dead_low_to_high": stage["dead_ls_to_hs_ns"] * 1e-9,
        "r_high": switches["r_hs"],
        "r_low": switches["r_ls"],
        "drive_energy": drive["e_cycle_pj"] * 1e-12,
        "diode_drop": stage["diode_drop_v"],
        "iq": take("idle", ["iq_ma"])["iq_ma"] * 1e-3,
    }
    return model.Parameters.from_dict(values)


def model_sine(params, seed):
    """The model on the sine deck's envelope at mid-scale code, over the same whole cycles."""
    time, envelope = envelopes.sine(SINE_STOP, 1e-9, start=SINE_START)
    result = model.simulate(params, time, envelope, code=model.MID_SCALE, seed=seed)
    fit = measure.tracking_error(result.time, result.target / 2, result.out, 2.0,
                                 post.SINE_PERIOD, post.SINE_CYCLES, MAX_DELAY)
    start = SINE_STOP - post.SINE_CYCLES * post.SINE_PERIOD
    return result, fit, result.efficiency(start)


def model_ofdm(params, seed):
    """The model on the OFDM-like envelope, calibrated, over the whole record and its second half."""
    time, envelope, lead = envelopes.ofdm(OFDM_RECORD, lead=OFDM_LEAD)
    result = model.simulate(params, time, envelope, seed=seed)
    half = OFDM_RECORD / 2
    whole = measure.tracking_error(result.time, result.target / 2, result.out, 2.0,
                                   half, 2, MAX_DELAY)
    second = measure.tracking_error(result.time, result.target / 2, result.out, 2.0,
                                    half, 1, MAX_DELAY)
    return result, whole, second, result.efficiency(time[lead])


def main():
    folder = blocks.environment()[2]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    found = transistor_runs(folder)
    params = parameters(found, vdd, folder)
    (folder / "parameters.json").write_text(json.dumps(params.to_dict(), indent=1) + "\n")

    sine, sine_fit, sine_efficiency = model_sine(params, seed)
    transistor = found["sine_code"]
    ofdm, whole, second, ofdm_efficiency = model_ofdm(params, seed)
    keep = slice(None, None, 10)
    np.savez_compressed(folder / "ofdm.npz", time=ofdm.time[keep], target=ofdm.target[keep],
                        out=ofdm.out[keep], linear=ofdm.linear_current[keep],
                        inductor=ofdm.inductor_current[keep])

    figures = {
        "ofdm_rms_mv": whole.rms_error * 1e3,
        "ofdm_delay_ns": whole.delay * 1e9,
        "ofdm_half_rms_mv": second.rms_error * 1e3,
        "ofdm_settling_mv": abs(whole.rms_error - second.rms_error) * 1e3,
        "ofdm_efficiency_pct": ofdm_efficiency * 100,
        "ofdm_switching_mhz": ofdm.switching_frequency(ofdm.time[0]) / 1e6,
        "trim_code": ofdm.code,
        "sine_model_efficiency_pct": sine_efficiency * 100,
        "sine_transistor_efficiency_pct": transistor["efficiency_pct"],
        "efficiency_gap_pts": abs(sine_efficiency * 100 - transistor["efficiency_pct"]),
        "efficiency_difference_pts": sine_efficiency * 100 - transistor["efficiency_pct"],
        "sine_model_rms_mv": sine_fit.rms_error * 1e3,
        "sine_transistor_rms_mv": transistor["rms_error_mv"],
        "sine_model_delay_ns": sine_fit.delay * 1e9,
        "sine_transistor_delay_ns": transistor["delay_ns"],
        "sine_model_switching_mhz": sine.switching_frequency(SINE_START) / 1e6,
        "l_eq_16mhz_nh_out0p9": found["zout"]["l_eq_nh_out0p9"],
        "triangle_ripple_model_mv": model.triangle_ripple(
            params, found["classab"]["amplitude_ma"] * 1e-3, TRIANGLE, 0.9) * 1e3,
        "triangle_ripple_transistor_mv": found["classab"]["ripple_rms_mv"],
        "classab_iq_ma": params.classab_iq * 1e3,
        "noise_uv": params.noise_rms * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, measure.MeasureError, model.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
