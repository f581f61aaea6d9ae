import re
from pathlib import Path

from .cli import Parser, run
from .netlist import read_netlist, subcircuits
from .table import MeasureError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def open_flat(lines, start, end, outputs, gates, opened):
    """Move the output terminal of each output device (gate on a cascode line) to the opened net."""
    count = {(output, gate): 0 for output in outputs for gate in gates}
    for number in range(start + 1, end):
        words = lines[number].split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[5].lower() not in MOS_MODELS:
            continue
        gate = words[2].upper()
        if gate not in gates:
            continue
        for position in (1, 3):
            net = words[position].upper()
            if net in outputs:
                words[position] = opened[net]
                count[(net, gate)] += 1
                lines[number] = " ".join(words)
    missing = [f"{gate} on {output}" for (output, gate), value in count.items() if value == 0]
    if missing:
        raise MeasureError("no output device with " + ", ".join(missing))
    return sum(count.values())


def open_hierarchical(lines, start, end, amplifier, amplifier_ports, outputs, opened):
    """Connect the amplifier instance's outputs to the opened nets."""
    instances = []
    for number in range(start + 1, end):
        words = lines[number].split()
        nets = [word for word in words[1:] if "=" not in word]
        if words and words[0][0].lower() == "x" and nets and nets[-1].lower() == amplifier:
            instances.append((number, words))
    if len(instances) != 1:
        raise MeasureError(f"{len(instances)} instances of {amplifier} in the core, expected 1")
    number, words = instances[0]
    count = 0
    for index, port in enumerate(amplifier_ports):
        if port.upper() in outputs:
            if words[1 + index].upper() != port.upper():
                raise MeasureError(f"{amplifier} port {port} meets net {words[1 + index]}")
            words[1 + index] = opened[port.upper()]
            count += 1
    if count != len(outputs):
        raise MeasureError(f"{amplifier} has {count} of the outputs {', '.join(sorted(outputs))}")
    lines[number] = " ".join(words)
    return count


def main(argv=None):
    parser = Parser(prog="python3 -m measure.openloop")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--amplifier", default="ota")
    parser.add_argument("--outputs", default="OUTP,OUTN")
    parser.add_argument("--gates", default="VBPC,VBNC")
    parser.add_argument("--prefix", default="A")
    args = parser.parse_args(argv)
    outputs = [name.upper() for name in args.outputs.split(",")]
    gates = {name.upper() for name in args.gates.split(",")}
    opened = {name: args.prefix + name for name in outputs}

    lines = read_netlist(args.netlist)
    cells = subcircuits(lines)
    if args.cell.lower() not in cells:
        raise MeasureError(f"no subcircuit {args.cell} in {args.netlist}")
    start, end, ports = cells[args.cell.lower()]
    if any(name.upper() in (port.upper() for port in ports) for name in opened.values()):
        raise MeasureError(f"{args.cell} already has a port named like the opened outputs")

    # EXTRACTED OR SCHEMATIC
    # An extracted core is flat, so its output cascodes are found by their gate lines.
    # A schematic core instantiates the amplifier, whose outputs are moved as a whole.
    hierarchical = any(words and words[0][0].lower() == "x" and
                       [word for word in words if "=" not in word][-1].lower() == args.amplifier.lower()
                       for words in (lines[number].split() for number in range(start + 1, end)))
    if hierarchical:
        if args.amplifier.lower() not in cells:
            raise MeasureError(f"no subcircuit {args.amplifier} in {args.netlist}")
        amplifier_ports = cells[args.amplifier.lower()][2]
        count = open_hierarchical(lines, start, end, args.amplifier.lower(), amplifier_ports,
                                  set(outputs), opened)
    else:
        count = open_flat(lines, start, end, set(outputs), gates, opened)

    header = lines[start].split()
    header[1] = f"{args.cell}_open"
    at = next((index for index, word in enumerate(header) if "=" in word), len(header))
    header[at:at] = [opened[name] for name in outputs]
    lines[start] = " ".join(header)
    lines[end] = re.sub(rf"(?i)^(\.ends)\s+{re.escape(args.cell)}\b", rf"\1 {args.cell}_open", lines[end])
    Path(args.output).write_text("\n".join(lines) + "\n")
    return [("opened_terminals", count)]


if __name__ == "__main__":
    run(main)
