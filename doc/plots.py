import argparse
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

# python3 doc/plots.py puts doc/ on the path, not the project root
sys.path.insert(1, str(Path(__file__).resolve().parents[1]))

from measure.cli import label, printed_figures  # noqa: E402
from measure.gain import fit_line, rows_by_gain  # noqa: E402
from measure.noise import quadrature  # noqa: E402
from measure.rows import find_row, judged, load_rows, logic_edges  # noqa: E402
from measure.settling import EDGE_GUARD, settling_time  # noqa: E402
from measure.table import MeasureError, read_text  # noqa: E402

# BENCH SETTINGS
# These repeat the post lines of signoff/column.toml. Every figure that the plots
# recompute is checked against the run's post.log, so a changed setting stops the script.
SKIP = 2                          # rows that start the column
GAIN_ROWS = [1, 4, 1, 4, 1, 4]    # gain bench, gain of row index modulo 6
FULL_SCALE = 0.6                  # x1 pixel-node swing, V
SETTLING_ROW = 2
TOLERANCE = 1e-3                  # settling band, V
AGREE = 1e-6                      # relative, against 9 printed digits

NOISE_TERMS = {
    "noise_sig_uv": "Csig sample",
    "noise_rst_uv": "Crst sample",
    "noise_flicker_uv": "follower 1/f",
    "noise_az_uv": "auto-zero",
    "noise_hold_uv": "hold",
}
NOISE_TOTAL = "noise_x4_uv"
NOISE_TEMP = "_temp_85"
FPN_ORDERS = {
    "parasitic-insensitive": ("fpn_x1_uv", "leak_pct"),
    "conventional": ("fpn_conv_uv", "leak_conv_pct"),
}
EXTRACTED = re.compile(r"^\* core, extracted", re.MULTILINE)

SIZE = (5, 3.2)
DPI = 100


# RUN FOLDERS

def bench_folders(run, bench, suffix=""):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    found = {}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        if not path.name.endswith(suffix):
            raise MeasureError(f"{path}: not a {bench} run at {suffix[1:] or 'a corner'}")
        found[path.name[:len(path.name) - len(suffix)]] = path
    if not found:
        raise MeasureError(f"{folder}: no runs")
    return dict(sorted(found.items(), key=lambda item: (item[0] != "tt", item[0])))


def same_corners(benches):
    names = {bench: list(folders) for bench, folders in benches.items()}
    first, *others = names
    for bench in others:
        if names[bench] != names[first]:
            raise MeasureError(f"{bench} ran at {', '.join(names[bench])}, {first} at {', '.join(names[first])}")
    return names[first]


def post_figures(folder, expect, log="post.log"):
    path = folder / log
    figures = printed_figures(read_text(path), ",".join(expect), float, str(path), unique=True)
    return dict(figures)


def check_extracted(folder):
    if not EXTRACTED.search(read_text(folder / "cells.spice")):
        raise MeasureError(f"{folder / 'cells.spice'}: the core is not the extracted netlist")


def agree(folder, name, value):
    printed = post_figures(folder, [name])[name]
    if abs(value - printed) > AGREE * max(abs(printed), 1e-12):
        raise MeasureError(f"{folder}: {name} comes out as {value:.9g} here, post.log has {printed:.9g}")


# LOADERS

def gain_rows(folder):
    check_extracted(folder)
    _, rows = load_rows(folder / "gain.txt")
    groups = rows_by_gain(judged(rows, SKIP), GAIN_ROWS)
    points = {}
    for gain, members in groups.items():
        slope, _, _ = fit_line(members, gain)
        agree(folder, f"gain_{label(gain)}", slope)
        points[gain] = (np.array([row.step for row in members]), np.array([row.vout for row in members]))
    return points


def linearity(folder):
    """Steps, held outputs and INL in %FS of the x1 rows, as measure.linearity reads them."""
    check_extracted(folder)
    _, rows = load_rows(folder / "linearity.txt")
    rows = judged(rows, SKIP)
    if len(rows) < 3:
        raise MeasureError(f"{folder}: {len(rows)} judged rows, at least 3 needed")
    slope, _, residuals = fit_line(rows, 1.0)
    if slope <= 0:
        raise MeasureError(f"{folder}: gain x1 came out as {slope:.4g}")
    inl = residuals / (slope * FULL_SCALE) * 100
    agree(folder, "inl_x1_pct", float(np.max(np.abs(inl))))
    steps = np.array([row.step for row in rows])
    return steps, np.array([row.vout for row in rows]), inl


