from .table import MeasureError, read_text


def read_netlist(path):
    text = read_text(path)
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    found = {}
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            end = next((later for later in range(number + 1, len(lines))
                        if lines[later].split()[:1] and lines[later].split()[0].lower() == ".ends"), None)
            if end is None:
                raise MeasureError(f"subcircuit {words[1]} has no .ends")
            ports = [word for word in words[2:] if "=" not in word]
            found[words[1].lower()] = (number, end, ports)
    return found
