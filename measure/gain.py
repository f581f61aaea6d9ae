import numpy as np

from .cli import Parser, label, number_list, run
from .rows import gain_of, judged, load_rows, pixel_columns
from .table import MeasureError


def fit_line(rows, gain):
    steps = np.array([row.step for row in rows])
    outputs = np.array([row.vout for row in rows])
    if len(rows) < 2:
        raise MeasureError(f"gain {label(gain)} has {len(rows)} judged row, at least 2 needed")
    if np.ptp(steps) < 1e-3:
        raise MeasureError(f"gain {label(gain)} rows span only {np.ptp(steps) * 1e3:.3f} mV of pixel step")
    slope, intercept = np.polyfit(steps, outputs, 1)
    residuals = outputs - (slope * steps + intercept)
    return float(slope), float(intercept), residuals


def rows_by_gain(rows, gains):
    groups = {gain: [] for gain in sorted(set(gains))}
    for row in rows:
        groups[gain_of(row, gains)].append(row)
    return groups


def follower(table, rows, column):
    def at(name, instant):
        return float(np.interp(instant, table["time"], table[name]))

    # A_SF
    steps = np.array([row.step for row in rows])
    column_steps = np.array([at(column, row.srst_fall) - at(column, row.ssig_fall) for row in rows])
    if len(rows) < 2 or np.ptp(steps) < 1e-3:
        raise MeasureError("A_sf needs at least 2 judged rows that span 1 mV of pixel step")
    figures = [("a_sf", float(np.polyfit(steps, column_steps, 1)[0]))]

    # ROW-SELECT DROP
    # midN is the follower source of the pixel behind pdN
    if "mid0" in table:
        sources = pixel_columns(table, "mid")
        pixels = len(pixel_columns(table))
        if len(sources) != pixels:
            raise MeasureError(f"{len(sources)} mid columns for {pixels} pd columns")
        at_vr = [at(sources[row.pixel], row.srst_fall) - at(column, row.srst_fall) for row in rows]
        at_vs = [at(sources[row.pixel], row.ssig_fall) - at(column, row.ssig_fall) for row in rows]
        figures += [("rs_drop_vr_mv", max(at_vr) * 1e3), ("rs_drop_vs_mv", max(at_vs) * 1e3)]
    return figures


def main(argv=None):
    parser = Parser(prog="python3 -m measure.gain")
    parser.add_argument("table")
    parser.add_argument("--gains", type=number_list, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--col", default="col")
    args = parser.parse_args(argv)

    table, rows = load_rows(args.table, args.signal, count=args.rows)
    rows = judged(rows, args.skip)
    groups = rows_by_gain(rows, args.gains)

    lines = {gain: fit_line(members, gain) for gain, members in groups.items()}
    figures = [(f"gain_{label(gain)}", slope) for gain, (slope, _, _) in lines.items()]
    figures += [(f"offset_{label(gain)}_mv", intercept * 1e3) for gain, (_, intercept, _) in lines.items()]
    if args.col.lower() in table:
        figures += follower(table, rows, args.col.lower())
    return figures


if __name__ == "__main__":
    run(main)
