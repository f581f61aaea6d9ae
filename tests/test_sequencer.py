import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/sequencer_check.sv", ROOT / "rtl/cds_sequencer.sv", ROOT / "model/column_model.sv"]
SUMMARY = ("checks", "failures")


def summary(log):
    figures = {}
    for name in SUMMARY:
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            pytest.fail(f"summary line '{name} = N' appears {len(found)} times in the bench log")
        figures[name] = int(found[0])
    return figures


def test_sequencer_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    image = tmp_path / "check.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "sequencer_check", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr
    figures = summary(run.stdout)

    assert figures["checks"] >= 64
    assert figures["failures"] == 0, run.stdout[-4000:]
