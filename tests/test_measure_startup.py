import numpy as np
import pytest

from measure_signals import cut
from measure.startup import main
from measure.table import MeasureError

CLOCK = 100e-9
ROW = 98
STEP = 10e-9


def logic(time, windows):
    level = np.zeros_like(time)
    for on, off in windows:
        level[(time >= on) & (time < off)] = 1.2
    return level


def startup_table(path, held, common_sig, common_rst, steps=None):
    """One row a held level; the common mode steps from its s_sig to its s_rst value at clock 30.

    valid stays low in rows 0 and 1, as the sequencer keeps it after reset.
    """
    rows = len(held)
    time = np.arange(int(rows * ROW * CLOCK / STEP) + 20) * STEP
    starts = [row * ROW * CLOCK for row in range(rows)]
    columns = {"time": time}
    columns["ssig"] = logic(time, [(s + 5 * CLOCK, s + 20 * CLOCK) for s in starts])
    columns["srst"] = logic(time, [(s + 5 * CLOCK, s + 46 * CLOCK) for s in starts])
    columns["az"] = logic(time, [(s + CLOCK, s + 47 * CLOCK) for s in starts])
    # the crowbar closes at clock 48 and opens at the next row start
    columns["xfer"] = logic(time, [(s + 48 * CLOCK, s + ROW * CLOCK) for s in starts])
    columns["valid"] = logic(time, [(s + 78 * CLOCK, s + ROW * CLOCK) for s in starts[2:]])
    vdiff = np.zeros_like(time)
    outcm = np.full_like(time, 1.65)
    for row, start in enumerate(starts):
        vdiff[time >= start + 48 * CLOCK] = held[row]
        vdiff[(time >= start + CLOCK) & (time < start + 48 * CLOCK)] = 0.0
        inside = (time >= start) & (time < start + ROW * CLOCK)
        outcm[inside & (time < start + 30 * CLOCK)] = common_sig[row]
        outcm[inside & (time >= start + 30 * CLOCK)] = common_rst[row]
    columns["vdiff"] = vdiff
    columns["outcm"] = outcm
    for row, start in enumerate(starts):
        step = steps[row] if steps else 0.1
        columns[f"pd{row}"] = np.where(time < start + 30 * CLOCK, 2.6 - step, 2.6)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.10e")
    return path


def figures(path, *extra, rows=None):
    if rows is None:
        rows = sum(name.startswith("pd") for name in path.read_text().split("\n", 1)[0].split())
    return dict(main([str(path), "--rows", str(rows), *extra]))


def test_rows_to_valid_counts_unsettled_rows(tmp_path):
    held = [0.2, 0.1015, 0.1004, 0.1001, 0.1]
    cm_sig = [1.6, 1.64, 1.65, 1.65, 1.65]
    cm_rst = [1.62, 1.641, 1.6503, 1.65, 1.65]
    result = figures(startup_table(tmp_path / "s.txt", held, cm_sig, cm_rst))
    assert result["rows_to_valid"] == 2
    assert result["deviation_row0_mv"] == pytest.approx(100, abs=1)
    assert result["cm_sig_row1_v"] == pytest.approx(1.64)
    assert result["cm_move_row1_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["cm_move_row2_mv"] == pytest.approx(0.3, abs=1e-6)


def test_late_outlier_counts_in_either_order(tmp_path):
    late = figures(startup_table(tmp_path / "a.txt", [0.1, 0.1, 0.1, 0.1035, 0.1, 0.1], [1.65] * 6, [1.65] * 6))
    early = figures(startup_table(tmp_path / "b.txt", [0.1035, 0.1, 0.1, 0.1, 0.1, 0.1], [1.65] * 6, [1.65] * 6))
    assert late["rows_to_valid"] == 4
    assert early["rows_to_valid"] == 1


def test_never_settling_and_missing_column_fail(tmp_path):
    path = startup_table(tmp_path / "s.txt", [0.1, 0.2, 0.3, 0.4], [1.65] * 4, [1.65] * 4)
    with pytest.raises(MeasureError, match="never settles"):
        figures(path)
    with pytest.raises(MeasureError, match="missing column"):
        figures(path, "--common", "cmout")


def test_garbled_row_list_fails(tmp_path):
    path = startup_table(tmp_path / "s.txt", [0.1] * 4, [1.65] * 4, [1.65] * 4)
    with pytest.raises(MeasureError):
        figures(path, "--cm-rows", "1,x")
    with pytest.raises(MeasureError, match="not a row number"):
        figures(path, "--cm-rows", "1.5")


def test_rows_are_held_against_their_own_step(tmp_path):
    # a row with a 1 % larger step may read 1 % higher without counting as unsettled
    held = [0.2, 0.1, 0.101, 0.1, 0.1]
    steps = [0.1, 0.1, 0.101, 0.1, 0.1]
    result = figures(startup_table(tmp_path / "s.txt", held, [1.65] * 5, [1.65] * 5, steps))
    assert result["rows_to_valid"] == 1
    assert result["deviation_row2_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["deviation_row0_mv"] == pytest.approx(100.0, abs=0.5)


def test_missing_pixel_column_fails(tmp_path):
    path = startup_table(tmp_path / "s.txt", [0.1] * 4, [1.65] * 4, [1.65] * 4)
    text = path.read_text().splitlines()
    names = text[0].split()
    keep = [i for i, name in enumerate(names) if name != "pd3"]
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in text) + "\n")
    with pytest.raises(MeasureError, match="missing column pd3"):
        figures(path, rows=4)


