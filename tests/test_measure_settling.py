import math

import pytest

from measure_signals import CLOCK, call, cut, drop_column, fails, row_columns, row_start, row_table, write_table
from measure.settling import main

VR = [2.60, 2.60, 2.60]
VS = [2.35, 2.35, 2.35]
VOUT = [1.6, 1.0, 0.4]
TAU = 0.2e-6
READ = ["--rows", 3, "--full-scale", 0.25]


def test_time_from_the_xfer_rise(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU)
    result = call(main, [path] + READ, capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(0.4 / 1e-3) * 1e6, abs=2e-3)
    assert result["step_v"] == pytest.approx(0.4, abs=1e-6)
    assert result["pixel_step_mv"] == pytest.approx(250, abs=1e-6)

    result = call(main, [path, "--row", "0", "--tol", "0.5e-3"] + READ, capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(1.6 / 0.5e-3) * 1e6, abs=2e-3)


@pytest.mark.parametrize("timed, other, passes", [(0.2475, 0.2425, True), (0.2425, 0.2475, False)])
def test_timed_row_reaches_full_scale(tmp_path, capsys, timed, other, passes):
    vs = [2.6 - other, 2.6 - timed, 2.6 - other]
    path = row_table(tmp_path / "t.txt", VR, vs, VOUT, tau=TAU)
    argv = [path, "--row", 1] + READ
    if passes:
        assert call(main, argv, capsys)["pixel_step_mv"] == pytest.approx(247.5, abs=1e-6)
    else:
        assert "row 1 steps at most 242.5 mV, 3.0 % short of the 250 mV full scale" in fails(main, argv, capsys)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, capsys, clocks):
    path = cut(row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU), row_start(2) + clocks * CLOCK)
    assert "ends after 2 complete rows of the 3" in fails(main, [path, "--row", 1] + READ, capsys)


def test_bad_inputs_fail(tmp_path, capsys):
    slow = row_table(tmp_path / "slow.txt", VR, VS, VOUT, tau=3e-6)
    assert "still outside" in fails(main, [slow] + READ, capsys)
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU)
    assert "no complete row 5" in fails(main, [path, "--row", "5"] + READ, capsys)
    assert "--tol must be positive" in fails(main, [path, "--tol", "0"] + READ, capsys)
    assert "--full-scale must be positive" in fails(main, [path, "--rows", 3, "--full-scale", 0], capsys)
    assert "required: --full-scale" in fails(main, [path, "--rows", 3], capsys)
    assert "holds 3 rows, the bench runs 2" in fails(main, [path, "--rows", 2, "--full-scale", 0.25], capsys)
    assert "missing column xfer" in fails(main, [drop_column(path, "xfer")] + READ, capsys)


def test_first_valid_row_times_from_its_own_xfer(tmp_path, capsys):
    columns = row_columns(VR, VS, VOUT, tau=TAU)
    first_row = columns["time"] < 98 * CLOCK
    columns["valid"][first_row] = 0.0
    path = write_table(tmp_path / "t.txt", columns)
    result = call(main, [path, "--row", "1"] + READ, capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(1.0 / 1e-3) * 1e6, abs=2e-3)


def test_hold_glitch_after_the_transfer_is_not_settling(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU, bumps=[(2, 20e-9, 30e-9, 5e-3)])
    result = call(main, [path] + READ, capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(0.4 / 1e-3) * 1e6, abs=2e-3)


def test_crowbar_held_through_the_hold_ends_the_transfer_at_the_valid_rise(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU, crowbar_in_hold=True)
    result = call(main, [path] + READ, capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(0.4 / 1e-3) * 1e6, abs=2e-3)

    # a 2 mV step where the hold starts leaves the transfer outside the final value
    columns = row_columns(VR, VS, VOUT, tau=TAU, crowbar_in_hold=True)
    held = columns["time"] >= 2 * 98 * CLOCK + 78 * CLOCK
    columns["vdiff"][held] += 2e-3
    stepped = write_table(tmp_path / "stepped.txt", columns)
    assert "still outside" in fails(main, [stepped] + READ, capsys)
