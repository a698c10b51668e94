import numpy as np
import pytest

from newtrak import measure, post

PERIOD = 1e-6


def sine_record(delay=8e-9, gain=2.0, ripple=0.0, points=60000, seed=3):
    rng = np.random.default_rng(seed)
    time = np.sort(rng.uniform(0, 5e-6, points))
    time = np.unique(np.concatenate(([0.0], time, [5e-6])))
    envelope = 0.45 + 0.25 * np.sin(2 * np.pi * time / PERIOD)
    delayed = 0.45 + 0.25 * np.sin(2 * np.pi * (time - delay) / PERIOD)
    square = ripple * np.sign(np.sin(2 * np.pi * 16e6 * time))
    return time, envelope, gain * delayed + square


def fit(time, envelope, output):
    return measure.tracking_error(time, envelope, output, 2.0, PERIOD, 2, 100e-9)


def test_delay_and_ripple_are_found():
    result = fit(*sine_record(delay=8e-9, ripple=0.010))
    assert result.delay == pytest.approx(8e-9, abs=0.3e-9)
    assert result.rms_error == pytest.approx(0.010, rel=0.05)


def test_leading_output_gives_negative_delay():
    result = fit(*sine_record(delay=-5e-9))
    assert result.delay == pytest.approx(-5e-9, abs=0.3e-9)
    assert result.rms_error < 0.5e-3


def test_gain_error_is_counted():
    time, envelope, _ = sine_record(delay=0.0)
    result = fit(time, envelope, 2.04 * envelope)
    expected = 0.04 * np.sqrt(0.45**2 + 0.25**2 / 2)
    assert result.rms_error == pytest.approx(expected, rel=0.02)
    assert abs(result.delay) < 0.5e-9


def test_output_at_unity_gain_fails_by_far():
    time, envelope, _ = sine_record(delay=0.0)
    assert fit(time, envelope, envelope).rms_error > 0.3


def test_short_record_fails():
    time, envelope, output = sine_record()
    keep = time < 1.5e-6
    with pytest.raises(measure.MeasureError):
        fit(time[keep], envelope[keep], output[keep])


def test_efficiency_known_answer():
    time = np.unique(np.concatenate((np.linspace(0, 3e-6, 3001), np.linspace(1.1e-6, 1.2e-6, 500))))
    phase = 2 * np.pi * time / PERIOD
    supply_v = np.full_like(time, 1.8)
    supply_i = 0.020 + 0.005 * np.sin(phase)
    load_v = 1.0 + 0.4 * np.sin(phase)
    load_i = load_v / 50.0
    ratio, supply = measure.efficiency(time, supply_v, supply_i, load_v, load_i, PERIOD, 2)
    assert supply == pytest.approx(0.036, rel=1e-3)
    assert ratio == pytest.approx((1.0 + 0.08) / 50.0 / 0.036, rel=1e-3)


def test_efficiency_swapped_arguments_differ():
    time = np.linspace(0, 3e-6, 3001)
    volts = np.full_like(time, 1.8)
    ratio, _ = measure.efficiency(time, volts, np.full_like(time, 0.02), 0.5 * volts,
                                  np.full_like(time, 0.02), PERIOD, 2)
    swapped, _ = measure.efficiency(time, 0.5 * volts, np.full_like(time, 0.02), volts,
                                    np.full_like(time, 0.02), PERIOD, 2)
    assert ratio == pytest.approx(0.5)
    assert swapped == pytest.approx(2.0)


def test_bad_series_fail():
    time = np.linspace(0, 3e-6, 100)
    good = np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(time[::-1], good, good, good, good, PERIOD, 2)
    bad = good.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.efficiency(time, good, bad, good, good, PERIOD, 2)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(time, good, good[:-1], good, good, PERIOD, 2)


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_pole():
    frequency = np.logspace(3, 10, 3501)
    loop = two_pole(frequency, 1000.0, 1e5, 100e6)
    crossings = measure.phase_margins(frequency, loop)
    assert len(crossings) == 1
    # analytic crossing of the two-pole loop
    f = crossings[0][0]
    assert abs(two_pole(f, 1000.0, 1e5, 100e6)) == pytest.approx(1.0, rel=0.01)
    expected = 180 - np.degrees(np.arctan(f / 1e5) + np.arctan(f / 100e6))
    assert crossings[0][1] == pytest.approx(expected, abs=0.2)


