from pathlib import Path

import numpy as np
import pytest

from measure_signals import write_table
from measure.table import MeasureError, load

CASES = Path(__file__).parent / "cases"


def test_wrdata_layout():
    table = load(CASES / "measure_wrdata.txt", ["time", "v(a)", "vdiff", "i(v1)"])
    assert list(table) == ["time", "v(a)", "vdiff", "i(v1)"]
    assert len(table["time"]) == 5
    assert table["time"][1] == pytest.approx(1.55e-9)
    assert table["i(v1)"][4] == pytest.approx(-6.87401142e-4)


def test_names_fold_to_lower_case(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time V(OUTP)\n0 1\n1 2\n")
    table = load(path, ["v(outp)"])
    assert np.array_equal(table["v(outp)"], [1.0, 2.0])


@pytest.mark.parametrize("text, message", [
    ("time a\n0 1\n1 2x\n", "garbled number '2x'"),
    ("time a\n0 1\n1 nan\n", "nan"),
    ("time a\n0 1\n1 2 3\n", "3 fields"),
    ("time a\n0 1\n", "at least 2"),
    ("0 1\n1 2\n2 3\n", "name the columns"),
    ("time a a\n0 1 2\n1 2 3\n", "appears twice"),
    ("time a\n1 1\n0 2\n", "ascending"),
    ("", "empty"),
])
def test_rejects_bad_tables(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        load(path, ["time", "a"] if text.startswith("time") else [])


def test_rejects_missing_column(tmp_path):
    path = write_table(tmp_path / "t.txt", {"time": np.arange(3.0), "a": np.ones(3)})
    with pytest.raises(MeasureError, match="missing column b"):
        load(path, ["time", "b"])


def test_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load(tmp_path / "absent.txt", ["time"])
