import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/sequencer/tb_cds_sequencer.sv", ROOT / "rtl/cds_sequencer.sv"]
SUMMARY = ("checks", "failures", "unknown_outputs")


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

    image = tmp_path / "tb_cds_sequencer.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    figures = summary(run.stdout)

    assert figures["checks"] > 0
    assert figures["failures"] == 0, run.stdout[-4000:]
    assert figures["unknown_outputs"] == 0, run.stdout[-4000:]
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr
