import numpy as np

from .cli import Parser, number, run
from .rows import (END_FRACTION, check_count, check_full_scale, logic_edges, numbered_windows, pixel_columns,
                   sample_falls, segment, window_mean)
from .table import MeasureError, load

EDGE_GUARD = 20e-9     # transfer phase ends this long before the hold edge, s


def settling_time(time, values, start, stop, final, tolerance):
    times, samples = segment(time, values, start, stop)
    deviation = samples - final
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if not outside.size:
        raise MeasureError(f"signal stays within {tolerance:g} V of its final value (no step)")
    last = outside[-1]
    if last == len(samples) - 1:
        raise MeasureError(f"signal is still outside {tolerance:g} V of its final value when the transfer ends")

    level = final + np.sign(deviation[last]) * tolerance
    fraction = (level - samples[last]) / (samples[last + 1] - samples[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def main(argv=None):
    parser = Parser(prog="python3 -m measure.settling")
    parser.add_argument("table")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--full-scale", type=number, required=True)
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--start", default="xfer")
    parser.add_argument("--tol", type=number, default=1e-3)
    parser.add_argument("--row", type=int)
    parser.add_argument("--name", default="settle_x4_us")
    args = parser.parse_args(argv)
    if args.tol <= 0:
        raise MeasureError("--tol must be positive")
    if args.full_scale <= 0:
        raise MeasureError("--full-scale must be positive")

    signal = args.signal.lower()
    start_column = args.start.lower()
    table = load(args.table, ["time", signal, start_column, "valid", "ssig", "srst", "pd0"])
    time = table["time"]
    pixels = pixel_columns(table)

    # ROW WINDOW
    ssig_falls, srst_falls = sample_falls(table)
    windows = numbered_windows(table, ssig_falls)
    indices = [index for index, _, _ in windows]
    check_count(indices, len(ssig_falls), args.rows)
    if args.row is None:
        chosen = len(windows) - 1
    elif args.row in indices:
        chosen = indices.index(args.row)
    else:
        raise MeasureError(f"no complete row {args.row} in the run")
    index, rise, fall = windows[chosen]
    earliest = windows[chosen - 1][2] if chosen else time[0]

    # PIXEL STEP
    earlier = srst_falls[srst_falls < rise]
    if not earlier.size or earlier[-1] <= earliest:
        raise MeasureError(f"row {index} has no s_rst fall before its valid rise")
    node = table[pixels[index % len(pixels)]]
    pixel_step = float(np.interp(earlier[-1], time, node) - np.interp(ssig_falls[index], time, node))
    check_full_scale(pixel_step, args.full_scale, f"row {index}")

    # STEP START
    edges = logic_edges(table, start_column, rising=True)
    edges = edges[(edges > earliest) & (edges < rise)]
    if not edges.size:
        raise MeasureError(f"no rising edge of {start_column} before the valid rise at {rise * 1e6:.3f} us")
    start = float(edges[-1])

    # The transfer phase ends where the hold starts, or earlier where xfer
    # falls. What the output does after that belongs to the hold, which the
    # readout judges.
    # The phase is cut one guard time before that edge, so a step at the edge
    # itself is never read as settled.
    falls = logic_edges(table, start_column, rising=False)
    falls = falls[(falls > start) & (falls <= rise)]
    stop = (float(falls[0]) if falls.size else float(rise)) - EDGE_GUARD

    values = table[signal]
    final = window_mean(time, values, fall - END_FRACTION * (fall - rise), fall)
    settle = settling_time(time, values, start, stop, final, args.tol)
    step = final - float(np.interp(start, time, values))
    return [(args.name, settle * 1e6), ("step_v", step), ("pixel_step_mv", pixel_step * 1e3)]


if __name__ == "__main__":
    run(main)
