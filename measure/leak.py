from .cli import Parser, number, run
from .rows import find_row, load_rows
from .table import MeasureError

BRIGHT_STEP = 10e-3    # least bright-row step, V


def main(argv=None):
    parser = Parser(prog="python3 -m measure.leak")
    parser.add_argument("table")
    parser.add_argument("--gain", type=number, required=True)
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

    _, rows = load_rows(args.table, args.signal)
    bright = find_row(rows, args.bright_row)
    dark = find_row(rows, args.dark_row)
    reference = find_row(rows, args.ref_row)
    if abs(bright.step) < BRIGHT_STEP:
        raise MeasureError(f"bright row {bright.index} steps only {bright.step * 1e3:.3f} mV")

    def residual(row):
        return row.vout / args.gain - row.step

    leak = (residual(dark) - residual(reference)) / bright.step * 100
    return [(args.name, leak), (f"{args.prefix}bright_step_v", bright.step)]


if __name__ == "__main__":
    run(main)
