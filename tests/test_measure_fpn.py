import numpy as np
import pytest

from measure_signals import CLOCK, call, command, cut, fails, row_start, row_table
from measure.fpn import main

DARK = 2.6
OFFSET = 50e-6
# residuals in uV that the column adds to pixels 0 to 5, pixels 4 and 5 carry planted offsets
RESIDUAL = [30, -30, 10, -10, 7, -12]
PLANTED = [0, 0, 0, 0, 100e-6, -100e-6]
ROWS = ["--rows", 6]


def table(path, gain=1.0, residual=RESIDUAL, planted=PLANTED):
    vr = [DARK + offset for offset in planted]
    vout = [gain * (offset + OFFSET + extra * 1e-6) for offset, extra in zip(planted, residual)]
    return row_table(path, vr, [DARK] * len(vr), vout)


@pytest.mark.parametrize("residual", [RESIDUAL, RESIDUAL[:4] + RESIDUAL[4:][::-1]])
def test_fpn_and_planted_pixels(tmp_path, capsys, residual):
    path = table(tmp_path / "t.txt", gain=4.0, residual=residual)
    result = call(main, [path, "--gain", 4, "--planted", "4:100e-6,5:-100e-6"] + ROWS, capsys)
    # sample spread of 30, -30, 10 and -10 uV
    assert result["fpn_x1_uv"] == pytest.approx(np.sqrt(2000 / 3), abs=1e-3)
    assert result["fpn_pixels"] == 4
    assert result["planted_error_uv"] == pytest.approx(12, abs=1e-3)
    assert result["column_offset_uv"] == pytest.approx(50, abs=1e-3)
    assert result["rows"] == 6


def test_row_range(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    result = call(main, [path, "--gain", 1, "--skip", 4, "--prefix", "conv_", "--name", "fpn_conv_uv"] + ROWS, capsys)
    assert result == pytest.approx({"fpn_conv_uv": 9.5 * np.sqrt(2), "conv_fpn_pixels": 2,
                                    "conv_column_offset_uv": 47.5, "conv_rows": 2}, abs=1e-3)
    result = call(main, [path, "--gain", 1, "--skip", 1, "--last", 2] + ROWS, capsys)
    assert result == pytest.approx({"fpn_x1_uv": 20 * np.sqrt(2), "fpn_pixels": 2, "column_offset_uv": 40,
                                    "rows": 2}, abs=1e-3)


@pytest.mark.parametrize("ours, conventional", [([1, 2, 5], [40, -20, 10, -30]), ([40, -20, 10], [1, 2, 5, 0])])
def test_conventional_order_and_ratio(tmp_path, capsys, ours, conventional):
    residual = [0, 0] + ours + [0] + conventional
    path = table(tmp_path / "t.txt", residual=residual, planted=[0] * len(residual))
    result = call(main, [path, "--gain", 1, "--rows", 10, "--skip", 2, "--last", 4, "--conventional", "6:9"], capsys)
    assert result["fpn_x1_uv"] == pytest.approx(np.std(ours, ddof=1), abs=1e-3)
    assert result["fpn_conv_uv"] == pytest.approx(np.std(conventional, ddof=1), abs=1e-3)
    assert result["fpn_ratio"] == pytest.approx(np.std(conventional, ddof=1) / np.std(ours, ddof=1), rel=1e-4)
    assert result["fpn_pixels"] == 3
    assert result["conv_fpn_pixels"] == 4
    assert result["conv_rows"] == 4
    assert result["conv_column_offset_uv"] == pytest.approx(50 + np.mean(conventional), abs=1e-3)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, capsys, clocks):
    path = cut(table(tmp_path / "t.txt"), row_start(5) + clocks * CLOCK)
    assert "ends after 5 complete rows of the 6" in fails(main, [path, "--gain", 1, "--last", 3] + ROWS, capsys)


def test_bad_inputs_fail(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    assert "no judged row reads planted pixel 7" in fails(main, [path, "--gain", 1, "--planted", "7:1e-4"] + ROWS,
                                                          capsys)
    assert "not a pixel index" in fails(main, [path, "--gain", 1, "--planted", "1.5:1e-4"] + ROWS, capsys)
    assert "--gain must be positive" in fails(main, [path, "--gain", 0] + ROWS, capsys)
    assert "between rows 3 and 2" in fails(main, [path, "--gain", 1, "--skip", 3, "--last", 2] + ROWS, capsys)
    assert "1 rows without a planted offset" in fails(main, [path, "--gain", 1, "--skip", 3, "--last", 4,
                                                             "--planted", "4:100e-6"] + ROWS, capsys)
    assert "is not FIRST:LAST" in fails(main, [path, "--gain", 1, "--conventional", "5:4"] + ROWS, capsys)
    assert "between rows 7 and 9" in fails(main, [path, "--gain", 1, "--conventional", "7:9"] + ROWS, capsys)
    assert "required: --rows" in fails(main, [path, "--gain", 1], capsys)
    repeated = row_table(tmp_path / "repeated.txt", [DARK] * 4, [DARK] * 4, [1e-5, 2e-5, 3e-5, 4e-5], pixels=2)
    assert "read some pixel twice" in fails(main, [repeated, "--gain", 1, "--rows", 4], capsys)
    done = command("fpn", path, "--gain", 1, "--planted", "4", *ROWS)
    assert done.returncode == 2
    assert "'4' is not KEY:VALUE" in done.stderr


def test_planted_pixels_read_against_their_own_step(tmp_path, capsys):
    # dark current: every row's step grows by 200 uV, which the column passes on exactly
    drift = [200e-6 * row for row in range(len(PLANTED))]
    vr = [DARK + planted for planted in PLANTED]
    vs = [DARK - extra for extra in drift]
    vout = [planted + extra + OFFSET for planted, extra in zip(PLANTED, drift)]
    path = row_table(tmp_path / "t.txt", vr, vs, vout)
    result = call(main, [path, "--gain", 1, "--planted", "4:100e-6,5:-100e-6"] + ROWS, capsys)
    assert result["planted_error_uv"] == pytest.approx(0, abs=1e-3)
    assert result["planted_pixel4_uv"] == pytest.approx(100, abs=1e-3)
    assert result["fpn_x1_uv"] == pytest.approx(0, abs=1e-3)
