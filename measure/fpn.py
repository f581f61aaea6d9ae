import numpy as np

from .cli import Parser, number, number_map, run
from .rows import judged, load_rows
from .table import MeasureError


def main(argv=None):
    parser = Parser(prog="python3 -m measure.fpn")
    parser.add_argument("table")
    parser.add_argument("--gain", type=number, required=True)
    parser.add_argument("--planted", type=number_map, default={})
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--last", type=int)
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--name", default="fpn_x1_uv")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    if args.gain <= 0:
        raise MeasureError("--gain must be positive")

    _, rows = load_rows(args.table, args.signal)
    rows = judged(rows, args.skip)
    if args.last is not None:
        rows = [row for row in rows if row.index <= args.last]
        if not rows:
            raise MeasureError(f"no row left to judge between rows {args.skip} and {args.last}")
    planted = {}
    for pixel, offset in args.planted.items():
        if pixel != int(pixel) or pixel < 0:
            raise MeasureError(f"planted pixel {pixel:g} is not a pixel index")
        planted[int(pixel)] = offset

    # PIXEL-REFERRED OUTPUTS
    plain = [row for row in rows if row.pixel not in planted]
    if len(plain) < 2:
        raise MeasureError(f"{len(plain)} rows without a planted offset, at least 2 needed")
    residual = np.array([row.vout / args.gain - row.step for row in plain])

    # PLANTED OFFSETS
    # The pixels' own steps differ (dark current grows from row to row), so
    # each planted pixel is read against the plain ones after removing the
    # part of its step that is not the planted offset.
    errors = []
    recovered = []
    for pixel, offset in planted.items():
        own = [row.vout / args.gain - (row.step - offset) for row in rows if row.pixel == pixel]
        if not own:
            raise MeasureError(f"no judged row reads planted pixel {pixel}")
        value = float(np.mean(own) - np.mean(residual))
        recovered.append((pixel, value))
        errors.append(abs(value - offset))

    figures = [(args.name, float(np.std(residual)) * 1e6)]
    if errors:
        figures.append((f"{args.prefix}planted_error_uv", max(errors) * 1e6))
        figures += [(f"{args.prefix}planted_pixel{pixel}_uv", value * 1e6) for pixel, value in recovered]
    figures += [
        (f"{args.prefix}column_offset_uv", float(np.mean(residual)) * 1e6),
        (f"{args.prefix}rows", len(rows)),
    ]
    return figures


if __name__ == "__main__":
    run(main)
