"""Parallel unit cells merged for simulation.

A bank built from repeated unit cells puts N instances of one cell on the same nodes. Their
devices see the same voltages, so the simulator can take one copy of the cell with every
transistor at m=N and every capacitor and resistor scaled by N: the currents, charges and noise
are those of the N copies. The netlist itself keeps the repeated instances. A threshold drawn
for each device (mismatch) makes the copies differ, so runs with mismatch take the netlist as
it is."""

from atarin.mismatch import _net, read_subckts

MERGED_HEADER = "* Repeated unit cells on the same nodes merged by atarin/merge.py (generated)\n"


def _mergeable(cell):
    """A cell whose body holds only transistors, capacitors and resistors."""
    return all(words[0][0].upper() in "NCR" for _, words in cell.lines)


def _scaled_value(value, count):
    if value.startswith("{") and value.endswith("}"):
        return f"{{({value[1:-1]})*{count}}}"
    return f"{{({value})*{count}}}"


def _inline(cell, nodes, instance, count):
    """Lines of one copy of cell for instance with the weight of count copies."""
    nets = {port.lower(): node for port, node in zip(cell.ports, nodes)}
    prefix = instance.lower()

    def net(name):
        return _net(name, nets, f"{prefix}_")

    lines = []
    for number, words in cell.lines:
        letter, name = words[0][0].upper(), words[0]
        where = f"{cell.name}, line {number}"
        if letter == "N":
            bare = [word for word in words if "=" not in word]
            params = [word for word in words if "=" in word]
            if len(bare) != 6:
                raise ValueError(f"{where}: {name} needs 4 nodes and a model")
            multiplier = count
            kept = []
            for param in params:
                key, value = param.split("=", 1)
                if key.lower() == "m":
                    multiplier = f"{{({value.strip('{}')})*{count}}}" if not value.isdigit() else int(value) * count
                else:
                    kept.append(param)
            lines.append(" ".join([f"N{prefix}_{name[1:]}", *[net(node) for node in bare[1:5]], bare[5],
                                   *kept, f"m={multiplier}"]))
        else:
            if len(words) != 4 or any("=" in word for word in words):
                raise ValueError(f"{where}: {' '.join(words)!r} is not 'NAME NODE NODE VALUE'")
            value = _scaled_value(words[3], count) if letter == "C" else f"{{({words[3].strip('{}')})/{count}}}"
            lines.append(" ".join([f"{letter}{prefix}_{name[1:]}", net(words[1]), net(words[2]), value]))
    return lines


def merge_parallel(text):
    """The netlist text with each group of identical instances of a device-only cell on the same
    nodes replaced by one weighted copy. Subcircuits without such a group stay as written."""
    cells = read_subckts(text)
    out, body, name = [], [], None
    changed = {}
    for key, cell in cells.items():
        groups = {}
        for number, words in cell.lines:
            if words[0][0].upper() != "X" or any("=" in word for word in words):
                continue
            child = cells.get(words[-1].lower())
            if child is None or not _mergeable(child) or len(words) - 2 != len(child.ports):
                continue
            groups.setdefault(tuple(word.lower() for word in words[1:]), []).append(words[0])
        groups = {nodes: names for nodes, names in groups.items() if len(names) > 1}
        if not groups:
            continue
        lines = []
        for number, words in cell.lines:
            signature = tuple(word.lower() for word in words[1:]) if words[0][0].upper() == "X" else None
            if signature in groups:
                names = groups[signature]
                if words[0] == names[0]:
                    lines += _inline(cells[words[-1].lower()], words[1:-1], names[0], len(names))
                continue
            lines.append(" ".join(words))
        changed[key] = [f".subckt {cell.name} {' '.join(cell.ports)}", *lines, f".ends {cell.name}"]
    if not changed:
        return text
    # every subcircuit that changed is written once, in place of its first definition
    written = set()
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            body = [line]
            continue
        if name is not None:
            body.append(line)
            if keyword == ".ends":
                if name in changed:
                    if name not in written:
                        out += changed[name]
                        written.add(name)
                else:
                    out += body
                name, body = None, []
            continue
        out.append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return MERGED_HEADER + "\n".join(out) + "\n"
