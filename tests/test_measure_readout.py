import pytest

from measure_signals import call, command, fails, garble, row_table
from measure.readout import main

VR = [2.60, 2.61, 2.62]
VS = [2.20, 2.50, 2.30]
GAINS = [1, 4, 1]
FS = "1:0.6,4:0.25"


def outputs(errors):
    return [gain * (vr - vs) + error for gain, vr, vs, error in zip(GAINS, VR, VS, errors)]


@pytest.mark.parametrize("errors", [(3e-3, -2e-3, 1e-3), (1e-3, -2e-3, 3e-3)])
def test_worst_row_in_either_order(tmp_path, capsys, errors):
    path = row_table(tmp_path / "t.txt", VR, VS, outputs(errors))
    result = call(main, [path, "--gains", "1,4", "--fs", FS], capsys)
    assert result["row0_error_pct_fs"] == pytest.approx(abs(errors[0]) / 0.6 * 100, abs=1e-4)
    assert result["row1_error_pct_fs"] == pytest.approx(2e-3 / 1.0 * 100, abs=1e-4)
    assert result["error_pct_fs"] == pytest.approx(0.5, abs=1e-4)
    assert result["rows"] == 3
    assert result["sign_ok"] == 1


def test_error_counts_the_whole_hold(tmp_path, capsys):
    bumps = [(2, 1e-6, 50e-9, 9e-3)]
    path = row_table(tmp_path / "t.txt", VR, VS, outputs((0, 0, 0)), bumps=bumps)
    result = call(main, [path, "--gains", "1,4", "--fs", FS, "--skip", "1"], capsys)
    assert result["error_pct_fs"] == pytest.approx(1.5, abs=1e-4)
    assert result["error_end_pct_fs"] == pytest.approx(0.0, abs=1e-4)
    assert result["rows"] == 2


def test_inverted_output_clears_sign_ok(tmp_path, capsys):
    vout = outputs((0, 0, 0))
    vout[2] = -vout[2]
    result = call(main, [row_table(tmp_path / "t.txt", VR, VS, vout), "--gains", "1,4", "--fs", FS], capsys)
    assert result["sign_ok"] == 0


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, outputs((0, 0, 0)))
    assert "no full scale given for gain x4" in fails(main, [path, "--gains", "1,4", "--fs", "1:0.6"], capsys)
    assert "must be positive" in fails(main, [path, "--gains", "1,4", "--fs", "1:0.6,4:0"], capsys)
    dark = row_table(tmp_path / "dark.txt", VR, VR, [0, 0, 0])
    assert "polarity" in fails(main, [dark, "--gains", "1,4", "--fs", FS], capsys)

    done = command("readout", garble(path, "vdiff"), "--gains", "1,4", "--fs", FS)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "garbled number '1.2.3e-4' in column vdiff" in done.stderr


@pytest.mark.parametrize("bumps", [[(0, 1e-6, 50e-9, 2e-3), (2, 1e-6, 50e-9, -0.5e-3)],
                                   [(0, 1e-6, 50e-9, 0.5e-3), (2, 1e-6, 50e-9, -2e-3)]])
def test_hold_wander_is_the_largest_peak_to_peak(tmp_path, capsys, bumps):
    path = row_table(tmp_path / "t.txt", VR, VS, outputs((0, 0, 0)), bumps=bumps)
    result = call(main, [path, "--gains", "1,4", "--fs", FS], capsys)
    assert result["hold_wander_mv"] == pytest.approx(2.0, abs=1e-3)
    assert result["row1_out_mv"] == pytest.approx(4 * (VR[1] - VS[1]) * 1e3, abs=1e-3)
    assert result["row1_step_mv"] == pytest.approx((VR[1] - VS[1]) * 1e3, abs=1e-6)