def test_settling_early_in_the_hold_is_not_read(tmp_path):
    # every row first overshoots by 5 mV in its transfer, then holds its own level
    path = startup_table(tmp_path / "s.txt", [0.1] * 4, [1.65] * 4, [1.65] * 4)
    text = path.read_text().splitlines()
    names = text[0].split()
    rows = np.loadtxt(path, skiprows=1)
    time = rows[:, names.index("time")]
    phase = np.mod(time, ROW * CLOCK)
    rows[(phase >= 48 * CLOCK) & (phase < 60 * CLOCK), names.index("vdiff")] += 5e-3
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.10e")
    result = figures(path)
    assert result["rows_to_valid"] == 0
    assert result["deviation_row1_mv"] == pytest.approx(0.0, abs=1e-6)


def test_short_transfer_fails(tmp_path):
    path = startup_table(tmp_path / "s.txt", [0.1] * 4, [1.65] * 4, [1.65] * 4)
    names = path.read_text().splitlines()[0].split()
    rows = np.loadtxt(path, skiprows=1)
    phase = np.mod(rows[:, names.index("time")], ROW * CLOCK)
    rows[:, names.index("xfer")] = np.where((phase >= 48 * CLOCK) & (phase < 49 * CLOCK), 1.2, 0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.10e")
    with pytest.raises(MeasureError, match="last only"):
        figures(path)


@pytest.mark.parametrize("clocks", [10, 60, 90])
def test_cut_run_fails(tmp_path, clocks):
    path = startup_table(tmp_path / "s.txt", [0.2, 0.1, 0.1, 0.1, 0.1], [1.65] * 5, [1.65] * 5)
    assert figures(path)["rows_to_valid"] == 1
    cut(path, 4 * ROW * CLOCK + clocks * CLOCK)
    with pytest.raises(MeasureError, match="ends after 4 complete rows of the 5"):
        figures(path, rows=5)


@pytest.mark.parametrize("rows, message", [(4, "holds 5 rows, the bench runs 4"),
                                           (6, "ends after 5 complete rows of the 6")])
def test_row_count_must_match_the_bench(tmp_path, rows, message):
    path = startup_table(tmp_path / "s.txt", [0.1] * 5, [1.65] * 5, [1.65] * 5)
    with pytest.raises(MeasureError, match=message):
        figures(path, rows=rows)


def test_row_without_a_transfer_fails(tmp_path):
    path = startup_table(tmp_path / "s.txt", [0.1] * 5, [1.65] * 5, [1.65] * 5)
    names = path.read_text().splitlines()[0].split()
    rows = np.loadtxt(path, skiprows=1)
    rows[rows[:, names.index("time")] < ROW * CLOCK, names.index("xfer")] = 0.0
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.10e")
    with pytest.raises(MeasureError, match="4 transfers in the run, the bench runs 5 rows"):
        figures(path)
