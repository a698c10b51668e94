"""Write the datasheet's tables of characteristics from a signoff run.

    python3 scripts/datasheet_table.py RUN_NAME [doc/datasheet.rst]

Reads spec/values.csv of build/signoff/newtrak and build/signoff/linear_stage, the rows'
limits from signoff/*.limits.toml and the supply rows of signoff/newtrak.toml, the model bench's printed figures from its run folders,
and signoff/pending, and replaces the text between the two marker comments of the datasheet.
"""
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. generated tables begin"
END = ".. generated tables end"

SOURCES = {
    "model": "model, parameters from block runs with the extracted linear stage and bias",
    "logic": "RTL in Icarus, comparator figures from its transistors at tt",
    "reset": "RTL in Icarus",
    "flow": "OpenROAD flow, sky130_fd_sc_hd",
    "supply": "extracted linear stage and bias, other blocks schematic; project row, pins of "
              "1 nH and 50 mohm",
}
MIXED = "extracted linear stage and bias, other blocks schematic"
PROJECT_BENCHES = {"supply"}
DRAWN = "extracted linear stage (signoff/linear_stage.toml)"

MODEL_FIGURES = [
    ("noise_uv", "Output noise, 1 kHz to 10 MHz, out 0.9 V, estimate from .noise", "uV"),
    ("ofdm_switching_mhz", "Mean switching frequency on the OFDM-like envelope", "MHz"),
    ("trim_code", "Trim code the model's search selects", ""),
    ("sine_model_efficiency_pct", "Efficiency, 1 MHz sine at mid-scale code (model)", "%"),
    ("sine_transistor_efficiency_pct", "Efficiency, 1 MHz sine at mid-scale code (transistors)",
     "%"),
    ("sine_model_rms_mv", "RMS tracking error, 1 MHz sine at mid-scale code (model)", "mV"),
    ("sine_transistor_rms_mv",
     "RMS tracking error, 1 MHz sine at mid-scale code (transistors)", "mV"),
    ("l_eq_16mhz_nh_out0p9", "Closed-loop output inductance at 16 MHz, out 0.9 V (zout)", "nH"),
    ("triangle_ripple_model_mv", "Ripple of a 16 MHz, 8 mA triangle at out 0.9 V (model)", "mV"),
    ("triangle_ripple_transistor_mv",
     "Ripple of a 16 MHz, 8 mA triangle at out 0.9 V (transistors)", "mV"),
    ("classab_iq_ma", "I_ab of the class-AB supply law", "mA"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def limits():
    rows = {}
    for config in ("newtrak", "linear_stage"):
        path = ROOT / "signoff" / f"{config}.limits.toml"
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = dict(row, config=config)
    # the project's own rows that the specification does not hold
    for row in tomllib.loads((ROOT / "signoff" / "newtrak.toml").read_text()).get("spec", []):
        if row["figure"].split(".")[0] in PROJECT_BENCHES:
            rows[row["name"]] = dict(row, config="newtrak")
    return rows


def values(config):
    path = ROOT / "build" / "signoff" / config / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run signoff first")
    found = {}
    with path.open() as table:
        for entry in csv.DictReader(table):
            found.setdefault(entry["row"], []).append(entry)
    return found


def pending():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def source(row):
    if row["config"] == "linear_stage":
        return DRAWN
    return SOURCES.get(row["figure"].split(".")[0], MIXED)


def conditions(row):
    if row["figure"].split(".")[0] in ("logic", "reset", "flow"):
        return "one run, no analog corner"
    parts = []
    if "corners" in row:
        parts.append(", ".join(row["corners"]) + " only")
    for name, points in row.get("at", {}).items():
        points = points if isinstance(points, list) else [points]
        parts.append(f"{name} = " + ", ".join(str(p) for p in points))
    if "samples" in row:
        parts.append(f"{row['samples']} seeds a corner")
    return "; ".join(parts) if parts else "all corners"


def limit(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "printed"
    text = []
    if "min" in row:
        text.append(f">= {row['min']}")
    if "max" in row:
        text.append(f"<= {row['max']}")
    return " and ".join(text) + (" (stretch)" if row.get("stretch") else "")


def list_table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header] + body:
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def characteristics(rows, measured, reasons):
    body = []
    for name, row in rows.items():
        entries = measured.get(name, [])
        numbers = [float(e["value"]) for e in entries if e["value"] not in ("", None)]
        typical = [float(e["value"]) for e in entries
                   if e["value"] and e["where"].split()[0] == "tt"]
        if numbers:
            cells = [number(min(numbers)),
                     number(statistics.median(typical)) if typical else "",
                     number(max(numbers))]
        else:
            key = next((k for k in reasons if k.endswith(f":spec:{name}")), None)
            cells = ["", "", "", ]
            cells[1] = "not measured" + (f": {reasons[key]}" if key else "")
        body.append([row.get("about", name), conditions(row), *cells, row.get("unit", ""),
                     limit(row), source(row)])
    return body


def model_figures():
    runs = sorted((ROOT / "build/signoff/newtrak/spec/model").glob("*"))
    printed = {}
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            continue
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                printed.setdefault(match.group(1), {})[run.name] = float(match.group(2))
    body = []
    for name, about, unit in MODEL_FIGURES:
        corners = printed.get(name, {})
        if not corners:
            body.append([about, "", "not printed", "", unit])
            continue
        body.append([about, number(min(corners.values())), number(corners.get("tt", float("nan"))),
                     number(max(corners.values())), unit])
    return body


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[1]
    target = ROOT / (argv[2] if len(argv) == 3 else "doc/datasheet.rst")
    rows = limits()
    measured = values("newtrak")
    measured.update(values("linear_stage"))
    reasons = pending()

    text = [BEGIN, "", f".. generated by scripts/datasheet_table.py from {run}; do not edit", ""]
    text += list_table(
        "Electrical characteristics over the corners",
        ["Parameter", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Source"],
        characteristics(rows, measured, reasons), "30 14 7 7 7 5 10 20")
    text += [""]
    text += list_table(
        "Figures of the model bench over the corners",
        ["Figure", "Min", "tt", "Max", "Unit"], model_figures(), "50 10 10 10 8")
    text += ["", f"Run: {run}.", "", END]

    document = target.read_text()
    start, stop = document.find(BEGIN), document.find(END)
    if start < 0 or stop < 0:
        raise SystemExit(f"{target} lacks the markers {BEGIN!r} and {END!r}")
    target.write_text(document[:start] + "\n".join(text) + document[stop + len(END):])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
