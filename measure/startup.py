import numpy as np

from .cli import Parser, number, number_list, run
from .rows import END_FRACTION, logic_edges, sample_falls, window_mean
from .table import MeasureError, load


def held_outputs(table, signal):
    """Held output of every row, from the xfer fall to the next az rise."""
    time = table["time"]
    falls = logic_edges(table, "xfer", rising=False)
    rises = logic_edges(table, "az", rising=True)
    held = []
    for fall in falls:
        later = rises[rises > fall]
        stop = later[0] if later.size else time[-1]
        if stop - fall < 200e-9:
            raise MeasureError(f"hold after {fall * 1e6:.3f} us lasts only {(stop - fall) * 1e9:.0f} ns")
        held.append(window_mean(time, table[signal], stop - END_FRACTION * (stop - fall), stop))
    if len(held) < 3:
        raise MeasureError(f"{len(held)} complete rows, at least 3 needed")
    return np.array(held)


def rows_to_valid(held, tolerance):
    """First row from which every row stays within tolerance of the last one."""
    away = np.nonzero(np.abs(held[:-1] - held[-1]) > tolerance)[0]
    return int(away[-1] + 1) if away.size else 0


def main(argv=None):
    parser = Parser(prog="python3 -m measure.startup")
    parser.add_argument("table")
    parser.add_argument("--signal", default="vdiff")
    parser.add_argument("--common", default="outcm")
    parser.add_argument("--tol", type=number, default=1e-3)
    parser.add_argument("--cm-rows", type=number_list, default=[1, 2, 3])
    args = parser.parse_args(argv)
    if args.tol <= 0:
        raise MeasureError("--tol must be positive")
    signal, common = args.signal.lower(), args.common.lower()
    table = load(args.table, ["time", signal, common, "ssig", "srst", "xfer", "az"])

    held = held_outputs(table, signal)
    rows = rows_to_valid(held, args.tol)
    if rows >= len(held) - 1:
        raise MeasureError(f"the held output never settles within {args.tol * 1e3:g} mV")
    figures = [("rows_to_valid", rows)]
    figures += [(f"held_row{index}_mv", value * 1e3) for index, value in enumerate(held)]

    # COMMON MODE AT THE SAMPLING INSTANTS
    time = table["time"]
    ssig_falls, srst_falls = sample_falls(table)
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