def settling(folder):
    """Output error against time from the xfer rise of the settling row, and the settling time."""
    check_extracted(folder)
    table, rows = load_rows(folder / "settling.txt", extra=("xfer",))
    row = find_row(rows, SETTLING_ROW)
    time = table["time"]

    # The transfer phase is found as measure.settling finds it, and row.vout is its final value.
    rises = logic_edges(table, "xfer", rising=True)
    rises = rises[(rises > row.srst_fall) & (rises < row.valid_rise)]
    if not rises.size:
        raise MeasureError(f"{folder}: row {SETTLING_ROW} has no xfer rise before its valid rise")
    start = float(rises[-1])
    falls = logic_edges(table, "xfer", rising=False)
    falls = falls[(falls > start) & (falls <= row.valid_rise)]
    stop = (float(falls[0]) if falls.size else row.valid_rise) - EDGE_GUARD
    settle = settling_time(time, table["vdiff"], start, stop, row.vout, TOLERANCE)
    agree(folder, "settle_x4_us", settle * 1e6)

    shown = (time >= start) & (time <= row.valid_fall)
    return time[shown] - start, table["vdiff"][shown] - row.vout, settle, row.valid_rise - start


def noise(folder):
    check_extracted(folder)
    figures = post_figures(folder, list(NOISE_TERMS) + [NOISE_TOTAL], log="noise.log")
    terms = [figures[name] for name in NOISE_TERMS]

    # The deck sums the terms itself, so a total that differs points to a garbled log. It
    # carries each supply's terms to six digits, which bounds the agreement.
    if abs(quadrature(terms) - figures[NOISE_TOTAL]) > 1e-5 * figures[NOISE_TOTAL]:
        raise MeasureError(f"{folder}: the terms add up to {quadrature(terms):.6g} uV, "
                           f"{NOISE_TOTAL} is {figures[NOISE_TOTAL]:.6g}")
    return terms + [figures[NOISE_TOTAL]]


def fpn_seeds(run):
    folders = bench_folders(run, "fpn")
    numbers = []
    for name in folders:
        match = re.fullmatch(r"tt_sample_(\d+)", name)
        if not match:
            raise MeasureError(f"{run / 'spec/fpn' / name}: not a tt mismatch seed")
        numbers.append(int(match.group(1)))
    numbers.sort()
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"{run / 'spec/fpn'}: seeds {', '.join(map(str, numbers))} are not 1 to {len(numbers)}")
    figures = {}
    for number in numbers:
        folder = folders[f"tt_sample_{number}"]
        check_extracted(folder)
        figures[number] = post_figures(folder, [*sum(FPN_ORDERS.values(), ()), "cp_ff"])

    orders = {}
    for order, names in FPN_ORDERS.items():
        orders[order] = [np.array([figures[number][name] for number in numbers]) for name in names]
    coupling = sorted({figures[number]["cp_ff"] for number in numbers})
    return numbers, orders, coupling


def load_run(run):
    if not run.is_dir():
        raise MeasureError(f"{run}: no such folder")
    benches = {bench: bench_folders(run, bench) for bench in ("gain", "linearity", "settling")}
    benches["noise"] = bench_folders(run, "noise", NOISE_TEMP)
    corners = same_corners(benches)
    return {
        "corners": corners,
        "gain": {corner: gain_rows(benches["gain"][corner]) for corner in corners},
        "linearity": {corner: linearity(benches["linearity"][corner]) for corner in corners},
        "settling": {corner: settling(benches["settling"][corner]) for corner in corners},
        "noise": {corner: noise(benches["noise"][corner]) for corner in corners},
        "fpn": fpn_seeds(run),
    }


# PLOTS

def colours(corners):
    return {corner: f"C{index}" for index, corner in enumerate(corners)}


def figure(run, panels=1):
    fig = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(1, panels)
    fig.text(0.01, 0.01, f"Made by doc/plots.py from the sign-off run {run}, core extracted.",
             fontsize=5.5, color="0.4")
    return fig, axes


def save(fig, out, name):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / name, dpi=DPI)


def plot_transfer(data, run, out):
    fig, axis = figure(run)
    colour = colours(data["corners"])
    points = [data["linearity"][corner][:2] for corner in data["corners"]]
    points += [pair for corner in data["corners"] for pair in data["gain"][corner].values()]
    widest = max(FULL_SCALE, max(steps.max() for steps, _ in points))
    highest = max(outputs.max() for _, outputs in points)

    span = np.array([0, widest])
    for gain, style in ((1, "--"), (4, ":")):
        axis.plot(span, gain * span, style, color="0.6", lw=0.8, label=f"nominal x{gain}")
    for corner in data["corners"]:
        steps, outputs, _ = data["linearity"][corner]
        axis.plot(steps, outputs, "o", ms=3, color=colour[corner], label=corner)
        for gain, (steps, outputs) in data["gain"][corner].items():
            axis.plot(steps, outputs, "o" if gain == 1 else "s", ms=3, mfc="none", color=colour[corner])
    axis.set_xlim(0, 1.02 * widest)
    axis.set_ylim(0, 1.15 * highest)
    axis.set_xlabel("pixel-node step VR - VS (V)")
    axis.set_ylabel("held OUTP - OUTN (V)")
    axis.set_title("Transfer at x1 (circles) and x4 (squares)", fontsize=9)
    axis.legend(fontsize=6.5, ncol=2)
    save(fig, out, "transfer.png")


