import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = os.environ.get("PDK_ROOT", "/opt/pdk")


def make(*arguments, **environment):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", **environment})


def test_unknown_corner_is_refused_before_anything_runs():
    result = make("-n", "bench-readout", "CORNER=tt,ss_warm", PDK_ROOT=KIT)
    assert result.returncode != 0
    assert "unknown corner 'ss_warm'" in result.stderr
    assert "signoff" not in result.stdout


def test_known_corners_reach_signoff():
    result = make("-n", "bench-readout", "CORNER=ss_hot,ff_cold", PDK_ROOT=KIT)
    assert result.returncode == 0, result.stderr
    assert "signoff sim signoff/column.toml readout --corner ss_hot,ff_cold" in result.stdout


def test_missing_kit_is_named():
    result = make("-n", "layout", PDK_ROOT="/nokit")
    assert result.returncode != 0
    assert "no IHP SG13G2 kit at /nokit/ihp-sg13g2" in result.stderr
