import numpy as np
import pytest

from newtrak import blocks, measure, model, model_bench, post

FREQUENCY = np.logspace(6, 9, 61)
ENV_SWEEP = np.arange(21) * 0.025 + 0.2
POLES = {0.2: 52e6, 0.45: 61e6, 0.7: 44e6}

FIGURES = {
    "benches/deadtime.sp": {
        "dead_hs_to_ls_ns": 1.5, "dead_ls_to_hs_ns": 1.3, "delay_rise_ns": 1.8,
        "delay_fall_ns": 0.5, "diode_drop_v": 0.62},
    "benches/switches.sp": {"r_hs": 1.2, "r_ls": 0.8},
    "benches/drive.sp": {"e_cycle_pj": 60.0},
    "benches/zout.sp": {
        **{f"l_eq_nh_out{level}": 60.0 for level in model_bench.LEVEL_NAMES},
        **{f"sense_gain_mv_per_ma_out{level}": 9.8 for level in model_bench.LEVEL_NAMES},
        **{f"sense_gain_16mhz_mv_per_ma_out{level}": 10.1 for level in model_bench.LEVEL_NAMES},
        **{f"sense_offset_mv_out{level}": 1.2 for level in model_bench.LEVEL_NAMES},
        "sense_offset_cal_mv_out0p9": -0.01},
    "benches/slew.sp": {"rise_v_per_us": 150.0, "fall_v_per_us": 80.0},
    "benches/transfer.sp": {"static_error_mv": 3.0},
    "benches/classab.sp": {"amplitude_ma": 8.0, "supply_step_ma": 1.5, "ripple_rms_mv": 12.0},
    "benches/noise.sp": {"out_noise_uv": 300.0},
    "benches/comparator.sp": {
        **{f"delay_up_ns_cm{level}": 2.0 for level in model_bench.LEVEL_NAMES},
        **{f"delay_down_ns_cm{level}": 2.2 for level in model_bench.LEVEL_NAMES},
        **{f"window_mv_cm{level}": 32.0 for level in model_bench.LEVEL_NAMES},
        **{f"centre_mv_cm{level}": 0.1 for level in model_bench.LEVEL_NAMES},
        "cal_centre_mv_cm0p9": 0.2, "trim_step_mv": 1.6},
    "benches/idle.sp": {"iq_ma": 3.2},
    "benches/sine_code.sp": {},
    "benches/bandwidth.sp": {},
}


def transfer_rows():
    return np.column_stack((ENV_SWEEP, 1.96 * ENV_SWEEP + 0.01))


class FakeBlocks:
    """Stands in for the transistor runs: writes each deck's tables and returns its figures."""

    def __init__(self, drop=(), transfer=None, gains=None):
        self.drop = set(drop)
        self.gains = gains or {}
        self.transfer = transfer_rows() if transfer is None else transfer
        self.bandwidth_levels = []

    def __call__(self, deck, folder, params=None, control=None):
        folder.mkdir(parents=True, exist_ok=True)
        if deck == "benches/zout.sp":
            assert control == ["set no_device_names"]
            for level in model_bench.LEVEL_NAMES:
                z = 2j * np.pi * FREQUENCY * 60e-9 + 0.5
                np.savetxt(folder / f"zout_out{level}",
                           np.column_stack((FREQUENCY, z.real, z.imag)),
                           header="frequency z_real z_imag", comments="")
        if deck == "benches/bandwidth.sp":
            envelope = params["venv"]
            assert control == [f"alter iassist dc = {2 * envelope / 50:.6g}"]
            self.bandwidth_levels.append(envelope)
            frequency = np.logspace(4, 9, 501)
            response = self.gains.get(envelope, 2.0) / (1 + 1j * frequency / POLES[envelope])
            np.savetxt(folder / "response.dat",
                       np.column_stack((frequency, response.real, response.imag)),
                       header="frequency real imaginary", comments="")
        if deck == "benches/transfer.sp" and self.transfer is not False:
            np.savetxt(folder / "transfer_idle.dat", self.transfer, header="env out",
                       comments="")
        return {name: value for name, value in FIGURES[deck].items() if name not in self.drop}


@pytest.fixture
def fake(monkeypatch):
    def install(**keywords):
        runner = FakeBlocks(**keywords)
        monkeypatch.setattr(model_bench, "_run", runner)
        monkeypatch.setattr(post, "sine", lambda folder: {"efficiency_pct": 60.0})
        return runner
    return install


def parameters(folder):
    found = model_bench.transistor_runs(folder)
    return model_bench.parameters(found, 1.8, folder)


def test_parameters_from_the_blocks(tmp_path, fake):
    runner = fake()
    p = parameters(tmp_path)
    assert sorted(runner.bandwidth_levels) == [0.2, 0.45, 0.7]
    assert p.f3db == pytest.approx([POLES[0.2], POLES[0.45], POLES[0.7]], rel=0.01)
    assert p.diode_drop == pytest.approx(0.62)
    assert p.sense_offset_cal == pytest.approx(-0.01e-3)
    assert p.sense_gain == pytest.approx([9.8] * 3)
    assert p.transfer_env == pytest.approx(list(ENV_SWEEP))
    assert p.transfer_out == pytest.approx(list(1.96 * ENV_SWEEP + 0.01))
    assert float(p.transfer(0.45)) == pytest.approx(1.96 * 0.45 + 0.01)


@pytest.mark.parametrize("missing", ["diode_drop_v", "r_hs", "e_cycle_pj",
                                     "sense_offset_cal_mv_out0p9",
                                     "sense_gain_mv_per_ma_out1p4"])
def test_missing_block_figure_fails(tmp_path, fake, missing):
    fake(drop=[missing])
    with pytest.raises(blocks.BlockError):
        parameters(tmp_path)


def test_missing_transfer_table_fails(tmp_path, fake):
    fake(transfer=False)
    with pytest.raises(measure.MeasureError):
        parameters(tmp_path)


@pytest.mark.parametrize("table", [
    np.column_stack((ENV_SWEEP, 2 * ENV_SWEEP, ENV_SWEEP)),
    transfer_rows()[:, ::-1],
    transfer_rows()[::-1],
    transfer_rows()[:10],
    transfer_rows() * [1.0, 1e3],
])
def test_garbled_transfer_table_fails(tmp_path, fake, table):
    fake(transfer=table)
    with pytest.raises((measure.MeasureError, model.ParameterError)):
        parameters(tmp_path)


def test_unreadable_transfer_table_fails(tmp_path, fake):
    fake()
    found = model_bench.transistor_runs(tmp_path)
    table = tmp_path / "transfer" / "transfer_idle.dat"
    lines = table.read_text().splitlines()
    lines[3] = lines[3].split()[0] + " 0.45.1"
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model_bench.parameters(found, 1.8, tmp_path)


def test_bandwidth_out_of_regulation_fails(tmp_path, fake):
    # at 1.4 V from 1.62 V the stage cannot source the PA's 28 mA and its gain collapses
    fake(gains={0.7: 0.39})
    with pytest.raises(blocks.BlockError):
        parameters(tmp_path)
    fake(gains={0.7: 1.94})
    assert parameters(tmp_path).f3db[2] == pytest.approx(POLES[0.7], rel=0.01)
