import numpy as np

from .cli import Parser, label, number_map, run
from .rows import find_row, load_rows, pixel_columns
from .table import MeasureError

CLAMPED = -0.3        # highest PD at the s_sig fall of an overexposed row, V
DARK_STEP = 50e-3     # largest step of a dark row, V
SETTLED = 0.005       # largest change between the two reference rows, % of full scale
REFERENCES = 2        # dark rows before each overexposed row


def row_gains(text):
    rows = number_map(text)
    for row, gain in rows.items():
        if row != int(row) or row < REFERENCES:
            raise MeasureError(f"overexposed row {row:g} leaves no {REFERENCES} dark rows before it")
        if gain <= 0:
            raise MeasureError(f"overexposed row {row:g} has gain {gain:g}")
    return {int(row): gain for row, gain in rows.items()}


def residual(row, gain):
    """Pixel-referred output less the pixel's own step, so dark current between rows drops out."""
    return row.vout / gain - row.step


def dark(rows, index):
    row = find_row(rows, index)
    if abs(row.step) > DARK_STEP:
        raise MeasureError(f"dark row {index} steps {row.step * 1e3:.1f} mV")
    return row


def marks(rows, overexposed, full_scale):
    """Mark of each overexposed row on the dark row after it, in % of its gain's full scale.

    The nominal gain refers each output to the pixel node, so a gain error e adds e times
    the difference of the two dark rows' own steps. In our order those agree within
    0.05 mV (about 1 uV at e = 3 %). In the conventional order the row after an overexposed
    row steps up to 9 mV more, so its printed figure may be off by a few tenths of a mV.
    """
    found = []
    for index, gain in sorted(overexposed.items()):
        if gain not in full_scale:
            raise MeasureError(f"no full scale given for gain {gain:g}")
        scale = full_scale[gain]
        references = [dark(rows, index - back) for back in range(REFERENCES, 0, -1)]
        after = dark(rows, index + 1)
        over = find_row(rows, index)
        if over.vs > CLAMPED:
            raise MeasureError(f"overexposed row {index} has PD at {over.vs:.3f} V at its sample, "
                               f"its junction never clamped")
        drift = (residual(references[-1], gain) - residual(references[-2], gain)) / scale * 100
        if abs(drift) > SETTLED:
            raise MeasureError(f"dark rows {references[-2].index} and {references[-1].index} differ by "
                               f"{drift:.4f} % of full scale, the reference before row {index} is not settled")
        mark = residual(after, gain) - residual(references[-1], gain)
        found.append({"row": index, "gain": gain, "pct": mark / scale * 100, "volts": mark,
                      "drift": drift, "pd": over.vs, "vout": over.vout})
    return found


def worst(found):
    return max(found, key=lambda mark: abs(mark["pct"]))


def figures_of(found, prefix):
    figures = [(f"{prefix}mark_pct", abs(worst(found)["pct"]))]
    for gain in sorted({mark["gain"] for mark in found}):
        own = worst([mark for mark in found if mark["gain"] == gain])
        figures += [(f"{prefix}mark_{label(gain)}_pct", own["pct"]),
                    (f"{prefix}mark_{label(gain)}_uv", own["volts"] * 1e6),
                    (f"{prefix}over_vout_{label(gain)}_v", own["vout"])]
    return figures


def main(argv=None):
    parser = Parser(prog="python3 -m measure.overexposure")
    parser.add_argument("table")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--over", type=row_gains, required=True,
                        help="ROW:GAIN of each overexposed row in the parasitic-insensitive order")
    parser.add_argument("--conventional", type=row_gains, default={},
                        help="ROW:GAIN of each overexposed row in the conventional order")
    parser.add_argument("--fs", type=number_map, required=True)
    parser.add_argument("--signal", default="vdiff")
    args = parser.parse_args(argv)
    shared = set(args.over) & set(args.conventional)
    if shared:
        raise MeasureError(f"row {min(shared)} is given in both orders")
    for gain, scale in args.fs.items():
        if scale <= 0:
            raise MeasureError(f"full scale of x{gain:g} must be positive")

    table, rows = load_rows(args.table, args.signal, extra=("col",), count=args.rows)
    ours = marks(rows, args.over, args.fs)
    conventional = marks(rows, args.conventional, args.fs) if args.conventional else []

    # SATURATION
    # PD and the column at each overexposed row's s_sig fall, the highest of them
    every = ours + conventional
    columns = [float(np.interp(find_row(rows, mark["row"]).ssig_fall, table["time"], table["col"]))
               for mark in every]

    figures = figures_of(ours, "")
    if conventional:
        figures += figures_of(conventional, "conv_")
    # Lowest pixel node of any pixel over the whole run. The follower's drain is on the pixels'
    # supply, so its gate-to-drain voltage is that supply less this figure.
    deepest = min(float(np.min(table[name])) for name in pixel_columns(table))
    figures += [
        ("over_pd_v", max(mark["pd"] for mark in every)),
        ("pd_min_v", deepest),
        ("over_col_v", max(columns)),
        ("reference_drift_pct", max(abs(mark["drift"]) for mark in every)),
        ("rows", len(rows)),
    ]
    return figures


if __name__ == "__main__":
    run(main)
