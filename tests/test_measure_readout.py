import pytest

from measure_signals import CLOCK, call, command, cut, fails, garble, row_start, row_table
from measure.readout import main

VR = [2.60, 2.61, 2.62]
VS = [2.00, 2.36, 2.03]
GAINS = [1, 4, 1]
FS = "1:0.6,4:0.25"
READ = ["--gains", "1,4", "--fs", FS, "--rows", 3]


def outputs(errors, vr=VR, vs=VS):
    return [gain * (high - low) + error for gain, high, low, error in zip(GAINS, vr, vs, errors)]


@pytest.mark.parametrize("errors", [(3e-3, -2e-3, 1e-3), (1e-3, -2e-3, 3e-3)])
def test_worst_row_in_either_order(tmp_path, capsys, errors):
    path = row_table(tmp_path / "t.txt", VR, VS, outputs(errors))
    result = call(main, [path] + READ, capsys)
    assert result["row0_error_pct_fs"] == pytest.approx(abs(errors[0]) / 0.6 * 100, abs=1e-4)
    assert result["row1_error_pct_fs"] == pytest.approx(2e-3 / 1.0 * 100, abs=1e-4)
    assert result["error_pct_fs"] == pytest.approx(0.5, abs=1e-4)
    assert result["rows"] == 3
    assert result["sign_ok"] == 1
    assert result["step_max_x1_mv"] == pytest.approx(600, abs=1e-6)
    assert result["step_max_x4_mv"] == pytest.approx(250, abs=1e-6)


def test_error_counts_the_whole_hold(tmp_path, capsys):
    bumps = [(2, 1e-6, 50e-9, 9e-3)]
    path = row_table(tmp_path / "t.txt", VR, VS, outputs((0, 0, 0)), bumps=bumps)
    result = call(main, [path, "--skip", "1"] + READ, capsys)
    assert result["error_pct_fs"] == pytest.approx(1.5, abs=1e-4)
    assert result["error_end_pct_fs"] == pytest.approx(0.0, abs=1e-4)
    assert result["rows"] == 2
    assert result["step_max_x1_mv"] == pytest.approx(590, abs=1e-6)


def test_inverted_output_clears_sign_ok(tmp_path, capsys):
    vout = outputs((0, 0, 0))
    vout[2] = -vout[2]
    result = call(main, [row_table(tmp_path / "t.txt", VR, VS, vout)] + READ, capsys)
    assert result["sign_ok"] == 0


@pytest.mark.parametrize("x1_steps, x4_step, short", [
    ((0.594, 0.30), 0.2475, None),
    ((0.30, 0.594), 0.2475, None),
    ((0.582, 0.30), 0.25, "x1 rows steps at most 582.0 mV, 3.0 % short of the 600 mV"),
    ((0.30, 0.582), 0.25, "x1 rows steps at most 582.0 mV, 3.0 % short of the 600 mV"),
    ((0.60, 0.30), 0.2425, "x4 rows steps at most 242.5 mV, 3.0 % short of the 250 mV"),
])
def test_largest_step_of_each_gain_reaches_full_scale(tmp_path, capsys, x1_steps, x4_step, short):
    vr = [2.60, 2.60, 2.60]
    vs = [2.60 - x1_steps[0], 2.60 - x4_step, 2.60 - x1_steps[1]]
    path = row_table(tmp_path / "t.txt", vr, vs, outputs((0, 0, 0), vr, vs))
    if short is None:
        result = call(main, [path] + READ, capsys)
        assert result["step_max_x1_mv"] == pytest.approx(594, abs=1e-6)
        assert result["step_max_x4_mv"] == pytest.approx(247.5, abs=1e-6)
    else:
        assert short in fails(main, [path] + READ, capsys)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, capsys, clocks):
    path = row_table(tmp_path / "t.txt", VR + [2.6], VS + [2.3], outputs((0, 0, 0)) + [0.3])
    call(main, [path, "--gains", "1,4", "--fs", FS, "--rows", 4], capsys)
    cut(path, row_start(3) + clocks * CLOCK)
    assert "ends after 3 complete rows of the 4" in fails(main, [path, "--gains", "1,4", "--fs", FS, "--rows", 4],
                                                          capsys)


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, outputs((0, 0, 0)))
    assert "no full scale given for gain x4" in fails(main, [path, "--gains", "1,4", "--fs", "1:0.6", "--rows", 3],
                                                      capsys)
    assert "must be positive" in fails(main, [path, "--gains", "1,4", "--fs", "1:0.6,4:0", "--rows", 3], capsys)
    assert "holds 3 rows, the bench runs 2" in fails(main, [path, "--gains", "1,4", "--fs", FS, "--rows", 2], capsys)
    assert "required: --rows" in fails(main, [path, "--gains", "1,4", "--fs", FS], capsys)
    dark = row_table(tmp_path / "dark.txt", VR, VR, [0, 0, 0])
    assert "polarity" in fails(main, [dark] + READ, capsys)

    done = command("readout", garble(path, "vdiff"), *READ)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "garbled number '1.2.3e-4' in column vdiff" in done.stderr


@pytest.mark.parametrize("bumps", [[(0, 1e-6, 50e-9, 2e-3), (2, 1e-6, 50e-9, -0.5e-3)],
                                   [(0, 1e-6, 50e-9, 0.5e-3), (2, 1e-6, 50e-9, -2e-3)]])
def test_hold_wander_is_the_largest_peak_to_peak(tmp_path, capsys, bumps):
    path = row_table(tmp_path / "t.txt", VR, VS, outputs((0, 0, 0)), bumps=bumps)
    result = call(main, [path] + READ, capsys)
    assert result["hold_wander_mv"] == pytest.approx(2.0, abs=1e-3)
    assert result["row1_out_mv"] == pytest.approx(4 * (VR[1] - VS[1]) * 1e3, abs=1e-3)
    assert result["row1_step_mv"] == pytest.approx((VR[1] - VS[1]) * 1e3, abs=1e-6)
