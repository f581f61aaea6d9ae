import numpy as np

from .cli import Parser, label, number_list, run
from .rows import gain_of, judged, load_rows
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


def main(argv=None):
    parser = Parser(prog="python3 -m measure.gain")
    parser.add_argument("table")
    parser.add_argument("--gains", type=number_list, required=True)
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--signal", default="vdiff")
    args = parser.parse_args(argv)

    _, rows = load_rows(args.table, args.signal)
    groups = rows_by_gain(judged(rows, args.skip), args.gains)

    lines = {gain: fit_line(members, gain) for gain, members in groups.items()}
    figures = [(f"gain_{label(gain)}", slope) for gain, (slope, _, _) in lines.items()]
    figures += [(f"offset_{label(gain)}_mv", intercept * 1e3) for gain, (_, intercept, _) in lines.items()]
    return figures


if __name__ == "__main__":
    run(main)
