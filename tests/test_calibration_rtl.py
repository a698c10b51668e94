import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_calibration_rtl(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "tests/rtl/tb_calibration.sv"), str(ROOT / "rtl/calibration.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    counts = re.search(r"^logic: (\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert run.returncode == 0 and counts, "the RTL bench did not finish"
    passed, failed = map(int, counts.groups())
    assert passed >= 70
    assert failed == 0, "\n".join(line for line in run.stdout.splitlines() if line.startswith("MISS"))
