"""Shorted switches in an extracted netlist"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# The switch transistor's model, and the width of one finger in um
SWITCH_MODEL = "sg13_lv_nmos"
FINGER_UM = 5.0

# Elements that carry no wiring: kit devices and spiral models (X), and the extraction's L, K and C
IGNORED = "CKL"


class NetlistError(ValueError):
    """An extracted netlist that cannot be read."""


class Nets:
    """Nets joined by the wiring's resistors, which a strap short-circuits with the rest of the metal."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def unit_value(word):
    """A SPICE number with an optional scale letter, as Magic writes w=5u."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    scales = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    if not match or match.group(2).lower() not in scales:
        raise NetlistError(f"{word!r} is not a number")
    try:
        return float(match.group(1)) * scales[match.group(2).lower()]
    except ValueError:
        raise NetlistError(f"{word!r} is not a number") from None


def read_fingers(text):
    """The switch fingers of a flat netlist as (drain, gate, source, width in um) on wired nets."""
    nets = Nets()
    fingers = []
    body = False
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith(".subckt"):
            body = True
            continue
        if head.startswith(".ends"):
            body = False
            continue
        if not body or head.startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise NetlistError(f"line {number}: a resistor without two nets and a value: {line.strip()}")
            unit_value(words[3])
            nets.join(words[1], words[2])
        elif kind == "X":
            if SWITCH_MODEL in words:
                at = words.index(SWITCH_MODEL)
                if at != 5:
                    raise NetlistError(f"line {number}: a transistor without drain, gate, source and body: {line.strip()}")
                values = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
                if "w" not in values:
                    raise NetlistError(f"line {number}: a transistor without a width: {line.strip()}")
                fingers.append((words[1], words[2], words[3], unit_value(values["w"]) * 1e6))
        elif kind not in IGNORED:
            raise NetlistError(f"line {number}: an element that an extracted netlist should not hold: {line.strip()}")
    return [(nets.find(drain), nets.find(gate), nets.find(source), width) for drain, gate, source, width in fingers], nets


def switches(text, width_um):
    """Every switch of a width, as {gate net: (fingers, shorted fingers)}, its fingers grouped by their gate net."""
    fingers, _ = read_fingers(text)
    groups = defaultdict(list)
    for drain, gate, source, width in fingers:
        groups[gate].append((drain, source, width))
    found = {}
    for gate, group in groups.items():
        total = sum(width for _, _, width in group)
        if abs(total - width_um) < 1e-6:
            found[gate] = (len(group), sum(1 for drain, source, _ in group if drain == source))
    return found


def shorted(text, width_um):
    """Gate nets of the switches of a width whose every finger has its drain and source on one wired net."""
    return sorted(gate for gate, (count, short) in switches(text, width_um).items() if short == count)


def read_instances(text, cell):
    """Every instance of a switch subcircuit in a stitched netlist as (name, A, B) on wired nets; the switch's own
    definition and other subcircuits' insides are not read."""
    nets = Nets()
    found = []
    inside = None
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] if len(words) > 1 else ""
            continue
        if head == ".ends":
            inside = None
            continue
        if inside is None or inside == cell or head.startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise NetlistError(f"line {number}: a resistor without two nets and a value: {line.strip()}")
            unit_value(words[3])
            nets.join(f"{inside}:{words[1]}", f"{inside}:{words[2]}")
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == cell:
                if len(nodes) != 5:
                    raise NetlistError(f"line {number}: an instance of {cell} without A, B, CTRL and VSS: {line.strip()}")
                found.append((words[0], f"{inside}:{nodes[0]}", f"{inside}:{nodes[1]}"))
    return [(name, nets.find(a), nets.find(b)) for name, a, b in found]


def shorted_instances(text, cell):
    """Names of the switch instances whose A and B lie on one wired net."""
    return sorted(name for name, a, b in read_instances(text, cell) if a == b)


def main():
    parser = argparse.ArgumentParser(description="Count the switches of a width in an extracted netlist whose drain and "
                                                 "source lie on one net, such as a strap from A to B makes.")
    parser.add_argument("netlist", help="a flat extracted netlist")
    parser.add_argument("--width-um", type=float, default=100.0, help="total gate width of the switch (default 100)")
    parser.add_argument("--cell", help="count instances of this switch subcircuit in a stitched netlist instead")
    arguments = parser.parse_args()
    try:
        text = Path(arguments.netlist).read_text()
        if arguments.cell:
            found = read_instances(text, arguments.cell)
            strapped = shorted_instances(text, arguments.cell)
        else:
            found = switches(text, arguments.width_um)
            strapped = shorted(text, arguments.width_um)
    except (OSError, NetlistError) as error:
        print(f"switches: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"switches = {len(found)}")
    print(f"shorted = {len(strapped)}")


if __name__ == "__main__":
    main()
