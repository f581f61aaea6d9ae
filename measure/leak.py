from .cli import Parser, number, run
from .rows import find_row, load_rows
from .table import MeasureError

BRIGHT_STEP = 10e-3    # least bright-row step, V
GAIN_TOLERANCE = 0.25  # fitted gain may differ from nominal by this share


def main(argv=None):
    parser = Parser(prog="python3 -m measure.leak")
    parser.add_argument("table")
    parser.add_argument("--gain", type=number, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--bright-row", type=int, required=True)
    parser.add_argument("--dark-row", type=int, required=True)
    parser.add_argument("--ref-row", type=int, required=True)
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--name", default="leak_pct")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    if args.gain <= 0:
        raise MeasureError("--gain must be positive")
    if args.dark_row <= args.bright_row:
        raise MeasureError("--dark-row must come after --bright-row")
    if args.ref_row >= args.bright_row:
        raise MeasureError("--ref-row must come before --bright-row")

    _, rows = load_rows(args.table, args.signal, count=args.rows)
    bright = find_row(rows, args.bright_row)
    dark = find_row(rows, args.dark_row)
    reference = find_row(rows, args.ref_row)
    if abs(bright.step - reference.step) < BRIGHT_STEP:
        raise MeasureError(f"bright row {bright.index} steps only "
                           f"{(bright.step - reference.step) * 1e3:.3f} mV above the reference row")

    # GAIN AND OFFSET
    # Both come from the reference and bright rows, which follow rows of the same kind, so a
    # gain error times the difference of two dark steps is never read as leak.
    gain = (bright.vout - reference.vout) / (bright.step - reference.step)
    if abs(gain / args.gain - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"fitted gain {gain:.4f} is far from the nominal {args.gain}")
    offset = reference.vout - gain * reference.step

    residual = dark.vout - offset - gain * dark.step
    leak = residual / (gain * bright.step) * 100
    return [(args.name, leak), (f"{args.prefix}bright_step_v", bright.step),
            (f"{args.prefix}leak_gain", gain)]


if __name__ == "__main__":
    run(main)
