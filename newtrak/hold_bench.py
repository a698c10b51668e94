"""Phase margin of the hold servo, broken at the hold node inside the linear stage, and the
hold fingers' drain against out at each level.

The hold node is the servo amplifier's high-impedance output, so a voltage injection alone
would read the loop gain wrong. The fingers' gates are split off the node and the loop gain is
taken by Middlebrook's double injection (a voltage and then a current injected at the split),
which holds whatever the impedances on either side.
"""
import re
import sys
from pathlib import Path

import numpy as np

from newtrak import blocks, measure
from newtrak.post import read_table

DECK = "benches/hold.sp"
LEVELS = {"0p4": 0.2, "0p65": 0.325, "0p9": 0.45, "1p15": 0.575, "1p4": 0.7}
HOLD_NETS = ("hold", "xamp_hold")
SPLIT = "hold_gate"
MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)(.*)$", re.I)


def split_netlist(text):
    """Netlist with the hold fingers' gates moved to their own net and the injection
    sources placed between it and the hold node, and the name of the hold node."""
    lines = text.splitlines()
    gates = {m.group(3).lower() for line in lines if (m := MOS.match(line))}
    net = next((name for name in HOLD_NETS if name in gates), None)
    if net is None:
        raise blocks.BlockError("no transistor gate on the hold node in the netlist")
    out = []
    moved = 0
    placed = False
    for line in lines:
        match = MOS.match(line)
        if match and match.group(3).lower() == net:
            name, drain, _, source, body, model, rest = match.groups()
            line = f"{name} {drain} {SPLIT} {source} {body} {model}{rest}"
            moved += 1
        # the sources close the subcircuit whose fingers were moved
        if moved and not placed and re.match(r"^\s*\.ends\b", line, re.I):
            out += [f"vinject {SPLIT} {net} dc 0 ac 1", f"iinject 0 {net} dc 0 ac 0"]
            placed = True
        out.append(line)
    if not placed:
        raise blocks.BlockError("the hold node was not split")
    return "\n".join(out) + "\n", net


def finger_drain(text, net):
    """The net on the hold fingers' drains, which are the devices gated by the hold node.

    An extraction may name a finger's drain as its source, so the terminal that is not the
    body is taken.
    """
    drains = set()
    for line in text.splitlines():
        match = MOS.match(line)
        if match and match.group(3).lower() == net:
            drain, source, body = (match.group(i).lower() for i in (2, 4, 5))
            drains |= {drain, source} - {body}
    if len(drains) != 1:
        raise blocks.BlockError(f"the hold fingers' drains are on {sorted(drains) or 'no net'}, "
                                "not on one net")
    return drains.pop()


def control(instance, net, drain):
    """Two AC runs from one operating point: voltage injected, then current."""
    source = f"v.{instance}.vinject"
    current = f"i.{instance}.iinject"
    forward = f"v({instance}.{SPLIT})"
    back = f"v({instance}.{net})"
    return [
        "set num_threads=1",
        "op",
        'echo "out_v = $&v(out)"',
        f'echo "hd_v = $&v({instance}.{drain})"',
        "ac dec 100 10k 10g",
        f"let tv = -{back} / {forward}",
        "set voltage_plot = $curplot",
        f"alter @{source}[acmag] = 0",
        f"alter @{current}[acmag] = 1",
        "ac dec 100 10k 10g",
        # the current into the fingers' side passes the voltage source from the hold node
        f"let into_forward = -i({source})",
        "let ti = (1 - into_forward) / into_forward",
        "let tv = {$voltage_plot}.tv",
        "let loop = (tv * ti - 1) / (tv + ti + 2)",
        "let real_part = real(loop)",
        "let imaginary_part = imag(loop)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata hold_loop.dat real_part imaginary_part",
    ]


def main():
    figures = {}
    try:
        _, netlist, folder = blocks.environment()
        text, net = split_netlist(Path(netlist).read_text())
        drain = finger_drain(text, SPLIT)
        split = folder / "cells_split.spice"
        split.write_text(text)
        instance = "xlinear.xamp" if net == "hold" else "xlinear"
        for level, envelope in LEVELS.items():
            run = folder / f"out{level}"
            found = blocks.run(DECK, run, netlist=split,
                               control=[f"alter venv dc = {envelope}",
                                        *control(instance, net, drain)])
            levels = blocks.need(found, ["out_v", "hd_v"], DECK)
            out = levels["out_v"]
            if abs(out - 2 * envelope) > 0.05:
                raise blocks.BlockError(f"out {out:.3f} V at env {envelope} V, not 2 env")
            frequency, real, imaginary = read_table(run / "hold_loop.dat", 3).T
            crossings = measure.phase_margins(frequency, real + 1j * imaginary)
            figures[f"hold_out_v_out{level}"] = out
            figures[f"hold_hd_out_mv_out{level}"] = 1e3 * (levels["hd_v"] - out)
            figures[f"hold_pm_deg_out{level}"] = min(margin for _, margin in crossings)
            figures[f"hold_f_unity_mhz_out{level}"] = crossings[0][0] / 1e6
            figures[f"hold_gain_db_10khz_out{level}"] = 20 * np.log10(abs(real[0] + 1j * imaginary[0]))
    except (blocks.BlockError, measure.MeasureError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
