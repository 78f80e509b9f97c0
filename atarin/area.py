"""Area estimate of the analog macro from its schematic, by block."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "atarin_analog"

# Device pitches from the ASAP7 PDK Design Rule Manual, section 3.3 (FIN.S.1) and section 3.4
# (GATE.S.1, GATE.W.1). The gate is exactly 20 nm wide, so a device of 40 nm length is drawn as
# two gates in series and takes two gate pitches for each fin.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATE_LENGTH_UM = 0.020

# Wells, contacts, diffusion breaks, dummy gates and spacing. An INVx1 of the kit's cells takes 5x
# its six fins (three gate pitches by the 270 nm row), and a long multi-finger device about 1.7x
# (six active fins in a row of ten fin pitches). The macro's area sits in wide devices.
LAYOUT_OVERHEAD = 2.5

# Thin-oxide PMOS capacitor, one 20 nm gate a fin, with its gate on the filter node and its channel
# on vdd. It sees only the header's Vsg (0.265 V at tt), so it is far from full inversion. The kit
# model gives 0.044 fF a fin there at tt (make mos-cap).
MOS_FARAD_PER_FIN = 0.044e-15
MOS_DENSITY = MOS_FARAD_PER_FIN / (FIN_PITCH_UM * GATE_PITCH_UM * LAYOUT_OVERHEAD)

# Interdigitated metal fingers on the lower layers. The kit has no capacitor device and no
# capacitance table to take this from, so the figure is an assumption.
MOM_DENSITY = 2e-15

# Only the header's gate filter is a MOS capacitor. It holds a bias, so its voltage coefficient
# does not matter. The bank and dither capacitors set code steps across the full node swing and
# must be linear, so they are MOM.
MOS_CAPACITORS = {("bias", "cfilter")}

BLOCKS = {
    "bias": "bias",
    "header": "header",
    "ring": "ring",
    "coarse_bank": "banks",
    "fine_bank": "banks",
    "therm_cell": "thermometer",
    "therm_dummy": "thermometer",
    "refbuf": "refbuf",
    "ref_dither": "ref_dither",
    "strongarm": "TDC (strongarm)",
    "counter": "counter",
    "retime": "retime",
    "outbuf": "outbuf",
}

# Corner parameters at their nominal value. A capacitor scaled by wire is a wire estimate.
PARAMETERS = {"cscale": 1.0, "rscale": 1.0, "wire": 1.0}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class AreaError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    source: str
    elements: list = field(default_factory=list)


@dataclass
class Block:
    transistors: int = 0
    fins: int = 0
    gate_sites: int = 0
    mos_farad: float = 0.0
    mom_farad: float = 0.0
    ohms: float = 0.0
    resistors: int = 0

    @property
    def device_area(self):
        return self.gate_sites * FIN_PITCH_UM * GATE_PITCH_UM * LAYOUT_OVERHEAD

    @property
    def capacitor_area(self):
        return self.mos_farad / MOS_DENSITY + self.mom_farad / MOM_DENSITY

    @property
    def total_area(self):
        return self.device_area + self.capacitor_area


def number(text):
    """SPICE number with an optional scale suffix and unit letters (9.6k, 100p, 40n, 1meg)."""
    lower = text.lower()
    digits = len(lower)
    while digits and not (lower[digits - 1].isdigit() or lower[digits - 1] == "."):
        digits -= 1
    try:
        value = float(lower[:digits])
    except ValueError:
        raise AreaError(f"not a number: {text}") from None
    tail = lower[digits:]
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if tail.startswith(suffix):
            return value * SUFFIXES[suffix]
    if tail and not tail.isalpha():
        raise AreaError(f"not a number: {text}")
    return value


def value(text):
    """Element value, a number or a product of numbers and corner parameters in braces."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    result = 1.0
    for factor in body.split("*"):
        factor = factor.strip()
        if factor.lower() in PARAMETERS:
            result *= PARAMETERS[factor.lower()]
        else:
            result *= number(factor)
    return result


