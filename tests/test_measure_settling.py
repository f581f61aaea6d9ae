import math

import pytest

from measure_signals import CLOCK, call, drop_column, fails, row_columns, row_table, write_table
from measure.settling import main

VR = [2.60, 2.60, 2.60]
VS = [2.20, 2.35, 2.50]
VOUT = [1.6, 1.0, 0.4]
TAU = 0.2e-6


def test_time_from_the_xfer_rise(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU)
    result = call(main, [path], capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(0.4 / 1e-3) * 1e6, abs=2e-3)
    assert result["step_v"] == pytest.approx(0.4, abs=1e-6)

    result = call(main, [path, "--row", "0", "--tol", "0.5e-3"], capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(1.6 / 0.5e-3) * 1e6, abs=2e-3)


def test_bad_inputs_fail(tmp_path, capsys):
    slow = row_table(tmp_path / "slow.txt", VR, VS, VOUT, tau=3e-6)
    assert "still outside" in fails(main, [slow], capsys)
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU)
    assert "no complete row 5" in fails(main, [path, "--row", "5"], capsys)
    assert "--tol must be positive" in fails(main, [path, "--tol", "0"], capsys)
    assert "missing column xfer" in fails(main, [drop_column(path, "xfer")], capsys)


def test_first_valid_row_times_from_its_own_xfer(tmp_path, capsys):
    columns = row_columns(VR, VS, VOUT, tau=TAU)
    first_row = columns["time"] < 98 * CLOCK
    columns["valid"][first_row] = 0.0
    path = write_table(tmp_path / "t.txt", columns)
    result = call(main, [path, "--row", "1"], capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(1.0 / 1e-3) * 1e6, abs=2e-3)


def test_hold_glitch_after_the_transfer_is_not_settling(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU, bumps=[(2, 20e-9, 30e-9, 5e-3)])
    result = call(main, [path], capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(0.4 / 1e-3) * 1e6, abs=2e-3)


def test_crowbar_held_through_the_hold_ends_the_transfer_at_the_valid_rise(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tau=TAU, crowbar_in_hold=True)
    result = call(main, [path], capsys)
    assert result["settle_x4_us"] == pytest.approx(TAU * math.log(0.4 / 1e-3) * 1e6, abs=2e-3)

    # a 2 mV step where the hold starts leaves the transfer outside the final value
    columns = row_columns(VR, VS, VOUT, tau=TAU, crowbar_in_hold=True)
    held = columns["time"] >= 2 * 98 * CLOCK + 78 * CLOCK
    columns["vdiff"][held] += 2e-3
    stepped = write_table(tmp_path / "stepped.txt", columns)
    assert "still outside" in fails(main, [stepped], capsys)
