import numpy as np
import pytest

from measure_signals import call, command, fails, row_table
from measure.fpn import main

DARK = 2.6
OFFSET = 50e-6
# residuals in uV that the column adds to pixels 0 to 5, pixels 4 and 5 carry planted offsets
RESIDUAL = [30, -30, 10, -10, 7, -12]
PLANTED = [0, 0, 0, 0, 100e-6, -100e-6]


def table(path, gain=1.0, residual=RESIDUAL):
    vr = [DARK + planted for planted in PLANTED]
    vout = [gain * (planted + OFFSET + extra * 1e-6) for planted, extra in zip(PLANTED, residual)]
    return row_table(path, vr, [DARK] * len(vr), vout)


@pytest.mark.parametrize("residual", [RESIDUAL, RESIDUAL[:4] + RESIDUAL[4:][::-1]])
def test_fpn_and_planted_pixels(tmp_path, capsys, residual):
    path = table(tmp_path / "t.txt", gain=4.0, residual=residual)
    result = call(main, [path, "--gain", 4, "--planted", "4:100e-6,5:-100e-6"], capsys)
    assert result["fpn_x1_uv"] == pytest.approx(np.sqrt(500), abs=1e-3)
    assert result["planted_error_uv"] == pytest.approx(12, abs=1e-3)
    assert result["column_offset_uv"] == pytest.approx(50, abs=1e-3)
    assert result["rows"] == 6


def test_row_range(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    result = call(main, [path, "--gain", 1, "--skip", 4, "--prefix", "conv_", "--name", "fpn_conv_uv"], capsys)
    assert result == pytest.approx({"fpn_conv_uv": 9.5, "conv_column_offset_uv": 47.5, "conv_rows": 2}, abs=1e-3)
    result = call(main, [path, "--gain", 1, "--skip", 1, "--last", 2], capsys)
    assert result == pytest.approx({"fpn_x1_uv": 20, "column_offset_uv": 40, "rows": 2}, abs=1e-3)


def test_bad_inputs_fail(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    assert "no judged row reads planted pixel 7" in fails(main, [path, "--gain", 1, "--planted", "7:1e-4"], capsys)
    assert "not a pixel index" in fails(main, [path, "--gain", 1, "--planted", "1.5:1e-4"], capsys)
    assert "--gain must be positive" in fails(main, [path, "--gain", 0], capsys)
    assert "between rows 3 and 2" in fails(main, [path, "--gain", 1, "--skip", 3, "--last", 2], capsys)
    done = command("fpn", path, "--gain", 1, "--planted", "4")
    assert done.returncode == 2
    assert "'4' is not KEY:VALUE" in done.stderr


def test_planted_pixels_read_against_their_own_step(tmp_path, capsys):
    # dark current: every row's step grows by 200 uV, which the column passes on exactly
    drift = [200e-6 * row for row in range(len(PLANTED))]
    vr = [DARK + planted for planted in PLANTED]
    vs = [DARK - extra for extra in drift]
    vout = [planted + extra + OFFSET for planted, extra in zip(PLANTED, drift)]
    path = row_table(tmp_path / "t.txt", vr, vs, vout)
    result = call(main, [path, "--gain", 1, "--planted", "4:100e-6,5:-100e-6"], capsys)
    assert result["planted_error_uv"] == pytest.approx(0, abs=1e-3)
    assert result["planted_pixel4_uv"] == pytest.approx(100, abs=1e-3)
    assert result["fpn_x1_uv"] == pytest.approx(0, abs=1e-3)
