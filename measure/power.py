from .cli import Parser, number, run
from .rows import window_mean
from .table import MeasureError, load


def parse_supplies(text):
    supplies = {}
    for item in text.split(","):
        name, separator, voltage = item.partition(":")
        if not separator or not name or not voltage:
            raise MeasureError(f"supply {item!r} is not NAME:VOLTAGE")
        supplies[name.lower()] = voltage.lower()
    return supplies


def parse_split(text):
    """NAME:NODE:UPPER:LOWER, a supply's current shared out at a node."""
    parts = text.split(":")
    if len(parts) != 4 or not all(parts):
        raise MeasureError(f"split {text!r} is not SUPPLY:NODE:UPPER:LOWER")
    return [part.lower() for part in parts]


def supply_voltage(table, name, voltage):
    try:
        return float(voltage)
    except ValueError:
        pass
    if voltage not in table:
        raise MeasureError(f"supply {name}: {voltage!r} is neither a number nor a column of the table")
    return table[voltage]


def main(argv=None):
    parser = Parser(prog="python3 -m measure.power")
    parser.add_argument("table")
    parser.add_argument("--supplies", type=parse_supplies, required=True)
    parser.add_argument("--from", dest="start", type=number, required=True)
    parser.add_argument("--to", dest="stop", type=number, required=True)
    parser.add_argument("--split", type=parse_split)
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)

    required = ["time"] + [f"i_{name}" for name in args.supplies]
    if args.split:
        supply, node = args.split[:2]
        if supply not in args.supplies:
            raise MeasureError(f"split names supply {supply}, which --supplies does not list")
        required.append(node)
    table = load(args.table, required)
    time = table["time"]
    if not time[0] <= args.start < args.stop <= time[-1]:
        raise MeasureError(f"window {args.start:g} to {args.stop:g} s is not inside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")

    # Source currents are negative while the source delivers.
    powers = {}
    for name, voltage in args.supplies.items():
        delivered = -supply_voltage(table, name, voltage) * table[f"i_{name}"]
        powers[name] = window_mean(time, delivered, args.start, args.stop) * 1e6

    figures = [("power_uw", sum(powers.values()))]
    figures += [(f"power_{name}_uw", value) for name, value in powers.items()]

    # SPLIT AT A NODE
    # The supply's current crosses the node, so the part of its power below the node is the
    # current times the node's voltage, and the rest is spent above it.
    if args.split:
        supply, node, upper, lower = args.split
        below = window_mean(time, -table[node] * table[f"i_{supply}"], args.start, args.stop) * 1e6
        figures += [(f"power_{upper}_uw", powers[supply] - below), (f"power_{lower}_uw", below)]
    return [(args.prefix + name, value) for name, value in figures]


if __name__ == "__main__":
    run(main)
