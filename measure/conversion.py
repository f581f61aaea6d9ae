from .cli import Parser, number, run
from .rows import find_row, load_rows
from .table import MeasureError

ELECTRON = 1.602176634e-19


def main(argv=None):
    parser = Parser(prog="python3 -m measure.conversion")
    parser.add_argument("table")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--signal-row", type=int, required=True)
    parser.add_argument("--charge", type=number, required=True)
    parser.add_argument("--dark-row", type=int, required=True)
    args = parser.parse_args(argv)
    if args.charge <= 0:
        raise MeasureError(f"--charge must be positive, not {args.charge:g}")
    if args.signal_row == args.dark_row:
        raise MeasureError("the signal and dark rows must differ")

    _, rows = load_rows(args.table, count=args.rows)
    signal, dark = find_row(rows, args.signal_row), find_row(rows, args.dark_row)

    # The dark row's step is the reset feedthrough and the follower's channel charge, which the
    # signal row carries too, so the charge alone moves the difference.
    swing = signal.step - dark.step
    if swing <= 0:
        raise MeasureError(f"row {args.signal_row} steps {swing * 1e3:.3f} mV beyond row {args.dark_row}, "
                           "so it collected no charge")
    capacitance = args.charge / swing
    return [("pd_capacitance_ff", capacitance * 1e15),
            ("conversion_uv_per_e", ELECTRON / capacitance * 1e6),
            ("conversion_swing_mv", swing * 1e3)]


if __name__ == "__main__":
    run(main)
