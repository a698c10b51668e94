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
    cases = re.search(r"^cases = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert run.returncode == 0 and cases and failures, "the RTL bench did not finish"
    assert int(cases.group(1)) >= 90
    assert int(failures.group(1)) == 0, "\n".join(line for line in run.stdout.splitlines() if line.startswith("MISS"))
