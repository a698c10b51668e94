"""Block simulations inside a command bench.

A bench deck is rewritten the way signoff runs it: the corner header and the cells' netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) take the place of the deck's own cell files, other
includes are inlined, and the figures it prints as `name = value` are read back.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|failed to load|unknown subckt",
                   re.I)


class BlockError(RuntimeError):
    pass


def environment():
    """Corner header and netlist that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def defined_subckts(path):
    return {m.group(1).lower() for line in Path(path).read_text().splitlines()
            if (m := SUBCKT.match(line))}


def _resolve(name, parent):
    name = name.strip("\"'")
    for base in (parent, ROOT):
        candidate = (base / name).resolve()
        if candidate.is_file():
            return candidate
    raise BlockError(f"include {name} not found from {parent}")


def _inline(path, known, seen):
    """Lines of a file with its includes expanded, leaving out subcircuits the netlist has."""
    out = []
    skipping = False
    for line in path.read_text().splitlines():
        if skipping:
            if ENDS.match(line):
                skipping = False
            continue
        include = INCLUDE.match(line)
        if include:
            target = _resolve(include.group(1), path.parent)
            if target in seen:
                continue
            seen.add(target)
            out += _inline(target, known, seen)
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in known:
            skipping = True
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def compose(deck, header, netlist, params=None, options=None, control=None):
    """Text of a runnable deck: title, header, netlist, the deck's body."""
    deck = ROOT / deck
    lines = deck.read_text().splitlines()
    known = defined_subckts(netlist)
    body = _inline_body(deck, lines[1:], known)
    top = [lines[0], f".include {header}", f".include {netlist}"]
    if options:
        top.append(".option " + " ".join(options))
    for name, value in (params or {}).items():
        top.append(f".param {name}={value}")
    if control:
        top += [".control", *control, ".endc"]
    return "\n".join(top + body) + "\n"


def _inline_body(deck, lines, known):
    scratch = []
    seen = set()
    for line in lines:
        include = INCLUDE.match(line)
        if include:
            target = _resolve(include.group(1), deck.parent)
            names = defined_subckts(target)
            if names and names <= known:
                continue
            if target not in seen:
                seen.add(target)
                scratch += _inline(target, known, seen)
            continue
        scratch.append(line.replace("$ROOT", str(ROOT)))
    return scratch


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, folder, params=None, options=None, control=None, timeout=1800, netlist=None):
    """Run one deck in its own folder and return the figures it printed."""
    header, cells, _ = environment()
    netlist = netlist or cells
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, header, netlist, params, options, control)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck} did not finish in {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {done.returncode}"
        raise BlockError(f"{deck} failed in {folder}: {first}")
    return figures(done.stdout)


def need(found, names, deck):
    """The named figures, which must all have been printed and be finite."""
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{deck} printed no " + ", ".join(missing))
    bad = [name for name in names if not abs(found[name]) < float("inf")]
    if bad:
        raise BlockError(f"{deck} printed non-finite " + ", ".join(bad))
    return {name: found[name] for name in names}
