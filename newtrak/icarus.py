"""Icarus Verilog runs of the calibration logic's testbenches."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/calibration.sv"

COUNT = re.compile(r"^([a-z_]+) = (\d+)$", re.M)


class BenchError(RuntimeError):
    pass


def simulate(testbench, folder, plusargs=(), timeout=600):
    """Compile a testbench with the RTL, run it, and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / testbench),
                            str(RTL)], capture_output=True, text=True, timeout=timeout)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench}: {built.stderr.strip()}")
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{testbench} did not finish in {timeout} s") from None
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited {done.returncode} on {testbench}")
    return done.stdout


def counts(text, names, testbench):
    """The counts a testbench prints last; a bench that stopped early has none."""
    found = {name: int(value) for name, value in COUNT.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{testbench} printed no " + ", ".join(missing))
    return {name: found[name] for name in names}
