import numpy as np

from .cli import Parser, number, number_list, run
from .rows import END_FRACTION, check_count, logic_edges, numbered_windows, sample_falls, window_mean
from .table import MeasureError, load

AZ_MARGIN = 50e-9     # end of a hold window before the crowbar opens or az rises


def held_outputs(table, signal):
    """Held output of every row, at the end of its transfer and hold.

    A row's hold ends where the crowbar opens or auto-zero starts, whichever
    comes first after its xfer rise, and the last share of that span is read.
    """
    time = table["time"]
    rises = logic_edges(table, "xfer", rising=True)
    ends = [logic_edges(table, "xfer", rising=False), logic_edges(table, "az", rising=True)]
    held = []
    for rise in rises:
        later = [edges[edges > rise][0] for edges in ends if np.any(edges > rise)]
        # stop short of either edge, which pulls the outputs together
        stop = (min(later) if later else time[-1]) - AZ_MARGIN
        if stop - rise < 200e-9:
            raise MeasureError(f"transfer and hold after {rise * 1e6:.3f} us last only {(stop - rise) * 1e9:.0f} ns")
        held.append(window_mean(time, table[signal], stop - END_FRACTION * (stop - rise), stop))
    if len(held) < 3:
        raise MeasureError(f"{len(held)} complete rows, at least 3 needed")
    return np.array(held)


def rows_to_valid(deviation, tolerance):
    """First row from which every row stays within tolerance."""
    away = np.nonzero(np.abs(deviation) > tolerance)[0]
    return int(away[-1] + 1) if away.size else 0


def main(argv=None):
    parser = Parser(prog="python3 -m measure.startup")
    parser.add_argument("table")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--common", default="outcm")
    parser.add_argument("--tol", type=number, default=1e-3)
    parser.add_argument("--cm-rows", type=number_list, default=[1, 2, 3])
    args = parser.parse_args(argv)
    if args.tol <= 0:
        raise MeasureError("--tol must be positive")
    signal, common = args.signal.lower(), args.common.lower()
    table = load(args.table, ["time", signal, common, "ssig", "srst", "valid", "xfer", "az"])
    time = table["time"]
    ssig_falls, srst_falls = sample_falls(table)
    check_count([number for number, _, _ in numbered_windows(table, ssig_falls)], len(ssig_falls), args.rows)

    # PIXEL STEPS
    held = held_outputs(table, signal)
    if len(held) != args.rows:
        raise MeasureError(f"{len(held)} transfers in the run, the bench runs {args.rows} rows")
    if min(len(ssig_falls), len(srst_falls)) < len(held):
        raise MeasureError(f"{len(held)} holds but only {min(len(ssig_falls), len(srst_falls))} sampled rows")
    steps = []
    for index in range(len(held)):
        name = f"pd{index}"
        if name not in table:
            raise MeasureError(f"missing column {name}")
        steps.append(float(np.interp(srst_falls[index], time, table[name]) - np.interp(ssig_falls[index], time, table[name])))
    steps = np.array(steps)
    if abs(steps[-1]) < 1e-3:
        raise MeasureError(f"the last row steps only {steps[-1] * 1e3:.3f} mV, too little to scale the others")

    # The pixels differ slightly (dark current), so each row is held against
    # the last row's output scaled to its own step.
    deviation = held[:-1] - held[-1] * steps[:-1] / steps[-1]
    rows = rows_to_valid(deviation, args.tol)
    if rows >= len(deviation):
        raise MeasureError(f"the held output never settles within {args.tol * 1e3:g} mV")
    figures = [("rows_to_valid", rows)]
    figures += [(f"deviation_row{index}_mv", value * 1e3) for index, value in enumerate(deviation)]

    # COMMON MODE AT THE SAMPLING INSTANTS
    for value in args.cm_rows:
        if value != int(value) or value < 0:
            raise MeasureError(f"--cm-rows holds {value:g}, not a row number")
        index = int(value)
        if index >= min(len(ssig_falls), len(srst_falls)):
            raise MeasureError(f"row {index} has no s_sig and s_rst fall")
        at_sig = float(np.interp(ssig_falls[index], time, table[common]))
        at_rst = float(np.interp(srst_falls[index], time, table[common]))
        figures += [(f"cm_sig_row{index}_v", at_sig), (f"cm_rst_row{index}_v", at_rst),
                    (f"cm_move_row{index}_mv", (at_rst - at_sig) * 1e3)]
    return figures


if __name__ == "__main__":
    run(main)
