import numpy as np

from .cli import Parser, number, number_list, run
from .gain import fit_line, rows_by_gain
from .rows import check_full_scale, judged, load_rows
from .table import MeasureError


def main(argv=None):
    parser = Parser(prog="python3 -m measure.linearity")
    parser.add_argument("table")
    parser.add_argument("--gains", type=number_list, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--full-scale", type=number, default=0.6)
    parser.add_argument("--col", default="col")
    args = parser.parse_args(argv)
    if args.full_scale <= 0:
        raise MeasureError("--full-scale must be positive")

    table, rows = load_rows(args.table, args.signal, count=args.rows)
    rows = judged(rows, args.skip)
    groups = rows_by_gain(rows, args.gains)
    if 1.0 not in groups:
        raise MeasureError("--gains holds no x1 row")
    members = groups[1.0]

    # A line through two points leaves no residual.
    if len(members) < 3:
        raise MeasureError(f"gain x1 has {len(members)} judged rows, at least 3 needed")
    slope, _, residuals = fit_line(members, 1.0)
    if slope <= 0:
        raise MeasureError(f"gain x1 came out as {slope:.4g}")
    largest = max(row.step for row in members)
    check_full_scale(largest, args.full_scale, "the x1 rows")

    figures = [("inl_x1_pct", float(np.max(np.abs(residuals))) / (slope * args.full_scale) * 100),
               ("step_max_x1_mv", largest * 1e3)]

    # Read the column at the sampling instants only. Between rows and through the hold no
    # pixel is selected and the load pulls the line to ground.
    column = args.col.lower()
    if column in table:
        instants = [row.ssig_fall for row in rows] + [row.srst_fall for row in rows]
        levels = np.interp(instants, table["time"], table[column])
        figures += [("vcol_min", float(levels.min())), ("vcol_max", float(levels.max()))]
    return figures


if __name__ == "__main__":
    run(main)
