from .cli import Parser, label, number_list, number_map, run
from .rows import check_full_scale, gain_of, judged, load_rows
from .table import MeasureError

SIGN_STEP = 10e-3      # least pixel step for the polarity check, V


def main(argv=None):
    parser = Parser(prog="python3 -m measure.readout")
    parser.add_argument("table")
    parser.add_argument("--gains", type=number_list, required=True)
    parser.add_argument("--fs", type=number_map, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--signal", default="vdiff")
    args = parser.parse_args(argv)
    if any(gain <= 0 for gain in args.gains):
        raise MeasureError("--gains must all be positive")
    for gain, full_scale in args.fs.items():
        if full_scale <= 0:
            raise MeasureError(f"full scale of gain {label(gain)} must be positive")

    _, rows = load_rows(args.table, args.signal, count=args.rows)
    rows = judged(rows, args.skip)

    hold_errors = {}
    end_errors = {}
    largest = {}
    for row in rows:
        gain = gain_of(row, args.gains)
        if gain not in args.fs:
            raise MeasureError(f"no full scale given for gain {label(gain)}")
        largest[gain] = max(largest.get(gain, -float("inf")), row.step)
        expected = gain * row.step
        scale = 100 / (gain * args.fs[gain])
        end_errors[row.index] = abs(row.vout - expected) * scale
        hold_errors[row.index] = row.hold_error(expected) * scale

    # A run without a bright row cannot show the polarity, so it fails here.
    bright = [row for row in rows if row.step > SIGN_STEP]
    if not bright:
        raise MeasureError(f"no judged row steps more than {SIGN_STEP * 1e3:g} mV, polarity unchecked")
    sign_ok = all(row.vout > 0 for row in bright)

    # FULL SCALE
    for gain, step in largest.items():
        check_full_scale(step, args.fs[gain], f"the {label(gain)} rows")

    figures = [
        ("error_pct_fs", max(hold_errors.values())),
        ("error_end_pct_fs", max(end_errors.values())),
        ("rows", len(rows)),
        ("sign_ok", int(sign_ok)),
    ]
    # peak to peak of the held output while valid is high, the converter's view
    figures.append(("hold_wander_mv", max(row.hold_max - row.hold_min for row in rows) * 1e3))
    figures += [(f"step_max_{label(gain)}_mv", step * 1e3) for gain, step in sorted(largest.items())]
    figures += [(f"row{index}_error_pct_fs", error) for index, error in hold_errors.items()]
    for row in rows:
        figures += [(f"row{row.index}_step_mv", row.step * 1e3), (f"row{row.index}_out_mv", row.vout * 1e3)]
    return figures


if __name__ == "__main__":
    run(main)
