import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.cli import run  # noqa: E402

CLOCK = 100e-9
SAMPLE = 10e-9
EDGE = 10e-9
LOGIC = 1.2
DECOY = 2.9            # pixel node level outside its own rows
OVERSHOOT = 0.05       # pixel node above VS at row start, V
IDLE = 10              # clocks after the last row
AZ_DELAY = 30e-9       # output held past the valid fall
A_SF = 0.84            # pixel node to column slope
VGS = 1.1              # pixel node to column level


# TABLE FILES

def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    return path


def garble(path, column, row=5, text="1.2.3e-4"):
    lines = Path(path).read_text().splitlines()
    position = lines[0].split().index(column)
    fields = lines[row].split()
    fields[position] = text
    lines[row] = " ".join(fields)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def drop_column(path, column):
    lines = Path(path).read_text().splitlines()
    position = lines[0].split().index(column)
    kept = []
    for line in lines:
        fields = line.split()
        del fields[position]
        kept.append(" ".join(fields))
    Path(path).write_text("\n".join(kept) + "\n")
    return path


def cut(path, stop):
    """Drop the lines after time stop, as ngspice leaves the table of a run that ends early."""
    lines = Path(path).read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= stop]
    assert 2 < len(kept) < len(lines)
    Path(path).write_text("\n".join(kept) + "\n")
    return path


def row_start(row, hold=20):
    return row * (78 + hold) * CLOCK


# ROW SIGNALS

def ramp(time, at):
    return np.clip((time - at) / EDGE + 0.5, 0.0, 1.0)


def pulse(time, on, off):
    return LOGIC * (ramp(time, on) - ramp(time, off))


def row_columns(vr, vs, vout, hold=20, pixels=None, tau=0.15e-6, bumps=(), tail=0, drop=None,
                crowbar_in_hold=False):
    """One row a pixel step. bumps holds (row, delay after valid rise, width, volts).

    The column follows the selected pixel node as A_SF * pd - VGS and falls to 0 between rows.
    drop = (d0, d1) adds columns midN at col + d0 + d1 * col while pixel N is selected.
    crowbar_in_hold keeps xfer high until the next row starts.
    """
    count = len(vr)
    pixels = pixels or count
    length = (78 + hold) * CLOCK
    stop = count * length + (tail or IDLE) * CLOCK
    time = np.arange(int(round(stop / SAMPLE)) + 1) * SAMPLE
    if tail:
        count += 1
        vr, vs, vout = list(vr) + [vr[0]], list(vs) + [vs[0]], list(vout) + [vout[0]]

    columns = {"time": time}
    for name in ("ssig", "srst", "xfer", "valid"):
        columns[name] = np.zeros_like(time)
    vdiff = np.zeros_like(time)
    column = np.zeros_like(time)
    nodes = [np.full_like(time, DECOY + 0.01 * pixel) for pixel in range(pixels)]
    sources = [np.full_like(time, DECOY) for _ in range(pixels)]

    for row in range(count):
        start = row * length
        columns["ssig"] += pulse(time, start + 5 * CLOCK, start + 20 * CLOCK)
        columns["srst"] += pulse(time, start + 5 * CLOCK, start + 46 * CLOCK)
        columns["xfer"] += pulse(time, start + 48 * CLOCK, start + (length if crowbar_in_hold else 78 * CLOCK))
        columns["valid"] += pulse(time, start + 78 * CLOCK, start + length)

        inside = (time >= start) & (time < start + length)
        breaks = start + np.array([0, 12, 21, 30, 78 + hold]) * CLOCK
        levels = [vs[row] + OVERSHOOT, vs[row], vs[row], vr[row], vr[row]]
        nodes[row % pixels][inside] = np.interp(time[inside], breaks, levels)
        column[inside] = A_SF * nodes[row % pixels][inside] - VGS
        if drop:
            sources[row % pixels][inside] = column[inside] * (1 + drop[1]) + drop[0]

        transfer = start + 48 * CLOCK
        moving = (time >= transfer) & (time < start + length + AZ_DELAY)
        vdiff[moving] = vout[row] * (1 - np.exp(-(time[moving] - transfer) / tau))

    for row, delay, width, volts in bumps:
        rise = row * length + 78 * CLOCK
        vdiff[(time >= rise + delay) & (time < rise + delay + width)] += volts

    columns["vdiff"] = vdiff
    columns["col"] = column
    for pixel, node in enumerate(nodes):
        columns[f"pd{pixel}"] = node
    if drop:
        for pixel, source in enumerate(sources):
            columns[f"mid{pixel}"] = source
    return columns


def row_table(path, vr, vs, vout, **options):
    return write_table(path, row_columns(vr, vs, vout, **options))


# RUNNERS

def figures(text):
    result = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"not a figure line: {line!r}"
        result[name] = float(value)
    return result


def call(main, argv, capsys):
    """Run a CLI in this process and return its figures."""
    run(main, [str(item) for item in argv])
    return figures(capsys.readouterr().out)


def fails(main, argv, capsys):
    """Run a CLI in this process, expect exit status 2 with one error line and no figure."""
    try:
        run(main, [str(item) for item in argv])
    except SystemExit as stop:
        captured = capsys.readouterr()
        assert stop.code == 2
        assert captured.out == ""
        assert len(captured.err.strip().splitlines()) == 1
        return captured.err
    raise AssertionError("command did not fail")


def command(module, *argv):
    """Run python3 -m measure.MODULE in a fresh interpreter."""
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, argv)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