def piecewise_loop(margins):
    """Loop gain crossing unity three times, with the given margins in frequency order."""
    frequency = np.logspace(6, 9, 3001)
    knots_f = [1e6, 20e6, 40e6, 60e6, 80e6, 1e9]
    knots_db = [20, 0.0, -5, 3, -20, -60]
    crossing_f = [20e6, 40e6 * 1.5 ** (5 / 8), 60e6 * (4 / 3) ** (3 / 23)]
    magnitude = np.interp(np.log(frequency), np.log(knots_f), knots_db)
    phase = np.interp(np.log(frequency), np.log(crossing_f), [m - 180 for m in margins])
    return frequency, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(60, 40, 70), (40, 60, 70), (70, 60, 40)])
def test_worst_margin_in_any_order(tmp_path, margins):
    frequency, loop = piecewise_loop(margins)
    crossings = measure.phase_margins(frequency, loop)
    assert len(crossings) == 3
    np.savetxt(tmp_path / "loop.dat", np.column_stack((frequency, loop.real, loop.imag)),
               header="frequency real imag", comments="")
    assert post.stability(tmp_path)["pm_deg"] == pytest.approx(min(margins), abs=1.0)


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margins(frequency, np.full(frequency.shape, 10.0 + 0j))


def test_bandwidth_single_pole():
    frequency = np.logspace(4, 10, 3001)
    response = 2.0 / (1 + 1j * frequency / 15e6)
    assert measure.bandwidth_3db(frequency, response) == pytest.approx(15e6, rel=0.01)


def test_bandwidth_peaking_is_not_taken_for_the_corner():
    frequency = np.logspace(4, 10, 3001)
    s = 1j * frequency / 30e6
    response = 2.0 / (1 + 0.4 * s + s * s)
    corner = measure.bandwidth_3db(frequency, response)
    assert 30e6 < corner < 60e6


def test_table_reader_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.read_table(tmp_path / "none.dat", 3)
    (tmp_path / "short.dat").write_text("a b\n1 2\n")
    with pytest.raises(measure.MeasureError):
        post.read_table(tmp_path / "short.dat", 3)
    (tmp_path / "text.dat").write_text("a b c\n1 2 x\n")
    with pytest.raises(measure.MeasureError):
        post.read_table(tmp_path / "text.dat", 3)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(measure.MeasureError):
        post.read_table(tmp_path / "empty.dat", 3)


def test_post_exit_codes(tmp_path, capsys):
    assert post.main(["post", "sine", str(tmp_path)]) == 1
    assert post.main(["post", "nothing", str(tmp_path)]) == 2


