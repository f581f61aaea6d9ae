import pytest

from measure_signals import CLOCK, call, cut, fails, row_start, row_table
from measure.leak import main

ROWS = ["--rows", 3, "--bright-row", 1, "--dark-row", 2, "--ref-row", 0]


def outputs(gain, offset, steps, leak_pct, bright):
    vout = [offset + gain * step for step in steps]
    vout[2] += gain * bright * leak_pct / 100
    return vout


@pytest.mark.parametrize("leak", [0.5, -0.2])
def test_leak_in_percent_of_the_bright_step(tmp_path, capsys, leak):
    vr = [2.60, 2.60, 2.60]
    vs = [2.60, 2.30, 2.60]
    path = row_table(tmp_path / "t.txt", vr, vs, outputs(4, 80e-6, [0, 0.3, 0], leak, 0.3))
    result = call(main, [path, "--gain", 4] + ROWS, capsys)
    assert result["leak_pct"] == pytest.approx(leak, abs=1e-5)
    assert result["bright_step_v"] == pytest.approx(0.3, abs=1e-9)
    assert result["leak_gain"] == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("dark_steps", [(0.1, 0.3), (0.3, 0.1)])
def test_gain_error_with_unequal_dark_steps_is_no_leak(tmp_path, capsys, dark_steps):
    reference, dark = dark_steps
    steps = [reference, reference + 0.45, dark]
    vr = [2.60, 2.60, 2.60]
    vs = [2.60 - step for step in steps]
    path = row_table(tmp_path / "t.txt", vr, vs, outputs(4 * 1.004, -3e-4, steps, 0.0, 0.45))
    result = call(main, [path, "--gain", 4] + ROWS, capsys)
    assert result["leak_pct"] == pytest.approx(0.0, abs=1e-5)
    assert result["leak_gain"] == pytest.approx(4.016, rel=1e-6)


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", [2.6, 2.6, 2.6], [2.6, 2.3, 2.6], [0, 1.2, 0])
    assert "must come after" in fails(main, [path, "--gain", 4, "--rows", 3, "--bright-row", 1,
                                             "--dark-row", 0, "--ref-row", 2], capsys)
    assert "must come before" in fails(main, [path, "--gain", 4, "--rows", 3, "--bright-row", 1,
                                              "--dark-row", 2, "--ref-row", 1], capsys)
    flat = row_table(tmp_path / "flat.txt", [2.6, 2.6, 2.6], [2.6, 2.595, 2.6], [0, 0.02, 0])
    assert "steps only" in fails(main, [flat, "--gain", 4] + ROWS, capsys)
    assert "no complete row 3" in fails(main, [path, "--gain", 4, "--rows", 3, "--bright-row", 1,
                                               "--dark-row", 3, "--ref-row", 0], capsys)
    assert "ends after 3 complete rows of the 4" in fails(main, [path, "--gain", 4, "--rows", 4, "--bright-row", 1,
                                                                 "--dark-row", 2, "--ref-row", 0], capsys)
    assert "far from the nominal" in fails(main, [path, "--gain", 1] + ROWS, capsys)
    assert "--gain must be positive" in fails(main, [path, "--gain", -4] + ROWS, capsys)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, capsys, clocks):
    vr = [2.60, 2.60, 2.60, 2.60]
    vs = [2.60, 2.30, 2.60, 2.60]
    path = row_table(tmp_path / "t.txt", vr, vs, outputs(4, 80e-6, [0, 0.3, 0, 0], 0.5, 0.3))
    argv = [path, "--gain", 4, "--rows", 4, "--bright-row", 1, "--dark-row", 2, "--ref-row", 0]
    assert call(main, argv, capsys)["leak_pct"] == pytest.approx(0.5, abs=1e-5)
    cut(path, row_start(3) + clocks * CLOCK)
    assert "ends after 3 complete rows of the 4" in fails(main, argv, capsys)
