import argparse

import numpy as np

from .cli import Parser, number, run
from .table import MeasureError, load


def cds_weight(frequency, t0):
    return 4 * np.sin(np.pi * frequency * t0) ** 2


def integrated_rms(frequency, density, squared=False, t0=None):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and strictly ascending")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    power = density if squared else density ** 2
    if t0 is not None:
        power = power * cds_weight(frequency, t0)
    return float(np.sqrt(np.trapezoid(power, frequency)))


def quadrature(terms):
    return float(np.sqrt(np.sum(np.square(terms))))


def parse_terms(text):
    terms = {}
    for item in text.split(","):
        name, separator, value = item.partition("=")
        if not separator or not name:
            raise argparse.ArgumentTypeError(f"term {item!r} is not NAME=VALUE")
        terms[name] = number(value)
    return terms


def main(argv=None):
    parser = Parser(prog="python3 -m measure.noise")
    parser.add_argument("table", nargs="?")
    parser.add_argument("--column", default="onoise_spectrum")
    parser.add_argument("--squared", action="store_true")
    parser.add_argument("--gain", type=number)
    parser.add_argument("--t0", type=number)
    parser.add_argument("--weight", choices=("cds", "none"), default="cds")
    parser.add_argument("--name")
    parser.add_argument("--sum", type=parse_terms)
    parser.add_argument("--unit", choices=("v", "uv"), default="v")
    args = parser.parse_args(argv)

    # QUADRATURE SUM
    if args.sum is not None:
        if args.table is not None:
            raise MeasureError("--sum takes no table")
        scale = 1e6 if args.unit == "v" else 1.0
        return [(args.name or "total_uv", quadrature(list(args.sum.values())) * scale)]

    # SPECTRUM
    if args.table is None:
        raise MeasureError("a table or --sum is needed")
    if args.gain is None or args.gain <= 0:
        raise MeasureError("--gain must be given and positive")
    if args.name is None:
        raise MeasureError("--name must be given")
    if args.weight == "cds" and (args.t0 is None or args.t0 <= 0):
        raise MeasureError("--weight cds needs a positive --t0")
    column = args.column.lower()
    table = load(args.table, ["frequency", column])
    t0 = args.t0 if args.weight == "cds" else None
    rms = integrated_rms(table["frequency"], table[column], args.squared, t0)
    return [(args.name, rms / args.gain * 1e6)]


if __name__ == "__main__":
    run(main)
