"""Shorted switches in a stitched netlist"""

import argparse
import re
import sys
from pathlib import Path

# Elements that carry no wiring: the extraction's capacitors, inductors and K lines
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


def read_instances(text, cell):
    """Every instance of a switch subcircuit as (name, A, B) on wired nets; the switch's own definition, whose
    channel joins A and B, is not read."""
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
        elif kind not in IGNORED:
            raise NetlistError(f"line {number}: an element that an extracted netlist should not hold: {line.strip()}")
    return [(name, nets.find(a), nets.find(b)) for name, a, b in found]


def shorted_instances(text, cell):
    """Names of the switch instances whose A and B lie on one wired net."""
    return sorted(name for name, a, b in read_instances(text, cell) if a == b)


def main():
    parser = argparse.ArgumentParser(description="Count the instances of a switch cell in a stitched netlist whose A and "
                                                 "B lie on one net, such as a strap from A to B makes.")
    parser.add_argument("netlist", help="an extracted netlist with the switches stitched in")
    parser.add_argument("--cell", default="switch_w100", help="the switch cell (default switch_w100)")
    arguments = parser.parse_args()
    try:
        text = Path(arguments.netlist).read_text()
        found = read_instances(text, arguments.cell)
        strapped = shorted_instances(text, arguments.cell)
    except (OSError, NetlistError) as error:
        print(f"switches: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"switches = {len(found)}")
    print(f"shorted = {len(strapped)}")


if __name__ == "__main__":
    main()