def logical_lines(path):
    """Lines of a deck with continuations joined and comments removed."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0]
        if " $" in text:
            text = text.split(" $")[0]
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}: continuation without a line")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_netlists(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{path}: .subckt {tokens[1]} inside {current.name}")
                name = tokens[1].lower()
                if name in subcircuits:
                    raise AreaError(f"{path}: {name} is also defined in {subcircuits[name].source}")
                current = Subcircuit(name, [t for t in tokens[2:] if "=" not in t], str(path))
                subcircuits[name] = current
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{path}: .ends outside a subcircuit")
                current = None
            elif keyword in (".ic", ".param"):
                continue
            elif keyword.startswith("."):
                raise AreaError(f"{path}: unexpected control line: {line}")
            elif current is None:
                raise AreaError(f"{path}: element outside a subcircuit: {line}")
            else:
                current.elements.append(tokens)
        if current is not None:
            raise AreaError(f"{path}: {current.name} has no .ends")
    return subcircuits


def instance_target(tokens):
    names = [t for t in tokens[1:] if "=" not in t]
    return names[-1].lower(), len(names) - 1


def options(tokens):
    pairs = {}
    for token in tokens:
        if "=" in token:
            key, text = token.split("=", 1)
            pairs[key.lower()] = text
    return pairs


def add_element(block, level, tokens):
    kind = tokens[0][0].lower()
    name = tokens[0].lower()

    if kind == "n":
        pairs = options(tokens)
        if "nfin" not in pairs or "l" not in pairs:
            raise AreaError(f"{level}: {tokens[0]} has no nfin or l")
        fins = int(round(value(pairs["nfin"])))
        gates = value(pairs["l"]) * 1e6 / GATE_LENGTH_UM
        if fins < 1 or abs(gates - round(gates)) > 1e-6 or round(gates) < 1:
            raise AreaError(f"{level}: {tokens[0]} has nfin {pairs['nfin']} and l {pairs['l']}")
        block.transistors += 1
        block.fins += fins
        block.gate_sites += fins * int(round(gates))

    elif kind == "c":
        if len(tokens) != 4:
            raise AreaError(f"{level}: capacitor line not understood: {' '.join(tokens)}")
        if "wire" in tokens[3].lower():
            return
        farad = value(tokens[3])
        if (level, name) in MOS_CAPACITORS:
            block.mos_farad += farad
        else:
            block.mom_farad += farad

    elif kind == "r":
        if len(tokens) != 4:
            raise AreaError(f"{level}: resistor line not understood: {' '.join(tokens)}")
        block.resistors += 1
        block.ohms += value(tokens[3])

    else:
        raise AreaError(f"{level}: element not understood: {' '.join(tokens)}")


def flatten(subcircuits, name, block, stack=()):
    if name not in subcircuits:
        raise AreaError(f"subcircuit {name} is not defined" + (f" (used in {stack[-1]})" if stack else ""))
    if name in stack:
        raise AreaError(f"subcircuit {name} instantiates itself")
    for tokens in subcircuits[name].elements:
        if tokens[0][0].lower() == "x":
            child, nodes = instance_target(tokens)
            if child not in subcircuits:
                raise AreaError(f"subcircuit {child} is not defined (used in {name})")
            if nodes != len(subcircuits[child].ports):
                raise AreaError(f"{name}: {tokens[0]} has {nodes} nodes, {child} has {len(subcircuits[child].ports)}")
            flatten(subcircuits, child, block, stack + (name,))
        else:
            add_element(block, name, tokens)


def estimate(subcircuits, top=TOP, blocks=None):
    """Sums by block. A subcircuit that is no block is opened, so its instances find their own."""
    blocks = BLOCKS if blocks is None else blocks
    result = {}

    def visit(name, stack):
        if name not in subcircuits:
            raise AreaError(f"subcircuit {name} is not defined" + (f" (used in {stack[-1]})" if stack else ""))
        for tokens in subcircuits[name].elements:
            if tokens[0][0].lower() != "x":
                add_element(result.setdefault("top level", Block()), name, tokens)
                continue
            child, _ = instance_target(tokens)
            if child in blocks:
                flatten(subcircuits, child, result.setdefault(blocks[child], Block()), stack + (name,))
            else:
                visit(child, stack + (name,))

    visit(top, ())
    ordered = {}
    for label in list(dict.fromkeys(blocks.values())) + ["top level"]:
        if label in result and (label != "top level" or result[label].total_area or result[label].ohms):
            ordered[label] = result[label]
    return ordered


def total(blocks):
    whole = Block()
    for block in blocks.values():
        for key in ("transistors", "fins", "gate_sites", "mos_farad", "mom_farad", "ohms", "resistors"):
            setattr(whole, key, getattr(whole, key) + getattr(block, key))
    return whole


def table(blocks):
    rows = ["| Block | Transistors | Fins | Device area (µm²) | Capacitance (pF) | Capacitor area (µm²) | Total (µm²) |",
            "|---|---:|---:|---:|---:|---:|---:|"]

    def row(label, block):
        farad = block.mos_farad + block.mom_farad
        return (f"| {label} | {block.transistors:,} | {block.fins:,} | {block.device_area:,.1f} | "
                f"{farad * 1e12:,.3f} | {block.capacitor_area:,.1f} | {block.total_area:,.1f} |")

    rows += [row(label, block) for label, block in blocks.items()]
    rows.append(row("**macro**", total(blocks)).replace("| **macro** |", "| **Macro** |"))
    return "\n".join(rows)


def netlist_paths(folder):
    paths = sorted(folder.glob("*.sp"))
    if not paths:
        raise AreaError(f"no netlist in {folder}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)

    try:
        blocks = estimate(read_netlists(netlist_paths(args.circuits)), args.top)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    whole = total(blocks)
    print(table(blocks))
    print()
    print(f"Fin pitch {FIN_PITCH_UM * 1e3:.0f} nm, gate pitch {GATE_PITCH_UM * 1e3:.0f} nm, "
          f"layout overhead {LAYOUT_OVERHEAD}x.")
    print(f"MOS capacitor {MOS_DENSITY * 1e15:.1f} fF/µm² ({whole.mos_farad * 1e12:.3f} pF), "
          f"MOM capacitor {MOM_DENSITY * 1e15:.1f} fF/µm² ({whole.mom_farad * 1e12:.3f} pF).")
    print(f"{whole.resistors} resistors, {whole.ohms / 1e3:,.1f} kOhm in all, are not in the area.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
