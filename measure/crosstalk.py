from .cli import Parser, label, number, number_map, run
from .rows import extract, find_row
from .table import MeasureError, load

COLUMNS = 3
MIDDLE = 1
SHORT_STEP = 0.02      # largest share of full scale a step may fall short by
SHARED = ("time", "ssig", "srst", "valid")


def column_rows(table, column, pixels):
    """Rows of one column of the array, read as measure.rows reads a single column."""
    view = {name: table[name] for name in SHARED}
    view["vdiff"] = table[f"vdiff{column}"]
    for pixel in range(pixels):
        view[f"pd{pixel}"] = table[f"c{column}pd{pixel}"]
    return extract(view)


def main(argv=None):
    parser = Parser(prog="python3 -m measure.crosstalk")
    parser.add_argument("table")
    parser.add_argument("--gain", type=number, required=True)
    parser.add_argument("--fs", type=number_map, required=True, help="full scale at the pixel for each gain")
    parser.add_argument("--rows", type=int, required=True, help="rows the testbench runs, valid or not")
    parser.add_argument("--reference", type=int, required=True, help="row where every column reads dark")
    parser.add_argument("--neighbours-step", type=int, required=True, help="row where the outer columns step")
    parser.add_argument("--middle-step", type=int, required=True, help="row where the middle column steps")
    args = parser.parse_args(argv)
    if args.gain not in args.fs:
        raise MeasureError(f"no full scale given for gain {label(args.gain)}")
    full_scale = args.fs[args.gain]
    if args.gain <= 0 or full_scale <= 0:
        raise MeasureError("gain and full scale must be positive")
    judged = (args.reference, args.neighbours_step, args.middle_step)
    if len(set(judged)) != 3 or not all(0 <= row < args.rows for row in judged):
        raise MeasureError(f"rows {judged} must differ and lie below --rows {args.rows}")

    names = list(SHARED) + [f"vdiff{column}" for column in range(COLUMNS)]
    names += [f"c{column}pd{pixel}" for column in range(COLUMNS) for pixel in range(args.rows)]
    table = load(args.table, names)

    # A run cut short holds fewer rows, and its last rows are the ones judged.
    rows = []
    for column in range(COLUMNS):
        found = column_rows(table, column, args.rows)
        last = max(row.index for row in found)
        if last != args.rows - 1:
            raise MeasureError(f"column {column} ends at row {last}, the testbench runs rows 0 to {args.rows - 1}")
        rows.append({index: find_row(found, index) for index in judged})

    outer = [column for column in range(COLUMNS) if column != MIDDLE]
    neighbour_steps = [rows[column][args.neighbours_step].step for column in outer]
    middle_step = rows[MIDDLE][args.middle_step].step
    for what, step in [("neighbour", min(neighbour_steps)), ("middle", middle_step)]:
        if step < (1 - SHORT_STEP) * full_scale:
            raise MeasureError(f"{what} step of {step * 1e3:.1f} mV is more than {SHORT_STEP:.0%} "
                               f"short of full scale {full_scale * 1e3:g} mV")

    def moved(column, row):
        return (rows[column][row].vout - rows[column][args.reference].vout) / args.gain

    # Both neighbours step together, so the middle column's share is of one neighbour's step.
    into_middle = moved(MIDDLE, args.neighbours_step) / (sum(neighbour_steps) / len(neighbour_steps))
    out_of_middle = max((moved(column, args.middle_step) / middle_step for column in outer), key=abs)
    return [
        ("crosstalk_pct", 100 * max(abs(into_middle), abs(out_of_middle))),
        ("into_middle_pct", 100 * into_middle),
        ("out_of_middle_pct", 100 * out_of_middle),
        ("neighbour_step_mv", 1e3 * min(neighbour_steps)),
        ("middle_step_mv", 1e3 * middle_step),
    ]


if __name__ == "__main__":
    run(main)
