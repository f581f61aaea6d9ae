import pytest

from measure_signals import A_SF, CLOCK, VGS, call, cut, drop_column, fails, row_start, row_table
from measure.gain import main

VR = [2.60, 2.61, 2.62, 2.60]
VS = [2.10, 2.50, 2.40, 2.55]
GAINS = [1, 4, 1, 4]


def outputs():
    slopes = {1: 0.98, 4: 4.02}
    offsets = {1: 0.0, 4: 2e-3}
    return [slopes[gain] * (vr - vs) + offsets[gain] for gain, vr, vs in zip(GAINS, VR, VS)]


def test_slopes_and_offsets(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, outputs())
    result = call(main, [path, "--gains", "1,4", "--rows", 4], capsys)
    assert result["gain_x1"] == pytest.approx(0.98, abs=1e-6)
    assert result["gain_x4"] == pytest.approx(4.02, abs=1e-6)
    assert result["offset_x1_mv"] == pytest.approx(0.0, abs=1e-4)
    assert result["offset_x4_mv"] == pytest.approx(2.0, abs=1e-4)
    assert result["a_sf"] == pytest.approx(A_SF, abs=1e-6)
    assert "rs_drop_vr_mv" not in result


@pytest.mark.parametrize("order", [1, -1])
def test_largest_row_select_drop(tmp_path, capsys, order):
    vr, vs, vout = VR[::order], VS[::order], outputs()[::order]
    path = row_table(tmp_path / "t.txt", vr, vs, vout, drop=(30e-3, 0.01))
    result = call(main, [path, "--gains", "1,4" if order == 1 else "4,1", "--rows", 4], capsys)
    column_vr = A_SF * max(VR) - VGS
    column_vs = A_SF * max(VS) - VGS
    assert result["rs_drop_vr_mv"] == pytest.approx((30e-3 + 0.01 * column_vr) * 1e3, abs=1e-4)
    assert result["rs_drop_vs_mv"] == pytest.approx((30e-3 + 0.01 * column_vs) * 1e3, abs=1e-4)


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR[:3], VS[:3], outputs()[:3])
    assert "gain x4 has 1 judged row" in fails(main, [path, "--gains", "1,4", "--rows", 3], capsys)
    path = row_table(tmp_path / "t.txt", VR, VS, outputs(), drop=(30e-3, 0.01))
    assert "missing column mid2" in fails(main, [drop_column(path, "mid2"), "--gains", "1,4", "--rows", 4], capsys)
    assert "no such file" in fails(main, [tmp_path / "absent.txt", "--gains", "1,4", "--rows", 4], capsys)
    assert "garbled number" in fails(main, [path, "--gains", "1,x", "--rows", 4], capsys)
    assert "required: --rows" in fails(main, [path, "--gains", "1,4"], capsys)
    assert "--rows must be at least 1" in fails(main, [path, "--gains", "1,4", "--rows", 0], capsys)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, capsys, clocks):
    path = cut(row_table(tmp_path / "t.txt", VR, VS, outputs()), row_start(3) + clocks * CLOCK)
    assert "ends after 3 complete rows of the 4" in fails(main, [path, "--gains", "1,4", "--rows", 4], capsys)
