#!/usr/bin/env python3
"""Processor time of the last whole signoff run, by configuration and bench, into the README.

    python3 scripts/cpu_table.py [RUN_NAME]

Every ngspice run has one thread, so a run's processor time is taken as the time from its
command file to the end of its log. A command bench counts its own block runs, which it runs in
lanes, plus its time before the first and after the last of them. The totals of each
configuration come from the `time` lines that `make signoff` leaves in build/signoff.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- cpu:begin -->", "<!-- cpu:end -->"
TOTAL = re.compile(r"^(?P<name>\w+): (?P<wall>[0-9.]+) s, (?P<user>[0-9.]+) s user, "
                   r"(?P<system>[0-9.]+) s system$")


class TableError(RuntimeError):
    pass


def span(folder):
    """Start and end of the run whose files are in folder, from their modification times."""
    for log_name in ("run.log", "command.log"):
        log = folder / log_name
        start = next((folder / name for name in (log_name + ".cmd", "run.sp")
                      if (folder / name).is_file()), None)
        if start is not None and log.is_file():
            return start.stat().st_mtime, log.stat().st_mtime
    return None


def run_seconds(folder):
    own = span(folder)
    if own is None:
        raise TableError(f"{folder} has no run files")
    children = [found for child in sorted(folder.iterdir()) if child.is_dir()
                if (found := span(child)) is not None]
    if not children:
        return own[1] - own[0]
    first = min(start for start, _ in children)
    last = max(end for _, end in children)
    inside = sum(end - start for start, end in children)
    return max(first - own[0], 0.0) + inside + max(own[1] - last, 0.0)


def bench_rows(config):
    rows = []
    for phase in ("spec", "faults"):
        base = ROOT / "build" / "signoff" / config / phase
        if not base.is_dir():
            continue
        for bench in sorted(p for p in base.iterdir() if p.is_dir()):
            runs = sorted({p.parent for name in ("run.log", "command.log")
                           for p in bench.rglob(name)
                           if span(p.parent) is not None and span(p.parent.parent) is None})
            if not runs:
                continue
            seconds = [run_seconds(folder) for folder in runs]
            rows.append((phase, bench.name, len(runs), sum(seconds) / 60, max(seconds) / 60))
    return rows


def totals(config):
    path = ROOT / "build" / "signoff" / f"{config}.time"
    if not path.is_file():
        raise TableError(f"{path} is missing: run make signoff")
    for line in path.read_text().splitlines():
        found = TOTAL.match(line.strip())
        if found:
            return (float(found["wall"]) / 60,
                    (float(found["user"]) + float(found["system"])) / 60)
    raise TableError(f"{path} holds no time line")


def table(configs, run_name):
    lines = [f"Processor time of {run_name}, from `python3 scripts/cpu_table.py`.", "",
             "| Configuration | Phase | Bench | Runs | Processor-minutes | Longest run (min) |",
             "| --- | --- | --- | --- | --- | --- |"]
    summary = []
    for config in configs:
        wall, processor = totals(config)
        summary.append(f"- {config}: {wall:.1f} minutes of wall time and {processor:.1f} "
                       "processor-minutes in all")
        for phase, bench, count, minutes, longest in bench_rows(config):
            lines.append(f"| {config} | {phase} | {bench} | {count} | {minutes:.1f} | "
                         f"{longest:.1f} |")
    return "\n".join(lines + [""] + summary)


def main(argv):
    run_name = argv[1] if len(argv) > 1 else "the last whole run"
    configs = sorted(p.stem for p in (ROOT / "signoff").glob("*.toml")
                     if not p.name.endswith(".limits.toml"))
    try:
        text = table(configs, run_name)
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    readme = ROOT / "README.md"
    content = readme.read_text()
    if BEGIN not in content or END not in content:
        print("cpu_table: README.md has no cpu markers", file=sys.stderr)
        return 1
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + text + "\n" + END + tail)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
