from .cli import Parser, run
from .netlist import read_netlist, subcircuits
from .table import MeasureError

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def farads(text):
    try:
        if text[-1].lower() in UNITS:
            return float(text[:-1]) * UNITS[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise MeasureError(f"garbled capacitance {text!r}") from None


def main(argv=None):
    parser = Parser(prog="python3 -m measure.coupling")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--between", required=True)
    parser.add_argument("--name", default="cp_ff")
    args = parser.parse_args(argv)
    nets = [net.lower() for net in args.between.split(",")]
    if len(nets) != 2 or nets[0] == nets[1]:
        raise MeasureError("--between takes two different nets")

    lines = read_netlist(args.netlist)
    cells = subcircuits(lines)
    if args.cell.lower() not in cells:
        raise MeasureError(f"no subcircuit {args.cell} in {args.netlist}")
    start, end, _ = cells[args.cell.lower()]

    # WIRING CAPACITORS
    # The extraction lists each coupling as a two-terminal C element, in either order.
    seen = set()
    total = 0.0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"garbled capacitor line {line!r}")
        ends = {words[1].lower(), words[2].lower()}
        seen |= ends
        if ends == set(nets):
            total += farads(words[3])
    absent = [net for net in nets if net not in seen]
    if absent:
        raise MeasureError(f"no wiring capacitor of {args.cell} touches {', '.join(absent)}; "
                           "is the cell extracted?")
    return [(args.name, total * 1e15)]


if __name__ == "__main__":
    run(main)
