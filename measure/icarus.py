import re
import shutil
import subprocess
from pathlib import Path

from .cli import Parser, run
from .table import MeasureError

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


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

    # FIGURES
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise MeasureError(f"{match.group(1)} printed twice")
            try:
                figures[match.group(1)] = int(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled figure line {line.strip()!r}") from None
    missing = [name for name in args.expect.split(",") if name not in figures]
    if missing:
        raise MeasureError(f"the bench printed no {', '.join(missing)}")
    return list(figures.items())


if __name__ == "__main__":
    run(main)
