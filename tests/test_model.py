import json
import math

import numpy as np
import pytest

from newtrak import envelopes, measure, model

ENV_SWEEP = [0.2 + 0.025 * k for k in range(21)]

TYPICAL = {
    "vdd": 1.8, "f3db": [60e6, 60e6, 60e6], "slew_rise": 150e6, "slew_fall": 75e6,
    "transfer_env": ENV_SWEEP, "transfer_out": [2 * env for env in ENV_SWEEP],
    "classab_iq": 0.8e-3,
    "noise_rms": 0.0,
    "sense_gain": [5.6, 5.6, 6.4], "sense_gain_ac": [8.0, 8.0, 8.5], "sense_offset": [0.6e-3, 1.4e-3, 2.2e-3],
    "sense_offset_cal": 0.0,
    "window": [60e-3, 60e-3, 60e-3], "centre": [0.07e-3, 0.07e-3, 0.06e-3],
    "cal_centre": 0.15e-3, "trim_step": 1.6e-3,
    "comparator_delay": [2e-9, 2e-9, 2e-9],
    "stage_delay_rise": 1.8e-9, "stage_delay_fall": 0.5e-9,
    "dead_high_to_low": 1.6e-9, "dead_low_to_high": 1.4e-9,
    "r_high": 1.1, "r_low": 0.7, "drive_energy": 60e-12, "iq": 3.2e-3, "diode_drop": 0.7,
}


FREQUENCY = list(np.logspace(4, 9, 101))


def inductive(henry):
    """Impedance tables of a pure inductance at every level."""
    return {"z_frequency": FREQUENCY,
            "z_real": [[0.0] * len(FREQUENCY)] * 3,
            "z_imag": [[2 * math.pi * f * henry for f in FREQUENCY]] * 3}


TYPICAL.update(inductive(60e-9))


def params(**changes):
    values = dict(TYPICAL)
    values.update(changes)
    return model.Parameters.from_dict(values)


def dc(level, duration):
    time = np.array([0.0, duration])
    return time, np.full(2, level / 2)


def test_linear_only_dc_efficiency_in_closed_form():
    p = params()
    level = 0.9
    result = model.simulate(p, *dc(level, 2e-6), mode="linear")
    load = level / p.r_pa
    excess = model.classab_excess(load, p.classab_iq)
    expected = level * load / (p.vdd * (p.iq + excess))
    assert result.efficiency(1e-6) == pytest.approx(expected, rel=1e-3)


def test_high_side_held_gives_inductor_and_switch_losses_in_closed_form():
    p = params()
    level = 0.9
    result = model.simulate(p, *dc(level, 12e-6), hold_switch="high")
    current = (p.vdd - level) / (p.r_high + p.inductor_r)
    window = result.window(10e-6)
    assert result.inductor_current[window].mean() == pytest.approx(current, rel=1e-3)

    # the linear stage sinks what the PA does not take, and its pmos current falls below idle
    sunk = current - level / p.r_pa
    excess = model.classab_excess(-sunk, p.classab_iq)
    supply = p.vdd * (p.iq + excess + current)
    load = level ** 2 / p.r_pa
    assert result.efficiency(10e-6) == pytest.approx(load / supply, rel=1e-3)
    inductor_loss = p.inductor_r * current ** 2
    switch_loss = p.r_high * current ** 2
    linear_stage = p.vdd * (p.iq + excess) + level * sunk
    assert supply - load == pytest.approx(inductor_loss + switch_loss + linear_stage, rel=1e-3)


def test_sine_inside_the_bandwidth_lags_by_the_closed_loop_pole():
    p = params(f3db=[20e6] * 3)
    frequency = 1e6
    time = np.linspace(0, 6e-6, 6001)
    envelope = 0.45 + 0.01 * np.sin(2 * np.pi * frequency * time)
    result = model.simulate(p, time, envelope, mode="linear")
    fit = measure.tracking_error(result.time, result.target / 2, result.out, 2.0,
                                 1 / frequency, 3, 100e-9)
    # the pole's phase, and the PA's current through the 60 nH output gives L / R_pa more
    lag = math.atan(frequency / 20e6) / (2 * math.pi * frequency) + 60e-9 / p.r_pa
    assert fit.delay == pytest.approx(lag, rel=0.02)


