import pytest

import measure_signals  # noqa: F401  (puts the project root on sys.path)
from measure.cpu import main
from measure.table import MeasureError

LOG = """Circuit: readout
Total analysis time (seconds) = 42.5
Note: Simulation executed from .control section
"""


def test_seconds_per_row(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    figures = dict(main([str(path), "--rows", "5"]))
    assert figures["cpu_s"] == pytest.approx(42.5)
    assert figures["cpu_s_per_row"] == pytest.approx(8.5)


def test_missing_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: readout\n")
    with pytest.raises(MeasureError, match="analysis time"):
        main([str(path), "--rows", "5"])


def test_garbled_and_missing_file_fail(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Total analysis time (seconds) = 4.2.1\n")
    with pytest.raises(MeasureError, match="garbled"):
        main([str(path), "--rows", "5"])
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.log"), "--rows", "5"])
