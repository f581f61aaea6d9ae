import argparse
import math
import re
import sys
from pathlib import Path

from .table import MeasureError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"garbled number {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def number_list(text):
    return [number(item) for item in text.split(",")]


def number_map(text):
    mapping = {}
    for item in text.split(","):
        key, separator, value = item.partition(":")
        if not separator:
            raise argparse.ArgumentTypeError(f"{item!r} is not KEY:VALUE")
        mapping[number(key)] = number(value)
    return mapping


FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def printed_figures(log, expect, convert, tool, unique=False):
    """Figures a simulator printed as 'name = value', every expected one present."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if unique and match.group(1) in figures:
            raise MeasureError(f"{match.group(1)} printed twice")
        try:
            figures[match.group(1)] = convert(match.group(2))
        except ValueError:
            raise MeasureError(f"garbled figure line {line.strip()!r}") from None
    missing = [name for name in expect.split(",") if name not in figures]
    if missing:
        raise MeasureError(f"{tool} printed no {', '.join(missing)}")
    return list(figures.items())


def label(gain):
    return f"x{gain:g}"


def run(main, argv=None):
    try:
        figures = main(argv)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        program = Path(sys.argv[0]).stem if argv is None else "measure"
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(2)

    for name, value in figures:
        if isinstance(value, (bool, int)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.9g}")