def test_switching_frequency_at_dc_matches_the_window():
    # no delay, dead time or resistance, so the ripple is exactly the window
    p = params(comparator_delay=[0.0] * 3, stage_delay_rise=0.0, stage_delay_fall=0.0,
               dead_high_to_low=0.0, dead_low_to_high=0.0, r_high=0.0, r_low=0.0,
               inductor_r=0.0, **inductive(1e-12))
    for level in (0.4, 0.9, 1.4):
        result = model.simulate(p, *dc(level, 8e-6))
        window = p.window[0] / np.interp(level, model.LEVELS, p.sense_gain_ac)
        expected = level * (p.vdd - level) / (p.vdd * p.inductance * window)
        assert result.switching_frequency(3e-6) == pytest.approx(expected, rel=0.02)


def test_large_step_slews_at_the_set_rate():
    p = params(slew_rise=50e6, slew_fall=25e6)
    time = np.array([0.0, 1e-6, 1.0001e-6, 2e-6, 2.0001e-6, 3e-6])
    envelope = np.array([0.2, 0.2, 0.7, 0.7, 0.2, 0.2])
    result = model.simulate(p, time, envelope, mode="linear")
    rising = (result.time > 1.002e-6) & (result.time < 1.012e-6)
    falling = (result.time > 2.002e-6) & (result.time < 2.022e-6)
    slope_up = np.polyfit(result.time[rising], result.out[rising], 1)[0]
    slope_down = np.polyfit(result.time[falling], result.out[falling], 1)[0]
    assert slope_up == pytest.approx(50e6, rel=0.01)
    assert slope_down == pytest.approx(-25e6, rel=0.01)


def test_classab_fit_returns_the_law_it_was_given():
    step = float(np.mean(model.classab_excess(np.linspace(-8e-3, 8e-3, 2001), 0.8e-3)))
    assert model.fit_classab(step, 8e-3) == pytest.approx(0.8e-3, rel=1e-4)
    with pytest.raises(model.ParameterError):
        model.fit_classab(2.3e-3, 8e-3)
    with pytest.raises(model.ParameterError):
        model.fit_classab(-0.1e-3, 8e-3)


def test_classab_fit_takes_a_step_at_the_class_b_bound_as_class_b():
    assert model.fit_classab(2.0e-3, 8e-3) == model.CLASS_B_IQ
    assert model.fit_classab(2.1e-3, 8e-3) == model.CLASS_B_IQ
    assert model.fit_classab(1.9e-3, 8e-3) > 10 * model.CLASS_B_IQ


def test_ramp_current_through_an_inductive_output_gives_l_times_slope():
    p = params(**inductive(60e-9))
    step = 0.1e-9
    time = np.arange(0, 2e-6, step)
    current = np.where(time < 1e-6, 0.0, (time - 1e-6) * 0.4e6)
    voltage = model.through_impedance(p, current, np.full(time.size, 0.9), step)
    settled = (time > 1.1e-6) & (time < 1.9e-6)
    assert np.allclose(voltage[settled], 60e-9 * 0.4e6, rtol=0.02)
    assert abs(voltage[time < 0.9e-6]).max() < 1e-4


def test_triangle_through_an_inductance_gives_a_square_ripple():
    # a triangle of peak A has a slope of 4 A f, so an inductance makes a square wave of
    # amplitude L 4 A f, which is also its rms
    p = params(r_pa=1e9, **inductive(60e-9))
    assert model.triangle_ripple(p, 6e-3, 16e6, 0.9) == pytest.approx(60e-9 * 4 * 6e-3 * 16e6,
                                                                        rel=0.02)


def test_square_ripple_matches_the_inductive_estimate():
    # the plan's ripple estimate VDD sqrt(D (1 - D)) L_eq / L for a pure inductive output
    # the PA is left out, as it would shunt the ripple
    p = params(comparator_delay=[0.0] * 3, stage_delay_rise=0.0, stage_delay_fall=0.0,
               dead_high_to_low=0.0, dead_low_to_high=0.0, r_high=0.0, r_low=0.0,
               inductor_r=0.0, r_pa=1e9)
    level = 0.9
    result = model.simulate(p, *dc(level, 8e-6))
    ripple = result.out[result.window(3e-6)] - level
    duty = level / p.vdd
    expected = p.vdd * math.sqrt(duty * (1 - duty)) * 60e-9 / p.inductance
    assert np.std(ripple) == pytest.approx(expected, rel=0.03)


def test_calibration_picks_the_code_nearest_zero_offset():
    p = params(cal_centre=8.3e-3, sense_offset_cal=0.0)
    code = model.calibrate(p)
    assert abs(model.trip(p, code)) <= p.trim_step


