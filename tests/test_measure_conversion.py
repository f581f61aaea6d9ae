import pytest

from measure_signals import call, cut, fails, garble, row_start, row_table
from measure.conversion import main

VR = [2.6, 2.6, 2.6, 2.6]
# 10 mV of feedthrough in every row, and 144 mV more in row 2
VS = [2.59, 2.59, 2.446, 2.59]
ARGV = ["--rows", 4, "--charge", 1.44e-15]


def test_known_capacitance(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, [0.0, 0.0, 0.58, 0.0])
    result = call(main, [path] + ARGV + ["--signal-row", 2, "--dark-row", 3], capsys)
    assert result["pd_capacitance_ff"] == pytest.approx(10.0, rel=1e-3)
    assert result["conversion_uv_per_e"] == pytest.approx(16.02, rel=1e-3)
    assert result["conversion_swing_mv"] == pytest.approx(144.0, rel=1e-3)


def test_rows_in_either_order_of_the_run(tmp_path, capsys):
    # the signal row after the dark row gives the same figure
    path = row_table(tmp_path / "t.txt", VR, [2.59, 2.59, 2.59, 2.446], [0.0, 0.0, 0.0, 0.58])
    result = call(main, [path] + ARGV + ["--signal-row", 3, "--dark-row", 2], capsys)
    assert result["pd_capacitance_ff"] == pytest.approx(10.0, rel=1e-3)


def test_swapped_rows_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, [0.0, 0.0, 0.58, 0.0])
    assert "collected no charge" in fails(main, [path] + ARGV + ["--signal-row", 3, "--dark-row", 2], capsys)


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, [0.0, 0.0, 0.58, 0.0])
    rows = ["--signal-row", 2, "--dark-row", 3]
    assert "no such file" in fails(main, [tmp_path / "none.txt"] + ARGV + rows, capsys)
    assert "must be positive" in fails(main, [path, "--rows", 4, "--charge=-1e-15"] + rows, capsys)
    assert "must differ" in fails(main, [path] + ARGV + ["--signal-row", 2, "--dark-row", 2], capsys)
    assert "garbled number" in fails(main, [garble(path, "pd2")] + ARGV + rows, capsys)


def test_cut_run_fails(tmp_path, capsys):
    path = cut(row_table(tmp_path / "t.txt", VR, VS, [0.0, 0.0, 0.58, 0.0]), row_start(3))
    assert "rows" in fails(main, [path] + ARGV + ["--signal-row", 2, "--dark-row", 3], capsys)
