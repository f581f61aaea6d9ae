import re
from dataclasses import dataclass

import numpy as np

from .table import MeasureError, load

HOLD_SKIP = 100e-9     # valid edge and hold switching
END_FRACTION = 0.2     # share of the hold averaged for vout
LOGIC_SWING = 0.3      # least swing of a logic column, V
ROW_COLUMNS = ("time", "ssig", "srst", "valid")
SAME_EDGE = 50e-9     # s_sig and s_rst falls closer than this come from reset
FULL_SCALE_SHORT = 0.02  # largest step may fall this share short of full scale


@dataclass(frozen=True)
class Row:
    index: int
    pixel: int
    valid_rise: float
    valid_fall: float
    ssig_fall: float
    srst_fall: float
    vs: float
    vr: float
    vout: float
    wander: float
    hold_min: float
    hold_max: float

    @property
    def step(self):
        return self.vr - self.vs

    def hold_error(self, expected):
        return max(self.hold_max - expected, expected - self.hold_min)


# EDGES

def crossings(time, values, level, rising):
    above = values > level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[where]) / (values[where + 1] - values[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def logic_edges(table, name, rising):
    values = table[name]
    if values.max() - values.min() < LOGIC_SWING:
        raise MeasureError(f"logic column {name} never switches")
    return crossings(table["time"], values, 0.5 * values.max(), rising)


def sample_falls(table):
    """Falls of s_sig and s_rst that end a sample.

    In a row the two switches open at clocks 20 and 46. Both open together
    only when the sequencer leaves reset, where they were held closed, so a
    pair of falls within half a clock belongs to no row.
    """
    ssig = logic_edges(table, "ssig", rising=False)
    srst = logic_edges(table, "srst", rising=False)
    together = SAME_EDGE
    ssig_kept = np.array([fall for fall in ssig if not np.any(np.abs(srst - fall) < together)])
    srst_kept = np.array([fall for fall in srst if not np.any(np.abs(ssig - fall) < together)])
    return ssig_kept, srst_kept


def valid_windows(table):
    rises = logic_edges(table, "valid", rising=True)
    falls = logic_edges(table, "valid", rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((rise, later[0]))
    if not windows:
        raise MeasureError("no complete valid window in the run")
    return windows


def row_number(ssig_falls, before, after, what="row"):
    earlier = np.nonzero(ssig_falls < before)[0]
    if not earlier.size or ssig_falls[earlier[-1]] <= after:
        raise MeasureError(f"{what} at {before * 1e6:.3f} us has no s_sig fall of its own")
    return int(earlier[-1])


def numbered_windows(table, ssig_falls):
    numbered = []
    previous_fall = -np.inf
    for rise, fall in valid_windows(table):
        numbered.append((row_number(ssig_falls, rise, previous_fall), rise, fall))
        previous_fall = fall
    return numbered


def check_count(indices, started, count):
    """Fail unless the run holds exactly count rows, each from the first valid one complete.

    A run that stops early still leaves a table that parses, ending on a whole
    line, so the rows that it lacks are found only by counting them. Rows before
    the first valid window (the column's start-up rows) count by their s_sig fall.
    """
    if count < 1:
        raise MeasureError(f"--rows must be at least 1, not {count}")
    if started > count:
        raise MeasureError(f"the table holds {started} rows, the bench runs {count}")
    complete = indices[-1] + 1
    if complete < count:
        raise MeasureError(f"the table ends after {complete} complete rows of the {count} the bench runs")
    missing = sorted(set(range(indices[0], count)) - set(indices))
    if missing:
        raise MeasureError(f"row {missing[0]} has no complete valid window")


# WINDOW STATISTICS

def segment(time, values, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def window_mean(time, values, start, stop):
    times, samples = segment(time, values, start, stop)
    return float(np.trapezoid(samples, times) / (stop - start))


# ROWS

def pixel_columns(table, prefix="pd"):
    found = {}
    for name in table:
        match = re.fullmatch(rf"{prefix}(\d+)", name)
        if match:
            found[int(match.group(1))] = name
    if 0 not in found:
        raise MeasureError(f"missing column {prefix}0")
    count = max(found) + 1
    if len(found) != count:
        gaps = [f"{prefix}{index}" for index in range(count) if index not in found]
        raise MeasureError(f"missing column {', '.join(gaps)}")
    return [found[index] for index in range(count)]


def extract(table, signal="vdiff", count=None):
    for name in ROW_COLUMNS + (signal,):
        if name not in table:
            raise MeasureError(f"missing column {name}")
    time = table["time"]
    output = table[signal]
    pixels = pixel_columns(table)
    ssig_falls, srst_falls = sample_falls(table)
    windows = numbered_windows(table, ssig_falls)
    if count is not None:
        check_count([index for index, _, _ in windows], len(ssig_falls), count)

    rows = []
    previous_fall = -np.inf
    for index, rise, fall in windows:
        earlier = srst_falls[srst_falls < rise]
        if not earlier.size or earlier[-1] <= previous_fall:
            raise MeasureError(f"row {index} has no s_rst fall before its valid rise")
        if fall - rise <= HOLD_SKIP:
            raise MeasureError(f"row {index} has a valid window of only {(fall - rise) * 1e9:.0f} ns")
        ssig_fall = ssig_falls[index]
        srst_fall = earlier[-1]
        pixel = index % len(pixels)
        node = table[pixels[pixel]]

        vout = window_mean(time, output, fall - END_FRACTION * (fall - rise), fall)
        _, hold = segment(time, output, rise + HOLD_SKIP, fall)
        rows.append(Row(
            index=index,
            pixel=pixel,
            valid_rise=float(rise),
            valid_fall=float(fall),
            ssig_fall=float(ssig_fall),
            srst_fall=float(srst_fall),
            vs=float(np.interp(ssig_fall, time, node)),
            vr=float(np.interp(srst_fall, time, node)),
            vout=vout,
            wander=float(np.max(np.abs(hold - vout))),
            hold_min=float(hold.min()),
            hold_max=float(hold.max()),
        ))
        previous_fall = fall
    return rows


def load_rows(path, signal="vdiff", extra=(), count=None):
    signal = signal.lower()
    table = load(path, ROW_COLUMNS + (signal, "pd0") + tuple(extra))
    return table, extract(table, signal, count)


def check_full_scale(step, full_scale, what):
    """Fail on a largest step more than FULL_SCALE_SHORT below full scale."""
    if step < (1 - FULL_SCALE_SHORT) * full_scale:
        raise MeasureError(f"{what} steps at most {step * 1e3:.1f} mV, "
                           f"{(1 - step / full_scale) * 100:.1f} % short of the {full_scale * 1e3:g} mV full scale")


def judged(rows, skip):
    kept = [row for row in rows if row.index >= skip]
    if not kept:
        raise MeasureError(f"no row left to judge after skipping rows below {skip}")
    return kept


def gain_of(row, gains):
    return gains[row.index % len(gains)]


def find_row(rows, index):
    for row in rows:
        if row.index == index:
            return row
    present = ", ".join(str(row.index) for row in rows)
    raise MeasureError(f"no complete row {index} in the run (rows {present})")