@pytest.mark.parametrize("change", [
    {"f3db": None}, {"z_real": [[0.0] * 101] * 2}, {"iq": "3.2m"}, {"r_high": float("nan")},
    {"trim_step": -1.6e-3}, {"window": [60e-3, True, 60e-3]}, {"spare": 1.0},
    {"z_frequency": FREQUENCY[::-1]}, {"sense_gain_ac": [8.0, 0.0, 8.0]},
    {"diode_drop": None}, {"diode_drop": 0.0}, {"sense_offset_cal": None},
    {"sense_offset_cal": [0.0] * 3}, {"f3db": 60e6}, {"f3db": [60e6, 60e6]},
    {"f3db": [60e6, -1.0, 60e6]}, {"transfer_env": None}, {"transfer_out": None},
    {"transfer_out": [2 * env for env in ENV_SWEEP[:-1]]},
    {"transfer_env": ENV_SWEEP[::-1]}, {"transfer_env": ENV_SWEEP[2:], "transfer_out":
                                        [2 * env for env in ENV_SWEEP[2:]]},
    {"transfer_out": ENV_SWEEP}, {"transfer_out": [2 * env for env in ENV_SWEEP[:-1]] + [None]},
])
def test_missing_or_garbled_parameters_fail(change):
    values = dict(TYPICAL)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(model.ParameterError):
        model.Parameters.from_dict(values)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(TYPICAL)[:-5])
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


def test_ofdm_envelope_bandwidth_par_and_range():
    time, envelope, lead = envelopes.ofdm(80e-6)
    record = 2 * envelope[lead:]
    assert record.min() >= envelopes.OUT_LOW - 1e-9
    assert record.max() == pytest.approx(envelopes.OUT_HIGH)
    magnitude = record - envelopes.OUT_LOW
    assert envelopes.par_db(magnitude) == pytest.approx(envelopes.OFDM_PAR_DB, abs=0.05)
    assert envelopes.power_above(magnitude, envelopes.OFDM_RATE, envelopes.OFDM_BANDWIDTH) < 1e-6
    # most of the power lies in the upper half of the band, as for a 5 MHz multicarrier signal
    assert envelopes.power_above(magnitude, envelopes.OFDM_RATE, 0.5e6) > 0.5


def test_ofdm_envelope_is_repeatable():
    first = envelopes.ofdm(20e-6)[1]
    second = envelopes.ofdm(20e-6)[1]
    assert np.array_equal(first, second)


def test_static_transfer_sets_the_dc_output():
    # a stage that reads 1.957 env + 12 mV, as a low loop gain would leave it
    measured = [1.957 * env + 12e-3 for env in ENV_SWEEP]
    p = params(transfer_out=measured)
    for env in (0.2, 0.3125, 0.7):
        result = model.simulate(p, *dc(2 * env, 1e-6), mode="linear")
        settled = result.window(0.5e-6)
        assert result.out[settled].mean() == pytest.approx(1.957 * env + 12e-3, abs=1e-5)
        # the target stays 2 env, so the error shows in the tracking figures
        assert result.target[settled].mean() == pytest.approx(2 * env)


def test_bandwidth_is_taken_at_the_output_level():
    frequency = 1e6
    time = np.linspace(0, 6e-6, 6001)
    envelope = 0.3 + 0.005 * np.sin(2 * np.pi * frequency * time)
    for f3db in ([10e6, 10e6, 40e6], [40e6, 40e6, 10e6]):
        # out stays between 0.59 and 0.61 V, where the first two levels set the pole
        result = model.simulate(params(f3db=f3db), time, envelope, mode="linear")
        fit = measure.tracking_error(result.time, result.target / 2, result.out, 2.0,
                                     1 / frequency, 3, 100e-9)
        lag = math.atan(frequency / f3db[0]) / (2 * math.pi * frequency) + 60e-9 / 50.0
        assert fit.delay == pytest.approx(lag, rel=0.02)


def test_calibration_searches_on_the_sense_with_cal_high():
    # the circuit's search sees 0 V with the replicas dumped and picks 16; the sense with
    # them connected (1.18 mV) would have picked 15
    p = params(cal_centre=0.8e-3, trim_step=2.8e-3, sense_offset=[0.6e-3, 1.18e-3, 2.2e-3],
               sense_offset_cal=0.0)
    assert model.calibrate(p) == 16
    assert model.calibrate(params(cal_centre=0.8e-3, trim_step=2.8e-3,
                                  sense_offset_cal=1.18e-3)) == 15