def test_post_sine_end_to_end(tmp_path, capsys):
    time, envelope, output = sine_record(delay=6e-9, ripple=0.012, points=20000)
    supply_v = np.full_like(time, 1.8)
    supply_i = np.full_like(time, 0.02)
    load_i = output / 50.0
    np.savetxt(tmp_path / "sine.dat",
               np.column_stack((time, envelope, output, supply_v, supply_i, load_i)),
               header="time env out vdd isupply iload", comments="")
    assert post.main(["post", "sine", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_ns"]) == pytest.approx(6.0, abs=0.3)
    assert float(printed["rms_error_mv"]) == pytest.approx(12.0, rel=0.05)
    load = np.mean(output**2) / 50.0
    assert float(printed["efficiency_pct"]) == pytest.approx(100 * load / 0.036, rel=0.03)


def switching_record(offset, level=0.9, frequency=12e6, ripple=20e-3, start=0.0, stop=3e-6,
                     seed=5, step=0.1e-9):
    """Switch node, PA and inductor currents whose stage current averages `offset` over
    whole cycles. Samples crowd into the first half of the high-side phase, so an unweighted
    mean is wrong."""
    duty = level / 1.8
    rng = np.random.default_rng(seed)
    base = np.arange(start, stop, step)
    extra = rng.uniform(start, stop, 40000)
    extra = extra[((extra - start) * frequency) % 1.0 < duty / 2]
    time = np.unique(np.concatenate((base, extra, [stop])))
    phase = ((time - start) * frequency) % 1.0
    load = np.full_like(time, level / 50.0)
    mean_inductor = load[0] - offset
    rising = mean_inductor - ripple / 2 + ripple * phase / duty
    falling = mean_inductor + ripple / 2 - ripple * (phase - duty) / (1 - duty)
    inductor = np.where(phase < duty, rising, falling)
    edge = 0.1e-9 * frequency
    lx = 1.8 * np.clip(np.minimum(phase / edge, (duty - phase) / edge + 1), 0, 1)
    return time, load, inductor, lx


def test_cycle_mean_known_answer():
    time, load, inductor, lx = switching_record(-0.38e-3)
    stage = load - inductor
    mean, cycles = measure.cycle_mean(time, stage, lx, 0.9, 0.13e-6, 2.91e-6)
    assert mean == pytest.approx(-0.38e-3, abs=5e-6)
    assert cycles == 32
    # a plain sample mean is pulled toward the crowded phase, which the test relies on
    inside = (time >= 0.13e-6) & (time <= 2.91e-6)
    assert abs(stage[inside].mean() - -0.38e-3) > 1e-3


def test_cycle_mean_sign_follows_the_stage():
    time, load, inductor, lx = switching_record(0.62e-3)
    sourcing, _ = measure.cycle_mean(time, load - inductor, lx, 0.9, 0.0, 3e-6)
    sinking, _ = measure.cycle_mean(time, inductor - load, lx, 0.9, 0.0, 3e-6)
    assert sourcing == pytest.approx(0.62e-3, abs=5e-6)
    assert sinking == pytest.approx(-0.62e-3, abs=5e-6)


def test_cycle_mean_fails_without_enough_cycles_or_record():
    time, load, inductor, lx = switching_record(0.0)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, load - inductor, lx, 0.9, 1e-6, 1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, load - inductor, lx, 0.9, 2e-6, 4e-6)
    bad = load.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, bad - inductor, lx, 0.9, 0.0, 3e-6)


def test_cycle_mean_with_the_high_side_held_on():
    # no switching, so the mean runs over the whole window: a ramp from 1 to 2 mA
    time = np.unique(np.concatenate((np.linspace(0, 3e-6, 301), np.linspace(1e-6, 1.1e-6, 500))))
    current = 1e-3 + 1e-3 * time / 3e-6
    mean, cycles = measure.cycle_mean(time, current, np.full_like(time, 1.58), 0.81, 0.0, 3e-6)
    assert cycles == 0
    assert mean == pytest.approx(1.5e-3, rel=1e-6)


HOLD_MEANS = {"0p4": -0.38e-3, "0p9": 0.31e-3, "1p4": -0.05e-3}


def tracking_tables(folder, means=HOLD_MEANS, env_error=0.0):
    """hold.dat of the tracking bench: env at 0.45 V up to post.HOLD_START, then holds whose
    stage currents average `means`."""
    time = np.linspace(0.0, post.HOLD_START, 2000)
    holds = [[time, np.full_like(time, 0.45), np.full_like(time, 0.018),
              np.full_like(time, 0.018), np.zeros_like(time), np.full_like(time, 1.8)]]
    for index, (name, env) in enumerate(post.HOLD_LEVELS.items()):
        start = post.HOLD_START + index * post.HOLD_TIME
        t, load, inductor, lx = switching_record(means[name], level=2 * env,
                                                 start=start, stop=start + post.HOLD_TIME,
                                                 seed=index, step=0.5e-9)
        keep = t > start
        t, load, inductor, lx = t[keep], load[keep], inductor[keep], lx[keep]
        level = np.full_like(t, env + env_error)
        holds.append([t, level, load, inductor, lx, np.full_like(t, 1.8)])
    hold_table = np.concatenate([np.column_stack(c) for c in holds])
    np.savetxt(folder / "hold.dat", hold_table,
               header="time env iload i(linductor) lx vdd", comments="")


