import shutil
import subprocess
from pathlib import Path

from .cli import Parser, printed_figures, run
from .table import MeasureError


def main(argv=None):
    parser = Parser(prog="python3 -m measure.icarus")
    parser.add_argument("sources", nargs="+")
    parser.add_argument("--top", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--expect", required=True)
    args = parser.parse_args(argv)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    folder = Path(args.dir)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    sources = []
    for name in args.sources:
        path = Path(name).resolve()
        if not path.is_file():
            raise MeasureError(f"{name}: no such file")
        sources.append(str(path))

    # BUILD AND RUN
    image = folder / f"{args.top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", args.top, "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {(build.stderr or build.stdout).strip().splitlines()[0]}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{args.top}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}, see {folder / (args.top + '.log')}")

    return printed_figures(log, args.expect, int, "the bench", unique=True)

if __name__ == "__main__":
    run(main)
