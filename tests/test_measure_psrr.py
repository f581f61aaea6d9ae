import math

import numpy as np
import pytest

from measure_signals import CLOCK, call, cut, drop_column, fails, garble, ramp, row_columns, row_start, write_table
from measure.psrr import main

ROWS = 16
DARK = 2.60
STEP = 0.01
BASE = 1e-3            # held output of a dark row
GAINS = [4, 1]         # even rows x4, odd rows x1
NOMINAL = {"vddh": 3.3, "vss": 0.0, "vddpix": 3.3}


def step_at(row, clock=32):
    return row_start(row) + clock * CLOCK


def psrr_table(path, moves=None, steps=None, cm_slope=None, sizes=None, leak=0.0, lifted=None):
    """Dark rows, each supply up in one x4 row and down in the next x1 row.

    moves maps a row to its pixel-referred change of the held output, steps a supply
    to its (up, down) rows, cm_slope a supply to the summing-node move per volt.
    """
    steps = steps if steps is not None else {"vddh": (4, 5), "vss": (8, 9), "vddpix": (12, 13)}
    # every stepped row moves a little, because a row that reads exactly its references is refused
    moves = {row: 1e-6 for pair in steps.values() for row in pair} | (moves or {})
    cm_slope = cm_slope or {}
    sizes = sizes or {}
    lifted = lifted or {}
    vs = [DARK - leak * row for row in range(ROWS)]
    vr = [DARK + lifted.get(row, 0.0) for row in range(ROWS)]
    vout = [BASE + GAINS[row % 2] * (vr[row] - vs[row] + moves.get(row, 0.0)) for row in range(ROWS)]
    columns = row_columns(vr, vs, vout)
    time = columns["time"]
    columns["sumcm"] = np.full_like(time, 1.65)
    for supply, nominal in NOMINAL.items():
        level = np.full_like(time, nominal)
        for up, down in [steps[supply]] if supply in steps else []:
            size = sizes.get(supply, STEP)
            moved = size * (ramp(time, step_at(up)) - ramp(time, step_at(down)))
            level += moved
            columns["sumcm"] += cm_slope.get(supply, 0.0) * moved
        columns[supply] = level
    return write_table(path, columns)


ARGS = ["--gains", "4,1", "--rows", ROWS, "--supplies", "vddh,vss,vddpix", "--step", STEP, "--settled", 10e-6]


def test_known_rejection_and_sign(tmp_path, capsys):
    path = psrr_table(tmp_path / "t.txt", moves={4: 200e-6, 5: -50e-6, 8: 1e-3, 13: 10e-6},
                      cm_slope={"vddh": -0.057, "vss": 1.0})
    result = call(main, [path] + ARGS, capsys)
    assert result["psrr_vddh_x4_db"] == pytest.approx(20 * math.log10(0.01 / 200e-6), abs=0.01)
    assert result["psrr_vddh_x1_db"] == pytest.approx(20 * math.log10(0.01 / 50e-6), abs=0.01)
    assert result["vddh_x4_uv"] == pytest.approx(200, abs=0.5)
    assert result["vddh_x1_uv"] == pytest.approx(-50, abs=0.5)
    assert result["psrr_vss_x4_db"] == pytest.approx(20.0, abs=0.01)
    assert result["psrr_vddpix_x1_db"] == pytest.approx(60.0, abs=0.05)
    assert result["vddh_x4_cm_mv_per_v"] == pytest.approx(-57, abs=0.5)
    assert result["vddh_x1_cm_mv_per_v"] == pytest.approx(-57, abs=0.5)
    assert result["vss_x1_cm_mv_per_v"] == pytest.approx(1000, abs=5)
    assert result["vddh_x4_row"] == 4 and result["vss_x1_row"] == 9
    assert result["steps"] == 6


@pytest.mark.parametrize("changes", [(300e-6, -100e-6), (-100e-6, 300e-6)])
def test_worst_of_two_readings_in_either_order(tmp_path, capsys, changes):
    steps = {"vddh": (4, 8), "vss": (9, 13), "vddpix": (5, 11)}
    path = psrr_table(tmp_path / "t.txt", moves={4: changes[0], 8: changes[1]}, steps=steps)
    result = call(main, [path] + ARGS, capsys)
    assert result["psrr_vddh_x4_db"] == pytest.approx(20 * math.log10(0.01 / 300e-6), abs=0.01)
    assert result["vddh_x4_uv"] == pytest.approx(300, abs=0.5)
    assert result["vddh_x4_row"] == (4 if changes[0] > 0 else 8)


def test_leaking_pixels_and_a_lifted_pixel(tmp_path, capsys):
    path = psrr_table(tmp_path / "t.txt", moves={4: 100e-6}, leak=16e-6, lifted={12: 300e-6})
    result = call(main, [path] + ARGS, capsys)
    assert result["vddh_x4_uv"] == pytest.approx(100, abs=0.5)
    assert result["vddh_x4_pd_uv"] == pytest.approx(0, abs=0.5)
    assert result["vddpix_x4_uv"] == pytest.approx(301, abs=0.5)
    assert result["vddpix_x4_pd_uv"] == pytest.approx(300, abs=0.5)
    assert result["psrr_vddpix_x4_db"] == pytest.approx(20 * math.log10(0.01 / 301e-6), abs=0.01)
    assert result["reference_spread_uv"] < 0.5


def test_unsettled_reference_fails(tmp_path, capsys):
    path = psrr_table(tmp_path / "t.txt", moves={6: 30e-6})
    assert "reference rows 2 and 6" in fails(main, [path] + ARGS, capsys)


def test_missing_step_fails(tmp_path, capsys):
    path = psrr_table(tmp_path / "t.txt", steps={"vddh": (4, 5), "vddpix": (12, 13)})
    assert "vss never steps" in fails(main, [path] + ARGS, capsys)


def test_wrong_step_size_fails(tmp_path, capsys):
    path = psrr_table(tmp_path / "t.txt", sizes={"vddpix": 0.006})
    assert "not 10 mV" in fails(main, [path] + ARGS, capsys)


def test_step_outside_the_sample_window_fails(tmp_path, capsys):
    columns = row_columns([DARK] * ROWS, [DARK] * ROWS, [BASE] * ROWS)
    time = columns["time"]
    columns["sumcm"] = np.full_like(time, 1.65)
    columns["vss"] = np.zeros_like(time)
    columns["vddpix"] = np.full_like(time, 3.3)
    columns["vddh"] = 3.3 + STEP * (ramp(time, step_at(4, clock=60)) - ramp(time, step_at(5)))
    columns["vss"] += STEP * (ramp(time, step_at(8)) - ramp(time, step_at(9)))
    columns["vddpix"] += STEP * (ramp(time, step_at(12)) - ramp(time, step_at(13)))
    path = write_table(tmp_path / "t.txt", columns)
    assert "between no s_sig and s_rst fall" in fails(main, [path] + ARGS, capsys)


def test_cut_run_fails(tmp_path, capsys):
    path = cut(psrr_table(tmp_path / "t.txt"), row_start(14) + 85 * CLOCK)
    assert "complete rows" in fails(main, [path] + ARGS, capsys)


def test_missing_column_and_garbled_number_fail(tmp_path, capsys):
    path = drop_column(psrr_table(tmp_path / "a.txt"), "sumcm")
    assert "missing column sumcm" in fails(main, [path] + ARGS, capsys)
    path = garble(psrr_table(tmp_path / "b.txt"), "vddh")
    assert "garbled" in fails(main, [path] + ARGS, capsys)
    assert "no such file" in fails(main, [tmp_path / "none.txt"] + ARGS, capsys)
