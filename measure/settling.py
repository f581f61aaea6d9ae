import numpy as np

from .cli import Parser, number, run
from .rows import END_FRACTION, logic_edges, sample_falls, row_number, segment, valid_windows, window_mean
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
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--start", default="xfer")
    parser.add_argument("--tol", type=number, default=1e-3)
    parser.add_argument("--row", type=int)
    parser.add_argument("--name", default="settle_x4_us")
    args = parser.parse_args(argv)
    if args.tol <= 0:
        raise MeasureError("--tol must be positive")

    signal = args.signal.lower()
    start_column = args.start.lower()
    required = ["time", signal, start_column, "valid"] + (["ssig", "srst"] if args.row is not None else [])
    table = load(args.table, required)
    time = table["time"]

    # ROW WINDOW
    windows = valid_windows(table)
    if args.row is None:
        chosen = len(windows) - 1
    else:
        ssig_falls, _ = sample_falls(table)
        numbers = []
        for position, (rise, _) in enumerate(windows):
            previous_fall = windows[position - 1][1] if position else -np.inf
            numbers.append(row_number(ssig_falls, rise, previous_fall))
        if args.row not in numbers:
            raise MeasureError(f"no complete row {args.row} in the run")
        chosen = numbers.index(args.row)
    rise, fall = windows[chosen]
    earliest = windows[chosen - 1][1] if chosen else time[0]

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
    return [(args.name, settle * 1e6), ("step_v", step)]


if __name__ == "__main__":
    run(main)
