import math

from .cli import Parser, run
from .netlist import read_netlist, subcircuits
from .table import MeasureError

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}

# Extracted names of the core's nets. Magic writes a net inside a cell as INSTANCE_NET.
NETS = {
    "col": "col", "crst_col": "xcds_crst_col", "csig_col": "xcds_csig_col",
    "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "cmc": "cmc",
    "platep": "xfb_platep", "platen": "xfb_platen",
    "x1platep": "xfb_x1platep", "x1platen": "xfb_x1platen",
    "x1inp": "xfb_x1inp", "x1inn": "xfb_x1inn",
    "vss": "vss", "vddh": "vddh",
    "srst": "srst", "srstb": "srstb", "ssig": "ssig", "ssigb": "ssigb", "xfer": "xfer", "xferb": "xferb",
}
CONTROLS = [("srst", "srstb"), ("ssig", "ssigb"), ("xfer", "xferb")]
PAIRS = [("outp", "outn"), ("platep", "platen"), ("x1platep", "x1platen"), ("x1inp", "x1inn"), ("inp", "inn")]
RAILS = ["cmc", "vss", "vddh"]
EDGE_PAIR = 3.3            # V, one rise and one fall of a control and its complement
COLUMN_NETS = ["crst_col", "csig_col", "inp", "inn"]


def farads(text):
    try:
        if text[-1].lower() in UNITS:
            value = float(text[:-1]) * UNITS[text[-1].lower()]
        else:
            value = float(text)
    except (ValueError, IndexError):
        raise MeasureError(f"garbled capacitance {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"garbled capacitance {text!r}")
    return value


class Wiring:
    """Wiring capacitors of one extracted cell, summed over every C line of each net pair."""

    def __init__(self, path, cell):
        lines = read_netlist(path)
        cells = subcircuits(lines)
        if cell.lower() not in cells:
            raise MeasureError(f"no subcircuit {cell} in {path}")
        start, end, _ = cells[cell.lower()]
        self.cell = cell
        self.pairs = {}
        self.nets = set()

        # The extraction lists each coupling as a two-terminal C element, in either order.
        for line in lines[start + 1:end]:
            words = line.split()
            if not words or words[0][0].lower() != "c":
                continue
            if len(words) < 4:
                raise MeasureError(f"garbled capacitor line {line!r}")
            ends = frozenset((words[1].lower(), words[2].lower()))
            self.nets |= ends
            self.pairs[ends] = self.pairs.get(ends, 0.0) + farads(words[3])

    def require(self, nets):
        absent = [net for net in nets if net.lower() not in self.nets]
        if absent:
            raise MeasureError(f"no wiring capacitor of {self.cell} touches {', '.join(absent)}; "
                               "is the cell extracted?")

    def femtofarads(self, first, second):
        return self.pairs.get(frozenset((first.lower(), second.lower())), 0.0) * 1e15


def between(wiring, nets, name):
    wiring.require(nets)
    return [(name, wiring.femtofarads(*nets))]


def halves(wiring):
    wiring.require(NETS.values())

    def coupling(first, second):
        return wiring.femtofarads(NETS[first], NETS[second])

    figures = [("cp_ff", coupling("crst_col", "csig_col"))]

    # OTHER SUMMING NODE AND COLUMN
    # Crst's top plate is on INN and Csig's on INP, so each plate's foreign summing node is the other one.
    figures += [("crst_col_inp_ff", coupling("crst_col", "inp")),
                ("csig_col_inn_ff", coupling("csig_col", "inn")),
                ("crst_col_col_ff", coupling("crst_col", "col")),
                ("csig_col_col_ff", coupling("csig_col", "col"))]

    # GATE CHARGE
    for enable, complement in CONTROLS:
        charges = {}
        for plate in ("crst", "csig"):
            net = f"{plate}_col"
            charges[plate] = EDGE_PAIR * (coupling(net, enable) - coupling(net, complement))
            figures.append((f"gate_charge_{plate}_{enable}_fc", charges[plate]))
        figures.append((f"gate_charge_diff_{enable}_fc", abs(charges["crst"] - charges["csig"])))

    # MIRRORED PAIRS
    for left, right in PAIRS:
        for rail in RAILS:
            first = coupling(left, rail)
            second = coupling(right, rail)
            figures += [(f"{left}_{rail}_ff", first), (f"{right}_{rail}_ff", second),
                        (f"{left}_{right}_{rail}_diff_ff", abs(first - second))]
    return figures


def columns(wiring, count, nets, prefix):
    if count < 2:
        raise MeasureError("--columns needs at least two columns")
    name = {(column, net): f"{prefix.format(column)}{NETS[net]}" for column in range(count) for net in nets}
    wiring.require(name.values())

    # NEIGHBOURING COLUMNS
    figures = []
    worst = None
    for column in range(count - 1):
        for first in nets:
            for second in nets:
                value = wiring.femtofarads(name[column, first], name[column + 1, second])
                figures.append((f"col{column}_{first}_col{column + 1}_{second}_ff", value))
                if worst is None or value > worst:
                    worst = value
    for column in range(count):
        for net in nets:
            total = sum(wiring.femtofarads(name[column, net], name[other, second])
                        for other in (column - 1, column + 1) if 0 <= other < count
                        for second in nets)
            figures.append((f"col{column}_{net}_neighbours_ff", total))
    figures.append(("neighbour_worst_ff", worst))
    return figures


def main(argv=None):
    parser = Parser(prog="python3 -m measure.coupling")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="core")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--between", help="two nets, whose coupling is printed as --name")
    mode.add_argument("--halves", action="store_true", help="the core's mirrored-half figures")
    mode.add_argument("--columns", type=int, help="number of abutted columns in the cell")
    parser.add_argument("--name", default="cp_ff")
    parser.add_argument("--nets", default=",".join(COLUMN_NETS), help="core nets compared across columns")
    parser.add_argument("--prefix", default="xcol{}_", help="instance prefix of a column's nets")
    args = parser.parse_args(argv)

    if args.between is not None:
        nets = [net.lower() for net in args.between.split(",")]
        if len(nets) != 2 or nets[0] == nets[1]:
            raise MeasureError("--between takes two different nets")
    if args.columns is not None:
        picked = [net.lower() for net in args.nets.split(",")]
        unknown = [net for net in picked if net not in NETS]
        if unknown or not picked:
            raise MeasureError(f"unknown core net {', '.join(unknown)} in --nets")
        if "{}" not in args.prefix:
            raise MeasureError("--prefix needs {} for the column number")

    wiring = Wiring(args.netlist, args.cell)
    if args.between is not None:
        return between(wiring, nets, args.name)
    if args.halves:
        return halves(wiring)
    return columns(wiring, args.columns, picked, args.prefix)


if __name__ == "__main__":
    run(main)
