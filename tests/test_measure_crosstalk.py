import pytest

from measure_signals import call, cut, fails, garble, row_columns, row_start, write_table
from measure.crosstalk import main

FULL_SCALE = 0.25
GAIN = 4
DARK = 2.60
ROWS = 6


def array_table(path, outputs, steps=(FULL_SCALE, FULL_SCALE, FULL_SCALE)):
    """Three columns of six rows: the outer ones step in row 3, the middle one in row 5."""
    bright = {0: 3, 1: 5, 2: 3}
    columns = {}
    for column in range(3):
        vs = [DARK] * ROWS
        vs[bright[column]] = DARK - steps[column]
        single = row_columns([DARK] * ROWS, vs, outputs[column])
        for name in ("time", "ssig", "srst", "valid"):
            columns[name] = single[name]
        columns[f"vdiff{column}"] = single["vdiff"]
        for pixel in range(ROWS):
            columns[f"c{column}pd{pixel}"] = single[f"pd{pixel}"]
    return write_table(path, columns)


def clean_outputs(offset=1e-3):
    outputs = []
    for column, bright in enumerate((3, 5, 3)):
        row = [offset] * ROWS
        row[bright] = offset + GAIN * FULL_SCALE
        outputs.append(row)
    return outputs


ARGS = ["--gain", GAIN, "--fs", "1:0.6,4:0.25", "--rows", ROWS,
        "--reference", 2, "--neighbours-step", 3, "--middle-step", 5]


def test_known_share_into_the_middle(tmp_path, capsys):
    outputs = clean_outputs()
    outputs[1][3] += GAIN * FULL_SCALE * 0.2 / 100      # 0.2 % of the neighbour step, pixel-referred
    result = call(main, [array_table(tmp_path / "t.txt", outputs)] + ARGS, capsys)
    assert result["into_middle_pct"] == pytest.approx(0.2, abs=2e-3)
    assert result["out_of_middle_pct"] == pytest.approx(0.0, abs=2e-3)
    assert result["crosstalk_pct"] == pytest.approx(0.2, abs=2e-3)
    assert result["neighbour_step_mv"] == pytest.approx(250, abs=0.01)


def test_negative_share_keeps_its_sign(tmp_path, capsys):
    outputs = clean_outputs()
    outputs[1][3] -= GAIN * FULL_SCALE * 0.04 / 100
    result = call(main, [array_table(tmp_path / "t.txt", outputs)] + ARGS, capsys)
    assert result["into_middle_pct"] == pytest.approx(-0.04, abs=2e-3)
    assert result["crosstalk_pct"] == pytest.approx(0.04, abs=2e-3)


@pytest.mark.parametrize("shares", [(0.03, -0.07), (-0.07, 0.03)])
def test_worst_outer_column_in_either_order(tmp_path, capsys, shares):
    outputs = clean_outputs()
    outputs[0][5] += GAIN * FULL_SCALE * shares[0] / 100
    outputs[2][5] += GAIN * FULL_SCALE * shares[1] / 100
    result = call(main, [array_table(tmp_path / "t.txt", outputs)] + ARGS, capsys)
    assert result["out_of_middle_pct"] == pytest.approx(-0.07, abs=2e-3)
    assert result["crosstalk_pct"] == pytest.approx(0.07, abs=2e-3)


def test_short_step_is_refused(tmp_path, capsys):
    path = array_table(tmp_path / "t.txt", clean_outputs(), steps=(0.97 * FULL_SCALE, FULL_SCALE, FULL_SCALE))
    assert "short of full scale" in fails(main, [path] + ARGS, capsys)


def test_cut_run_fails(tmp_path, capsys):
    path = cut(array_table(tmp_path / "t.txt", clean_outputs()), row_start(5) + 85 * 100e-9)
    assert "ends at row 4" in fails(main, [path] + ARGS, capsys)


def test_missing_column_and_garbled_number_fail(tmp_path, capsys):
    path = array_table(tmp_path / "t.txt", clean_outputs())
    seven = [7 if item == ROWS else item for item in ARGS]
    assert "missing column c0pd6" in fails(main, [path] + seven, capsys)
    assert "garbled" in fails(main, [garble(path, "vdiff1")] + ARGS, capsys)
    assert "no such file" in fails(main, [tmp_path / "none.txt"] + ARGS, capsys)


def test_x1_reads_its_own_gain_and_full_scale(tmp_path, capsys):
    outputs = []
    for bright in (3, 5, 3):
        row = [1e-3] * ROWS
        row[bright] = 1e-3 + 0.6
        outputs.append(row)
    outputs[1][3] += 0.6 * 0.1 / 100
    path = array_table(tmp_path / "t.txt", outputs, steps=(0.6, 0.6, 0.6))
    args = [1 if item == GAIN else item for item in ARGS]
    result = call(main, [path] + args, capsys)
    assert result["into_middle_pct"] == pytest.approx(0.1, abs=2e-3)
    assert result["neighbour_step_mv"] == pytest.approx(600, abs=0.01)
