import pytest

from measure_signals import A_SF, CLOCK, VGS, call, cut, fails, garble, row_start, row_table
from measure.linearity import main

VR = [2.60, 2.61, 2.62, 2.60]
VS = [2.40, 2.21, 2.02, 1.80]
# a bow that is orthogonal to the fitted line, so it is the residual itself
BOW = [1.2e-3, -1.2e-3, -1.2e-3, 1.2e-3]


@pytest.mark.parametrize("order", [1, -1])
def test_inl_and_column_range(tmp_path, capsys, order):
    vout = [0.97 * (vr - vs) + bow for vr, vs, bow in zip(VR, VS, BOW)]
    path = row_table(tmp_path / "t.txt", VR[::order], VS[::order], vout[::order])
    result = call(main, [path, "--gains", "1", "--rows", 4], capsys)
    assert result["inl_x1_pct"] == pytest.approx(1.2e-3 / (0.97 * 0.6) * 100, abs=1e-5)
    assert result["vcol_min"] == pytest.approx(A_SF * min(VS) - VGS, abs=1e-9)
    assert result["vcol_max"] == pytest.approx(A_SF * max(VR) - VGS, abs=1e-9)
    assert result["step_max_x1_mv"] == pytest.approx(800, abs=1e-6)


@pytest.mark.parametrize("largest, passes", [(0.594, True), (0.582, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_reaches_full_scale(tmp_path, capsys, largest, passes, order):
    steps = [0.1, largest, 0.3][::order]
    path = row_table(tmp_path / "t.txt", [2.6] * 3, [2.6 - step for step in steps], steps)
    argv = [path, "--gains", "1", "--rows", 3, "--full-scale", 0.6]
    if passes:
        assert call(main, argv, capsys)["step_max_x1_mv"] == pytest.approx(594, abs=1e-6)
    else:
        assert "steps at most 582.0 mV, 3.0 % short of the 600 mV full scale" in fails(main, argv, capsys)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, capsys, clocks):
    vout = [0.97 * (vr - vs) for vr, vs in zip(VR, VS)]
    path = cut(row_table(tmp_path / "t.txt", VR, VS, vout), row_start(3) + clocks * CLOCK)
    assert "ends after 3 complete rows of the 4" in fails(main, [path, "--gains", "1", "--rows", 4], capsys)


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR[:2], VS[:2], [0.2, 0.4])
    assert "at least 3 needed" in fails(main, [path, "--gains", "1", "--rows", 2], capsys)
    assert "holds no x1 row" in fails(main, [path, "--gains", "4", "--rows", 2], capsys)
    assert "--full-scale must be positive" in fails(main, [path, "--gains", "1", "--rows", 2, "--full-scale", "0"],
                                                    capsys)
    assert "required: --rows" in fails(main, [path, "--gains", "1"], capsys)
    assert "garbled number" in fails(main, [garble(path, "pd1"), "--gains", "1", "--rows", 2], capsys)
