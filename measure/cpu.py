import re
from pathlib import Path

from .cli import Parser, run
from .table import MeasureError

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


def main(argv=None):
    parser = Parser(prog="python3 -m measure.cpu")
    parser.add_argument("log")
    parser.add_argument("--rows", type=int, required=True)
    args = parser.parse_args(argv)
    if args.rows <= 0:
        raise MeasureError("--rows must be positive")

    path = Path(args.log)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None

    # ngspice prints this line for `rusage time`, once a run
    found = ANALYSIS_TIME.findall(text)
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time' line (the deck must call rusage time)")
    try:
        seconds = sum(float(value) for value in found)
    except ValueError:
        raise MeasureError(f"{path}: garbled analysis time {found!r}") from None
    return [("cpu_s", seconds), ("cpu_s_per_row", seconds / args.rows)]


if __name__ == "__main__":
    run(main)
