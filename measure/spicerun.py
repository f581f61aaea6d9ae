import os
import re
import subprocess
from pathlib import Path

from .cli import Parser, printed_figures, run
from .table import MeasureError

FAILURE = re.compile(r"error|aborted|timestep too small|unable to open|mismatched XSPICE", re.IGNORECASE)


def spiceinit(folder):
    """Device models that the kit compiles for ngspice, one thread a run."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    models = sorted((Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise MeasureError(f"no compiled device models under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {model}" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(text, folder, stem):
    """Run one deck in folder as STEM.spice, its log kept as STEM.log."""
    folder = Path(folder)
    run_deck = folder / f"{stem}.spice"
    run_deck.write_text(text)
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / (stem + '.log')}")
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if failed:
        raise MeasureError(f"ngspice reported: {failed[0].strip()}")
    return log


def main(argv=None):
    parser = Parser(prog="python3 -m measure.spicerun")
    parser.add_argument("deck")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--include", action="append", default=[])
    parser.add_argument("--expect", required=True)
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"{deck}: cannot read ({error})") from None
    folder = Path(args.dir)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    includes = []
    for name in args.include:
        path = Path(name).resolve()
        if not path.is_file():
            raise MeasureError(f"{name}: no such file")
        includes.append(f".include {path}")

    # DECK
    # The title line stays first, the included netlists follow it.
    title, _, body = text.partition("\n")
    log = simulate("\n".join([title, *includes, body]), folder, deck.stem)
    return printed_figures(log, args.expect, float, "ngspice")

if __name__ == "__main__":
    run(main)
