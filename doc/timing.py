import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "sequencer_trace.sv", ROOT / "rtl" / "cds_sequencer.sv"]
SIGNALS = ["rs", "prst", "s_sig", "s_rst", "az", "xfer", "cm1", "cm2", "g1", "valid"]
COLUMNS = ["clock"] + SIGNALS
CLOCK_NS = 100


class TraceError(Exception):
    pass


# TRACE

def simulate(folder, hold):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TraceError(f"{tool} is not installed")
    image = Path(folder) / "sequencer_trace.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-P", f"sequencer_trace.HOLD={hold}", "-s", "sequencer_trace",
                            "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        raise TraceError(f"iverilog failed: {(build.stderr or build.stdout).strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if result.returncode != 0:
        raise TraceError(f"vvp exited with {result.returncode}")
    return result.stdout


def parse(text):
    """The trace as one array a column, every line whole and every level 0 or 1."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise TraceError(f"the trace does not start with the header {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS) or not fields[0].isdigit() or any(f not in ("0", "1") for f in fields[1:]):
            raise TraceError(f"trace line {number} is not a clock and ten levels of 0 or 1: {' '.join(fields)}")
        rows.append([int(field) for field in fields])
    if len(rows) < 2:
        raise TraceError("the trace holds fewer than two clocks")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) != 1):
        raise TraceError("the trace skips a clock")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def first_valid_row(trace):
    """Clocks of the first row whose hold has valid high, from its rs rise to the next."""
    rs, valid = trace["rs"], trace["valid"]
    rises = np.nonzero((rs[1:] == 1) & (rs[:-1] == 0))[0] + 1
    valid_rises = np.nonzero((valid[1:] == 1) & (valid[:-1] == 0))[0] + 1
    if not valid_rises.size:
        raise TraceError("valid never rises in the trace")
    before = rises[rises < valid_rises[0]]
    after = rises[rises > valid_rises[0]]
    if not before.size or not after.size:
        raise TraceError("the first valid row is not whole in the trace")
    return int(before[-1]), int(after[0])


# PLOT

def plot(trace, start, stop, out, hold):
    fig = Figure(figsize=(6.4, 3.6), dpi=100)
    FigureCanvasAgg(fig)
    axis = fig.subplots()
    clocks = trace["clock"][start:stop + 1] - trace["clock"][start]
    for level, name in enumerate(reversed(SIGNALS)):
        values = trace[name][start:stop + 1]
        axis.step(clocks, level * 1.5 + values, where="post", color="C0", linewidth=1.0)
        axis.text(-3, level * 1.5 + 0.3, name, ha="right", va="center", fontsize=7)

    # converter window, the held output from valid's rise to its fall
    window = clocks[trace["valid"][start:stop + 1] == 1]
    axis.axvspan(window[0], window[-1] + 1, color="C2", alpha=0.15)
    axis.text((window[0] + window[-1]) / 2, len(SIGNALS) * 1.5 + 0.1, "converter samples the held output",
              ha="center", fontsize=7)
    for clock in (5, 20, 46, 78):
        axis.axvline(clock, color="0.7", linewidth=0.5, linestyle=":")
        axis.text(clock, -0.9, str(clock), ha="center", fontsize=6, color="0.4")

    axis.set_xlim(-1, clocks[-1])
    axis.set_ylim(-1.2, len(SIGNALS) * 1.5 + 0.6)
    axis.set_yticks([])
    axis.set_xlabel(f"clocks from row start ({CLOCK_NS} ns), hold of {hold} clocks, parasitic-insensitive order, x4",
                    fontsize=7)
    axis.tick_params(labelsize=7)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    fig.text(0.01, 0.01, "Made by doc/timing.py from an Icarus run of rtl/cds_sequencer.sv (benches/sequencer_trace.sv).",
             fontsize=5.5, color="0.4")
    fig.tight_layout(rect=(0.06, 0.03, 1, 1))
    fig.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/timing.py")
    parser.add_argument("--out", default="doc/timing.png")
    parser.add_argument("--hold", type=int, default=82)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            trace = parse(simulate(folder, args.hold))
        start, stop = first_valid_row(trace)
    except TraceError as error:
        print(f"timing.py: error: {error}", file=sys.stderr)
        sys.exit(2)
    plot(trace, start, stop, args.out, args.hold)


if __name__ == "__main__":
    main()
