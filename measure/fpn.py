import argparse

import numpy as np

from .cli import Parser, number, number_map, run
from .rows import load_rows
from .table import MeasureError


def row_range(text):
    first, separator, last = text.partition(":")
    try:
        first, last = int(first), int(last)
    except ValueError:
        raise argparse.ArgumentTypeError(f"row range {text!r} is not FIRST:LAST") from None
    if not separator or first > last:
        raise argparse.ArgumentTypeError(f"row range {text!r} is not FIRST:LAST")
    return first, last


def rows_between(rows, first, last=None):
    kept = [row for row in rows if row.index >= first and (last is None or row.index <= last)]
    if not kept:
        where = f"from row {first} on" if last is None else f"between rows {first} and {last}"
        raise MeasureError(f"no row left to judge {where}")
    return kept


def spread(rows, gain, planted=()):
    """Pixel-referred residuals of the plain rows and their sample spread."""
    plain = [row for row in rows if row.pixel not in planted]
    if len(plain) < 2:
        raise MeasureError(f"{len(plain)} rows without a planted offset, at least 2 needed")
    pixels = [row.pixel for row in plain]
    if len(set(pixels)) < len(pixels):
        raise MeasureError(f"rows {', '.join(str(row.index) for row in plain)} read some pixel twice")
    residual = np.array([row.vout / gain - row.step for row in plain])
    return residual, float(np.std(residual, ddof=1)), len(plain)


def main(argv=None):
    parser = Parser(prog="python3 -m measure.fpn")
    parser.add_argument("table")
    parser.add_argument("--gain", type=number, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--planted", type=number_map, default={})
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--last", type=int)
    parser.add_argument("--conventional", type=row_range)
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--name", default="fpn_x1_uv")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    if args.gain <= 0:
        raise MeasureError("--gain must be positive")

    _, all_rows = load_rows(args.table, args.signal, count=args.rows)
    rows = rows_between(all_rows, args.skip, args.last)
    planted = {}
    for pixel, offset in args.planted.items():
        if pixel != int(pixel) or pixel < 0:
            raise MeasureError(f"planted pixel {pixel:g} is not a pixel index")
        planted[int(pixel)] = offset

    # PIXEL-REFERRED OUTPUTS
    residual, fpn, pixels = spread(rows, args.gain, planted)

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

    figures = [(args.name, fpn * 1e6), (f"{args.prefix}fpn_pixels", pixels)]
    if errors:
        figures.append((f"{args.prefix}planted_error_uv", max(errors) * 1e6))
        figures += [(f"{args.prefix}planted_pixel{pixel}_uv", value * 1e6) for pixel, value in recovered]
    figures += [
        (f"{args.prefix}column_offset_uv", float(np.mean(residual)) * 1e6),
        (f"{args.prefix}rows", len(rows)),
    ]

    # CONVENTIONAL ORDER
    if args.conventional:
        conventional = rows_between(all_rows, *args.conventional)
        conv_residual, conv_fpn, conv_pixels = spread(conventional, args.gain)
        if fpn == 0:
            raise MeasureError("our order shows no spread at all, so the ratio has no value")
        figures += [
            ("fpn_conv_uv", conv_fpn * 1e6),
            ("conv_fpn_pixels", conv_pixels),
            ("conv_column_offset_uv", float(np.mean(conv_residual)) * 1e6),
            ("conv_rows", len(conventional)),
            ("fpn_ratio", conv_fpn / fpn),
        ]
    return figures


if __name__ == "__main__":
    run(main)