def plot_inl(data, run, out):
    fig, axis = figure(run)
    colour = colours(data["corners"])
    for corner in data["corners"]:
        steps, _, inl = data["linearity"][corner]
        axis.plot(steps, inl, "o-", ms=3, lw=1, color=colour[corner], label=corner)
    axis.axhline(0, color="0.6", lw=0.6)
    axis.set_xlabel("pixel-node step VR - VS (V)")
    axis.set_ylabel("INL (%FS, FS = 0.6 V)")
    axis.set_title("Integral nonlinearity at x1", fontsize=9)
    axis.legend(fontsize=6.5)
    save(fig, out, "inl.png")


def plot_settling(data, run, out):
    fig, axis = figure(run)
    colour = colours(data["corners"])
    for corner in data["corners"]:
        times, errors, settle, _ = data["settling"][corner]
        axis.plot(times * 1e6, errors * 1e3, lw=0.9, color=colour[corner],
                  label=f"{corner}, {settle * 1e6:.2f} us")
        axis.plot(settle * 1e6, np.interp(settle, times, errors) * 1e3, "o", ms=3, color=colour[corner])
    hold = min(item[3] for item in data["settling"].values())
    axis.axvline(hold * 1e6, color="0.4", lw=0.6, ls=":")
    axis.text(hold * 1e6, 200, " hold", fontsize=6.5, color="0.3")
    axis.axhspan(-TOLERANCE * 1e3, TOLERANCE * 1e3, color="0.85", lw=0)
    axis.set_yscale("symlog", linthresh=0.1)
    axis.set_ylim(-2000, 2000)
    axis.set_xlim(0, 1.3 * hold * 1e6)
    axis.set_xlabel("time after the xfer rise (us)")
    axis.set_ylabel("OUTP - OUTN less final (mV)")
    axis.set_title("Settling of a full-scale x4 step, 1 mV band shaded", fontsize=9)
    axis.legend(fontsize=6.5, loc="lower right")
    save(fig, out, "settling.png")


def plot_noise(data, run, out):
    fig, axis = figure(run)
    corners = data["corners"]
    labels = list(NOISE_TERMS.values()) + ["total"]
    width = 0.8 / len(labels)
    positions = np.arange(len(corners))
    for index, label in enumerate(labels):
        values = [data["noise"][corner][index] for corner in corners]
        axis.bar(positions + (index - (len(labels) - 1) / 2) * width, values, width,
                 color="k" if label == "total" else f"C{index}", label=label)
    axis.set_xticks(positions, [f"{corner}, 85 C" for corner in corners], fontsize=7.5)
    axis.set_ylabel("pixel-referred noise (uV rms)")
    axis.set_title("Read noise at x4 by term", fontsize=9)
    axis.legend(fontsize=6, ncol=3, loc="upper left")
    axis.set_ylim(0, 1.35 * max(max(values) for values in data["noise"].values()))
    save(fig, out, "noise.png")


def plot_fpn(data, run, out):
    fig, (left, right) = figure(run, panels=2)
    seeds, orders, coupling = data["fpn"]
    positions = np.arange(len(seeds))
    for shift, colour, (order, (fpn, leak)) in zip((-0.2, 0.2), ("C0", "C3"), orders.items()):
        left.bar(positions + shift, fpn, 0.4, color=colour, label=order)
        right.bar(positions + shift, leak, 0.4, color=colour, label=order)
    for axis in (left, right):
        axis.set_xticks(positions, seeds, fontsize=7)
        axis.set_xlabel("tt mismatch seed")
    left.set_ylabel("dark FPN at x1 (uV rms)")
    right.set_ylabel("bright-to-dark leak (% of step)")
    right.axhline(0, color="0.6", lw=0.6)
    left.legend(fontsize=6)
    left.set_title("Dark FPN", fontsize=9)
    right.set_title(f"Leak, Cp = {', '.join(f'{value:.3g}' for value in coupling)} fF", fontsize=9)
    save(fig, out, "fpn.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("--run", default="build/signoff/column")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--name", help="how the footnote names the run, such as its commit")
    args = parser.parse_args(argv)

    # Everything is read before the first plot, so a bad run leaves the old plots in place.
    try:
        data = load_run(Path(args.run))
    except MeasureError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        sys.exit(2)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for plot in (plot_transfer, plot_inl, plot_settling, plot_noise, plot_fpn):
        plot(data, args.name or args.run, out)


if __name__ == "__main__":
    main()