def test_post_tracking_known_means(tmp_path, capsys):
    tracking_tables(tmp_path)
    assert post.main(["post", "tracking", str(tmp_path)]) == 0
    printed = {k: float(v) for k, v in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    for name, mean in HOLD_MEANS.items():
        assert printed[f"mean_stage_ma_out{name}"] == pytest.approx(mean * 1e3, abs=0.01)
    assert printed["mean_stage_ma"] == pytest.approx(-0.38, abs=0.01)


def test_post_tracking_missing_or_garbled_holds_fail(tmp_path, capsys):
    tracking_tables(tmp_path)
    (tmp_path / "hold.dat").unlink()
    assert post.main(["post", "tracking", str(tmp_path)]) == 1

    tracking_tables(tmp_path, env_error=5e-3)
    assert post.main(["post", "tracking", str(tmp_path)]) == 1

    tracking_tables(tmp_path)
    lines = (tmp_path / "hold.dat").read_text().splitlines()
    (tmp_path / "hold.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert post.main(["post", "tracking", str(tmp_path)]) == 1

    tracking_tables(tmp_path)
    lines[5] = lines[5].replace(lines[5].split()[2], "x")
    (tmp_path / "hold.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["post", "tracking", str(tmp_path)]) == 1


def rails_record(ripples, ring=250e6, switching=30e6, step=0.05e-9, board_level=1.8):
    """Supply bench record whose rails ring with a known peak to peak in each segment."""
    stop = max(end for _, end in post.SUPPLY_SEGMENTS.values())
    time = np.arange(0.0, stop + step, step)
    rail = np.full_like(time, board_level)
    power_rail = np.full_like(time, board_level)
    for (start, end), (vdd_pp, pvdd_pp) in zip(post.SUPPLY_SEGMENTS.values(), ripples):
        inside = (time >= start) & (time < end)
        wave = np.sin(2 * np.pi * ring * time[inside])
        wave /= wave.max() - wave.min()
        rail[inside] += vdd_pp * wave
        power_rail[inside] += pvdd_pp * wave
    lx = board_level * (np.sin(2 * np.pi * switching * time) > 0)
    board = np.full_like(time, board_level)
    return time, board, rail, power_rail, lx


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_supply_ripple_known_worst_in_any_order(order):
    pairs = [(0.004, 0.120), (0.006, 0.250), (0.012, 0.180), (0.002, 0.090)]
    ripples = [pairs[index] for index in order]
    figures = post.supply_ripple(*rails_record(ripples))
    assert figures["vdd_ripple_mv"] == pytest.approx(12.0, rel=0.02)
    assert figures["pvdd_ripple_mv"] == pytest.approx(250.0, rel=0.02)
    for name, (vdd_pp, pvdd_pp) in zip(post.SUPPLY_SEGMENTS, ripples):
        assert figures[f"vdd_ripple_mv_{name}"] == pytest.approx(1e3 * vdd_pp, rel=0.02)
        assert figures[f"pvdd_ripple_mv_{name}"] == pytest.approx(1e3 * pvdd_pp, rel=0.02)
    assert figures["pvdd_over_supply_mv"] == pytest.approx(125.0, rel=0.02)
    assert figures["pvdd_max_v"] == pytest.approx(1.925, abs=0.003)


def test_supply_without_pins_or_switching_fails():
    time, board, rail, power_rail, lx = rails_record([(0.004, 0.1)] * 4)
    with pytest.raises(measure.MeasureError, match="pins"):
        post.supply_ripple(time, board, board.copy(), power_rail, lx)
    with pytest.raises(measure.MeasureError, match="not running"):
        post.supply_ripple(time, board, rail, power_rail, np.zeros_like(time))
    short = time < 7e-6
    with pytest.raises(measure.MeasureError, match="ends before"):
        post.supply_ripple(time[short], board[short], rail[short], power_rail[short], lx[short])


def test_post_supply_end_to_end(tmp_path, capsys):
    time, board, rail, power_rail, lx = rails_record([(0.004, 0.2)] * 4)
    env = np.full_like(time, 0.45)
    shift = 0.03 * np.sin(2 * np.pi * 250e6 * time)
    np.savetxt(tmp_path / "supply.dat",
               np.column_stack((time, board, rail, power_rail, env, 2 * env, lx, shift)),
               header="time board rail power_rail env out lx ground_shift", comments="")
    assert post.main(["post", "supply", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pvdd_ripple_mv"]) == pytest.approx(200.0, rel=0.02)
    assert float(printed["ground_bounce_mv"]) == pytest.approx(30.0, rel=0.02)
