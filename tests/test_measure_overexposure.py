import pytest

from measure_signals import CLOCK, call, cut, drop_column, fails, garble, row_start, row_table
from measure.overexposure import main

FS = "1:0.6,4:0.25"
VR = 2.6
DARK = 4e-3           # dark step from the selection's charge, V
CLAMP = -0.65         # PD of an overexposed pixel, V


def group(gain, mark, offset=150e-6, drift=0.0, clamp=CLAMP):
    """Two dark rows, an overexposed row and a dark row; mark and drift pixel-referred, V."""
    steps = [DARK, DARK + 1e-3, VR - clamp, DARK + 2e-3]
    residuals = [offset - drift, offset, 0.0, offset + mark]
    vout = [gain * (step + extra) for step, extra in zip(steps, residuals)]
    vout[2] = 3.0 if gain == 4 else gain * 0.8 * steps[2]
    return [VR] * 4, [VR - step for step in steps], vout


def table(path, groups):
    vr, vs, vout = [], [], []
    for gain, mark, *rest in groups:
        row_vr, row_vs, row_vout = group(gain, mark, *rest)
        vr += row_vr
        vs += row_vs
        vout += row_vout
    return row_table(path, vr, vs, vout)


OURS = ["--over", "2:1,6:4", "--fs", FS]
BOTH = ["--rows", 16, "--over", "2:1,6:4", "--conventional", "10:1,14:4", "--fs", FS]


def test_marks_in_percent_of_each_full_scale(tmp_path, capsys):
    path = table(tmp_path / "t.txt", [(1, -0.3e-3), (4, -0.2e-3), (1, -1.2e-3), (4, 0.5e-3)])
    result = call(main, [path] + BOTH, capsys)
    assert result["mark_x1_pct"] == pytest.approx(-0.05, abs=1e-6)
    assert result["mark_x4_pct"] == pytest.approx(-0.08, abs=1e-6)
    assert result["mark_x4_uv"] == pytest.approx(-200, abs=0.01)
    assert result["mark_pct"] == pytest.approx(0.08, abs=1e-6)
    assert result["conv_mark_x1_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert result["conv_mark_x4_pct"] == pytest.approx(0.2, abs=1e-6)
    assert result["conv_mark_pct"] == pytest.approx(0.2, abs=1e-6)
    assert result["over_pd_v"] == pytest.approx(CLAMP, abs=1e-6)
    assert result["rows"] == 16


@pytest.mark.parametrize("marks, worst", [((-0.6e-3, 0.1e-3), 0.1), ((0.06e-3, -0.1e-3), 0.04)])
def test_worst_of_x1_and_x4(tmp_path, capsys, marks, worst):
    path = table(tmp_path / "t.txt", [(1, marks[0]), (4, marks[1])])
    result = call(main, [path, "--rows", 8] + OURS, capsys)
    assert result["mark_pct"] == pytest.approx(worst, abs=1e-6)
    assert "conv_mark_pct" not in result


@pytest.mark.parametrize("clamps", [(-0.65, -0.9), (-0.9, -0.65)])
def test_deepest_pixel_node_of_the_run(tmp_path, capsys, clamps):
    path = table(tmp_path / "t.txt", [(1, 0.0, 150e-6, 0.0, clamps[0]), (4, 0.0, 150e-6, 0.0, clamps[1])])
    result = call(main, [path, "--rows", 8] + OURS, capsys)
    assert result["pd_min_v"] == pytest.approx(-0.9, abs=1e-6)
    assert result["over_pd_v"] == pytest.approx(-0.65, abs=1e-6)
    garbled = garble(path, "pd1")
    assert "garbled number" in fails(main, [garbled, "--rows", 8] + OURS, capsys)


def test_unsettled_reference_fails(tmp_path, capsys):
    path = table(tmp_path / "t.txt", [(1, 0.0), (4, 0.0, 150e-6, 20e-6)])
    assert "not settled" in fails(main, [path, "--rows", 8] + OURS, capsys)
    settled = table(tmp_path / "s.txt", [(1, 0.0), (4, 0.0, 150e-6, 10e-6)])
    assert call(main, [settled, "--rows", 8] + OURS, capsys)["reference_drift_pct"] == pytest.approx(0.004, abs=1e-6)


def test_row_that_never_clamped_fails(tmp_path, capsys):
    path = table(tmp_path / "t.txt", [(1, 0.0), (4, 0.0, 150e-6, 0.0, 0.1)])
    assert "PD at 0.100 V" in fails(main, [path, "--rows", 8] + OURS, capsys)


def test_bad_inputs_fail(tmp_path, capsys):
    path = table(tmp_path / "t.txt", [(1, 0.0), (4, 0.0)])
    assert "no 2 dark rows" in fails(main, [path, "--rows", 8, "--over", "1:1", "--fs", FS], capsys)
    assert "in both orders" in fails(main, [path, "--rows", 8, "--over", "2:1", "--conventional", "2:1",
                                            "--fs", FS], capsys)
    assert "no full scale" in fails(main, [path, "--rows", 8, "--over", "2:1,6:4", "--fs", "1:0.6"], capsys)
    assert "dark row 2 steps 3250" in fails(main, [path, "--rows", 8, "--over", "4:4", "--fs", FS], capsys)
    assert "no complete row 8" in fails(main, [path, "--rows", 8, "--over", "9:1", "--fs", FS], capsys)
    assert "the table holds" in fails(main, [path, "--rows", 7] + OURS, capsys)
    missing = drop_column(table(tmp_path / "m.txt", [(1, 0.0), (4, 0.0)]), "col")
    assert "missing column col" in fails(main, [missing, "--rows", 8] + OURS, capsys)
    garbled = garble(table(tmp_path / "g.txt", [(1, 0.0), (4, 0.0)]), "vdiff")
    assert "garbled number" in fails(main, [garbled, "--rows", 8] + OURS, capsys)
    assert "no such file" in fails(main, [tmp_path / "none.txt", "--rows", 8] + OURS, capsys)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, capsys, clocks):
    path = table(tmp_path / "t.txt", [(1, 0.0), (4, 0.0)])
    argv = [path, "--rows", 8] + OURS
    assert call(main, argv, capsys)["mark_pct"] == pytest.approx(0.0, abs=1e-6)
    cut(path, row_start(7) + clocks * CLOCK)
    assert "ends after 7 complete rows of the 8" in fails(main, argv, capsys)
