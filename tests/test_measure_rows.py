import pytest

from measure_signals import CLOCK, cut, row_columns, row_start, row_table, write_table
from measure.rows import load_rows
from measure.table import MeasureError

VR = [2.62, 2.60, 2.61]
VS = [2.30, 2.55, 2.41]
VOUT = [0.32, 0.20, 0.19]


def test_row_values(tmp_path):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, pixels=2)
    _, rows = load_rows(path)
    assert [row.index for row in rows] == [0, 1, 2]
    assert [row.pixel for row in rows] == [0, 1, 0]
    for row, vr, vs, vout in zip(rows, VR, VS, VOUT):
        assert row.vr == pytest.approx(vr, abs=1e-9)
        assert row.vs == pytest.approx(vs, abs=1e-9)
        assert row.step == pytest.approx(vr - vs, abs=1e-9)
        assert row.vout == pytest.approx(vout, abs=1e-9)
    length = 98 * CLOCK
    assert rows[1].ssig_fall == pytest.approx(length + 20 * CLOCK, abs=1e-12)
    assert rows[1].srst_fall == pytest.approx(length + 46 * CLOCK, abs=1e-12)
    assert rows[1].valid_rise == pytest.approx(length + 78 * CLOCK, abs=1e-12)


def test_wander_skips_first_100_ns(tmp_path):
    bumps = [(0, 50e-9, 30e-9, 0.5), (1, 600e-9, 50e-9, -4e-3)]
    _, rows = load_rows(row_table(tmp_path / "t.txt", VR, VS, VOUT, bumps=bumps))
    assert rows[0].wander == pytest.approx(0.0, abs=1e-9)
    assert rows[1].wander == pytest.approx(4e-3, abs=1e-9)
    assert rows[1].vout == pytest.approx(VOUT[1], abs=1e-9)


def test_cut_off_window_is_ignored(tmp_path):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT, tail=90)
    _, rows = load_rows(path)
    assert len(rows) == 3


def test_index_counts_rows_without_valid(tmp_path):
    from measure_signals import row_columns, write_table
    columns = row_columns(VR, VS, VOUT)
    first = columns["time"] < 98 * CLOCK
    columns["valid"][first] = 0.0
    _, rows = load_rows(write_table(tmp_path / "t.txt", columns))
    assert [row.index for row in rows] == [1, 2]
    assert rows[0].vs == pytest.approx(VS[1], abs=1e-9)


def test_missing_reset_sample_fails(tmp_path):
    from measure_signals import row_columns, write_table
    columns = row_columns(VR, VS, VOUT)
    second = (columns["time"] > 98 * CLOCK) & (columns["time"] < 196 * CLOCK)
    columns["srst"][second] = 0.0
    with pytest.raises(MeasureError, match="row 1 has no s_rst fall"):
        load_rows(write_table(tmp_path / "t.txt", columns))


def test_missing_pixel_column_fails(tmp_path):
    from measure_signals import drop_column
    path = drop_column(row_table(tmp_path / "t.txt", VR, VS, VOUT), "pd1")
    with pytest.raises(MeasureError, match="missing column pd1"):
        load_rows(path)


def test_reset_fall_of_the_sampling_switches_is_no_row(tmp_path):
    columns = row_columns(VR, VS, VOUT)
    in_reset = columns["time"] < 2 * CLOCK
    columns["ssig"][in_reset] = 1.2
    columns["srst"][in_reset] = 1.2
    _, rows = load_rows(write_table(tmp_path / "t.txt", columns))
    assert [row.index for row in rows] == [0, 1, 2]
    assert rows[0].vs == pytest.approx(VS[0], abs=1e-9)
    assert rows[0].vr == pytest.approx(VR[0], abs=1e-9)


# ROW COUNT

@pytest.mark.parametrize("count, message", [(4, "ends after 3 complete rows of the 4"),
                                            (2, "holds 3 rows, the bench runs 2")])
def test_row_count_must_match_the_bench(tmp_path, count, message):
    path = row_table(tmp_path / "t.txt", VR, VS, VOUT)
    assert len(load_rows(path, count=3)[1]) == 3
    with pytest.raises(MeasureError, match=message):
        load_rows(path, count=count)


@pytest.mark.parametrize("clocks", [10, 90])
def test_cut_run_fails(tmp_path, clocks):
    path = cut(row_table(tmp_path / "t.txt", VR, VS, VOUT), row_start(2) + clocks * CLOCK)
    assert len(load_rows(path)[1]) == 2
    with pytest.raises(MeasureError, match="ends after 2 complete rows of the 3"):
        load_rows(path, count=3)


def test_rows_before_the_first_valid_window_count(tmp_path):
    columns = row_columns(VR, VS, VOUT)
    columns["valid"][columns["time"] < row_start(2)] = 0.0
    _, rows = load_rows(write_table(tmp_path / "t.txt", columns), count=3)
    assert [row.index for row in rows] == [2]


def test_row_without_valid_between_valid_rows_fails(tmp_path):
    columns = row_columns(VR, VS, VOUT)
    columns["valid"][(columns["time"] > row_start(1)) & (columns["time"] < row_start(2))] = 0.0
    with pytest.raises(MeasureError, match="row 1 has no complete valid window"):
        load_rows(write_table(tmp_path / "t.txt", columns), count=3)
