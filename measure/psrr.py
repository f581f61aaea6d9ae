import math

import numpy as np

from .cli import Parser, label, number, number_list, run
from .rows import crossings, load_rows, sample_falls
from .table import MeasureError

STEP_TOLERANCE = 0.2   # share by which a supply step may differ from --step
STEP_SPAN = 100e-9     # supply read this long before and after an edge
CM_EARLY = 2e-9        # common mode read one edge time ahead of each sample's fall


def supply_edges(time, values, step, start):
    """Edges of one supply after start, each as (time, measured step), up or down by about step."""
    kept = time > start
    time, values = time[kept], values[kept]
    nominal = float(np.median(values))
    edges = []
    for level in (nominal - 0.5 * step, nominal + 0.5 * step):
        for rising in (True, False):
            for at in crossings(time, values, level, rising):
                before, after = np.interp([at - STEP_SPAN, at + STEP_SPAN], time, values)
                edges.append((float(at), float(after - before)))
    edges.sort()
    for at, moved in edges:
        if abs(abs(moved) - step) > STEP_TOLERANCE * step:
            raise MeasureError(f"supply edge at {at * 1e6:.3f} us moves {moved * 1e3:.3f} mV, "
                               f"not {step * 1e3:g} mV")
    return edges


def stepped_row(rows, at):
    for row in rows:
        if row.ssig_fall < at < row.srst_fall:
            return row
    raise MeasureError(f"supply step at {at * 1e6:.3f} us lies between no s_sig and s_rst fall of a read row")


def references(rows, target, gains, disturbed):
    """The nearest undisturbed rows of the same gain before and after the stepped row."""
    gain = gains[target.index % len(gains)]
    same = [row for row in rows if gains[row.index % len(gains)] == gain and row.index not in disturbed]
    before = [row for row in same if row.index < target.index]
    after = [row for row in same if row.index > target.index]
    if not before or not after:
        raise MeasureError(f"row {target.index} has no undisturbed {label(gain)} row on both sides")
    return before[-1], after[0]


def cm_move(time, cm, row):
    return float(np.interp(row.srst_fall - CM_EARLY, time, cm) - np.interp(row.ssig_fall - CM_EARLY, time, cm))


def main(argv=None):
    parser = Parser(prog="python3 -m measure.psrr")
    parser.add_argument("table")
    parser.add_argument("--gains", type=number_list, required=True, help="gain of each row, repeated")
    parser.add_argument("--rows", type=int, required=True, help="rows the testbench runs, valid or not")
    parser.add_argument("--supplies", required=True, help="supply columns, each stepped in the run")
    parser.add_argument("--step", type=number, required=True, help="size of each supply step, V")
    parser.add_argument("--settled", type=number, required=True,
                        help="largest pixel-referred difference between the two reference rows, V")
    parser.add_argument("--cm", default="sumcm", help="summing-node common-mode column")
    args = parser.parse_args(argv)
    if args.step <= 0 or args.settled <= 0:
        raise MeasureError("--step and --settled must be positive")
    if any(gain <= 0 for gain in args.gains):
        raise MeasureError("every gain must be positive")
    supplies = [name.strip().lower() for name in args.supplies.split(",")]
    if not all(supplies) or len(set(supplies)) != len(supplies):
        raise MeasureError(f"--supplies {args.supplies!r} must name each supply once")

    table, rows = load_rows(args.table, extra=supplies + [args.cm.lower()], count=args.rows)
    time = table["time"]
    cm = table[args.cm.lower()]

    # STEPS
    # Every row whose span, from the fall of the previous valid to its own, holds
    # a supply edge is disturbed and serves as no reference.
    # The supplies ramp up at the start of the run, so edges count from the first s_sig fall.
    first_sample = sample_falls(table)[0][0]
    steps = []
    for supply in supplies:
        edges = supply_edges(time, table[supply], args.step, first_sample)
        if not edges:
            raise MeasureError(f"supply {supply} never steps")
        steps += [(supply, at, moved, stepped_row(rows, at)) for at, moved in edges]
    disturbed = set()
    for _, at, _, _ in steps:
        for position, row in enumerate(rows):
            start = rows[position - 1].valid_fall if position else -math.inf
            if start <= at <= row.valid_fall:
                disturbed.add(row.index)

    # READINGS
    # The dark pixels leak between the frame reset and their own row, so their steps drift
    # from row to row (about 16 uV a row at ss_hot). The references are judged settled on
    # their outputs less their own steps, and the stepped row is read against the line
    # through them, which takes out a steady drift and keeps whatever the supply did to
    # the stepped pixel itself.
    worst = {}
    spread = 0.0
    for supply, at, moved, row in steps:
        gain = args.gains[row.index % len(args.gains)]
        before, after = references(rows, row, args.gains, disturbed)
        apart = abs((after.vout / gain - after.step) - (before.vout / gain - before.step))
        spread = max(spread, apart)
        if apart > args.settled:
            raise MeasureError(f"reference rows {before.index} and {after.index} of row {row.index} differ by "
                               f"{apart * 1e6:.1f} uV at the pixel, more than {args.settled * 1e6:g} uV")
        share = (row.index - before.index) / (after.index - before.index)
        change = row.vout / gain - ((1 - share) * before.vout + share * after.vout) / gain
        pixel_move = row.step - ((1 - share) * before.step + share * after.step)
        if change == 0:
            raise MeasureError(f"row {row.index} reads exactly its references, so no rejection follows")
        rejection = 20 * math.log10(abs(moved) / abs(change))
        cm_per_volt = (cm_move(time, cm, row) - 0.5 * (cm_move(time, cm, before) + cm_move(time, cm, after))) / moved
        key = (supply, gain)
        if key not in worst or rejection < worst[key][0]:
            worst[key] = (rejection, change, cm_per_volt, pixel_move, row.index)

    figures = []
    for supply in supplies:
        for gain in sorted({gain for name, gain in worst if name == supply}, reverse=True):
            rejection, change, cm_per_volt, pixel_move, index = worst[(supply, gain)]
            name = f"{supply}_{label(gain)}"
            figures += [
                (f"psrr_{name}_db", rejection),
                (f"{name}_uv", change * 1e6),
                (f"{name}_cm_mv_per_v", cm_per_volt * 1e3),
                (f"{name}_pd_uv", pixel_move * 1e6),
                (f"{name}_row", index),
            ]
    figures += [("reference_spread_uv", spread * 1e6), ("steps", len(steps))]
    return figures


if __name__ == "__main__":
    run(main)
