import pytest

from measure_signals import A_SF, VGS, call, fails, garble, row_table
from measure.linearity import main

VR = [2.60, 2.61, 2.62, 2.60]
VS = [2.40, 2.21, 2.02, 1.80]
# a bow that is orthogonal to the fitted line, so it is the residual itself
BOW = [1.2e-3, -1.2e-3, -1.2e-3, 1.2e-3]


@pytest.mark.parametrize("order", [1, -1])
def test_inl_and_column_range(tmp_path, capsys, order):
    vout = [0.97 * (vr - vs) + bow for vr, vs, bow in zip(VR, VS, BOW)]
    path = row_table(tmp_path / "t.txt", VR[::order], VS[::order], vout[::order])
    result = call(main, [path, "--gains", "1"], capsys)
    assert result["inl_x1_pct"] == pytest.approx(1.2e-3 / (0.97 * 0.6) * 100, abs=1e-5)
    assert result["vcol_min"] == pytest.approx(A_SF * min(VS) - VGS, abs=1e-9)
    assert result["vcol_max"] == pytest.approx(A_SF * max(VR) - VGS, abs=1e-9)


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR[:2], VS[:2], [0.2, 0.4])
    assert "at least 3 needed" in fails(main, [path, "--gains", "1"], capsys)
    assert "holds no x1 row" in fails(main, [path, "--gains", "4"], capsys)
    assert "--full-scale must be positive" in fails(main, [path, "--gains", "1", "--full-scale", "0"], capsys)
    assert "garbled number" in fails(main, [garble(path, "pd1"), "--gains", "1"], capsys)
