import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import reduce_extracted  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_parallel_fingers_merge_whichever_way_round():
    lines = reduce_extracted.reduce(CASE.read_text().splitlines())
    mos = [d for d in devices(lines) if "nfet" in d[5]]
    assert len(mos) == 2
    merged = next(d for d in mos if d[2] == "a")
    values = parameters(merged)
    assert float(values["nf"]) == 3
    assert float(values["w"]) == pytest.approx(12)
    assert float(values["l"]) == pytest.approx(0.15)
    # drains on out: 0.58 twice and, from the swapped finger, its source's 0.58
    drain_on_out = merged[1] == "out"
    assert float(values["ad" if drain_on_out else "as"]) == pytest.approx(3 * 0.58)
    assert float(values["as" if drain_on_out else "ad"]) == pytest.approx(3 * 1.16)


def test_other_length_stays_apart_and_dummies_go():
    lines = reduce_extracted.reduce(CASE.read_text().splitlines())
    names = [" ".join(d[1:5]) for d in devices(lines)]
    assert any(d[2] == "b" and parameters(d)["l"] == "0.3" for d in devices(lines))
    assert "vss vss vss vss" not in names
    assert not any("res_high_po" in " ".join(d) for d in devices(lines))
    assert any("cap_mim" in " ".join(d) for d in devices(lines))
    assert "C0 out vss 1.5e-14" in lines


def test_garbled_parameter_fails():
    text = CASE.read_text().replace("w=4 l=0.3", "w=four l=0.3")
    with pytest.raises(reduce_extracted.ReduceError):
        reduce_extracted.reduce(text.splitlines())


def test_missing_ends_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if line != ".ends")
    with pytest.raises(reduce_extracted.ReduceError):
        reduce_extracted.reduce(text.splitlines())


def test_mos_capacitor_fingers_merge_and_stay():
    # gate on one net, drain, source and body on the other, as Magic writes the decoupling
    lines = [
        ".subckt cell vdd vss",
        "X0 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.275k ps=16.01564k w=16 l=2",
        "X1 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=2",
        "C0 vdd vss 4.2e-12",
        ".ends",
    ]
    out = reduce_extracted.reduce(lines)
    mos = devices(out)
    assert len(mos) == 1
    assert mos[0][1:5] == ["vss", "vdd", "vss", "vss"]
    values = parameters(mos[0])
    assert float(values["nf"]) == 2
    assert float(values["w"]) == pytest.approx(32)
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(2.32 + 2275 + 4.64)
    assert "C0 vdd vss 4.2e-12" in out
