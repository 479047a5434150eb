"""Hot resistance bench of a cell of the line"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import NUMBER  # noqa: E402
from suwline.extraction import (GATE_POLY_TC, METAL_TC, MOS_MODELS, SWITCH_METAL_TC, ExtractionError, cut_routes,  # noqa: E402
                                read_routes)
from suwline.post import PostScript  # noqa: E402

# Current driven into IN while OUT is held at 0 V, ampere. The drop across the switch next to OUT lifts the
# source of the one next to IN: at 1 mA trombone_bit_11 read 0.82 % above its hand sum at 125 C, at 0.1 mA 0.08 %.
TEST_CURRENT = 1e-4

# The aluminium coefficients that the spiral model gives every resistor
SPIRAL_TC = (0.00353, 0.0)

POST = PostScript("hot_resistance")


class HandSumError(Exception):
    """A netlist, schematic or route file that the hand sum cannot read."""


def warmed(ohm, tc, temperature):
    rise = temperature - 27.0
    return ohm * (1 + tc[0] * rise + tc[1] * rise * rise)


def logical_lines(text):
    return [line for line in text.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]


def subcircuits(text, where):
    """{name: (ports, body lines)} of every subcircuit in a netlist's text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if current is not None or len(words) < 2:
                raise HandSumError(f"{where}: a .subckt inside another or without a name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            if current is None:
                raise HandSumError(f"{where}: an .ends without its .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise HandSumError(f"{where}: the subcircuit {current} has no .ends")
    return found


# The switch's own resistance

def hand_switch(netlist, cell, temperature):
    """The switch cell's rc subcircuit renamed hand_CELL, with every resistor warmed to the temperature in the bench's own sum
    (the metal's coefficients, or the gate poly's on a net that reaches a MOS gate) and no coefficient left, so
    that ngspice's DC run of it at the corner gives the hand sum's switch term."""
    found = subcircuits(Path(netlist).read_text(), netlist)
    if cell not in found:
        raise HandSumError(f"{netlist}: no subcircuit {cell}")
    ports, body = found[cell]
    gates = {words[2] for words in body if words[0][0].upper() == "X" and MOS_MODELS & set(words)}
    if not gates:
        raise HandSumError(f"{netlist}: the subcircuit {cell} holds no MOS")
    lines = [f".subckt hand_{cell} {' '.join(ports)}"]
    for words in body:
        if words[0][0].upper() == "R":
            if len(words) != 4:
                raise HandSumError(f"{netlist}: the resistor {words[0]} is not 'name node node ohm'")
            tc = GATE_POLY_TC if gates & set(words[1:3]) else SWITCH_METAL_TC
            try:
                ohm = warmed(float(words[3]), tc, temperature)
            except ValueError:
                raise HandSumError(f"{netlist}: the resistor {words[0]} has no value in ohm") from None
            lines.append(f"{' '.join(words[:3])} {ohm:.9g}")
        else:
            lines.append(" ".join(words))
    lines.append(f".ends hand_{cell}")
    return "\n".join(lines) + "\n"


def spiral_dc_ohm(schematic):
    """{(w, s, d, nr_r): DC resistance at 27 C} of every spiral of a schematic view, from the generator's own
    figures in the comments above each inductor2 instance."""
    found, figure = {}, None
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if line.startswith("*"):
            figure = re.search(r"(\d+(?:\.\d+)?) ohm at DC and 27 C", line) or figure
            continue
        if not words or not words[0].upper().startswith("X") or "inductor2" not in words:
            continue
        if figure is None:
            raise HandSumError(f"{schematic}: no DC resistance in the comments above the inductor2 instance {line.strip()}")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        found[spiral_key(values)] = float(figure[1])
        figure = None
    if not found:
        raise HandSumError(f"{schematic}: no inductor2 instance")
    return found


def spiral_key(values):
    try:
        return tuple(round(float(values[key].rstrip("u")), 3) for key in ("w", "s", "d")) + (int(values["nr_r"]),)
    except (KeyError, ValueError):
        raise HandSumError(f"an inductor2 instance without readable w, s, d and nr_r: {values}") from None


def netlist_edges(netlist, cell, schematic, routes, switch_cell, switch_ohm, temperature):
    """The edges (first net, second net, hand resistance, inductance) of the extracted cell from IN to OUT: each
    spiral at its generator's DC resistance, each cut route at its sheet resistance times squares, each with
    its coefficients, each series switch, an instance of switch_cell with neither A nor B on VSS, at
    switch_ohm, and the explicit inductors of the coupled form as wires; and the shunts (first net, second
    net, (w, l)) of the rppd resistors in the cell's own body."""
    text = Path(netlist).read_text()
    by_element = {f"RR{number}": route for number, route in enumerate(cut_routes(routes), 1)}
    found = subcircuits(text, netlist)
    if cell not in found:
        raise HandSumError(f"{netlist}: does not hold the subcircuit {cell}")
    switch_ports = found[switch_cell][0] if switch_cell in found else None
    if switch_ports is not None and not {"A", "B"} <= set(switch_ports):
        raise HandSumError(f"{netlist}: the subcircuit {switch_cell} has no ports A and B")

    edges, shunts, spirals = [], [], None
    for words in found[cell][1]:
        name = words[0].upper()
        if name.startswith("XL") and "inductor2" in words:
            spirals = spirals if spirals is not None else spiral_dc_ohm(schematic)
            values = dict(word.split("=", 1) for word in words if "=" in word)
            key = spiral_key(values)
            if key not in spirals:
                raise HandSumError(f"{netlist}: {words[0]} has sizes {key}, which no spiral of the schematic has")
            inductance = float(values["ldc"].rstrip("p")) * 1e-12
            edges.append((words[1], words[2], warmed(spirals[key], SPIRAL_TC, temperature), inductance))
        elif name.startswith("RR"):
            route = by_element.get(name)
            if route is None:
                raise HandSumError(f"{netlist}: {words[0]} is no route of the route file")
            edges.append((words[1], words[2], warmed(route.resistance_ohm(), METAL_TC[route.layer.name], temperature), 0.0))
        elif name.startswith(("LS", "LR")):
            edges.append((words[1], words[2], 0.0, 0.0))
        elif name.startswith("X") and words[-1] == switch_cell:
            if switch_ports is None:
                raise HandSumError(f"{netlist}: {words[0]} is a {switch_cell}, which the netlist does not hold")
            if len(words) != len(switch_ports) + 2:
                raise HandSumError(f"{netlist}: {words[0]} does not give the {len(switch_ports)} ports of {switch_cell}")
            nets = dict(zip(switch_ports, words[1:-1]))
            if "VSS" not in (nets["A"], nets["B"]):
                edges.append((nets["A"], nets["B"], switch_ohm, 0.0))
        elif name.startswith("X") and "rppd" in words:
            shunts.append((words[1], words[2], rppd_size(words, netlist)))
    return edges, shunts


def rppd_size(words, where):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    if "w" not in values or "l" not in values:
        raise HandSumError(f"{where}: the rppd {words[0]} has no w and l")
    return values["w"], values["l"]


def cell_resistors(netlist, cell):
    """The sizes (w, l) of the rppd resistors in the cell's own body, each once."""
    found = subcircuits(Path(netlist).read_text(), netlist)
    if cell not in found:
        raise HandSumError(f"{netlist}: does not hold the subcircuit {cell}")
    return sorted({rppd_size(words, netlist) for words in found[cell][1] if words[0][0].upper() == "X" and "rppd" in words})


def paths(edges, start="IN", end="OUT"):
    """Every simple path from start to end over the edges, as lists of edge indices."""
    found = []

    def walk(net, seen, taken):
        if net == end:
            found.append(list(taken))
            return
        for index, (first, second, _, _) in enumerate(edges):
            if index in taken or net not in (first, second):
                continue
            other = second if net == first else first
            if other in seen:
                continue
            walk(other, seen | {other}, taken + [index])

    walk(start, {start}, [])
    return found


def network_ohm(branches, where, start="IN", grounds=("OUT", "VSS")):
    """The resistance from start to the grounds, held together at 0 V, over branches (first net, second net,
    ohm), where a branch of 0 ohm joins its two nets."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for first, second, ohm in branches:
        if ohm == 0:
            parent[root(first)] = root(second)
    for net in grounds[1:]:
        parent[root(net)] = root(grounds[0])
    ground = root(grounds[0])
    if root(start) == ground:
        raise HandSumError(f"{where}: {start} lies on {' and '.join(grounds)} through wires alone")

    # Solve the node voltages for 1 A into start
    nodes = sorted({root(net) for first, second, _ in branches for net in (first, second)} - {ground})
    index = {net: number for number, net in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, ohm in branches:
        ends = [root(first), root(second)]
        if ohm == 0 or ends[0] == ends[1]:
            continue
        for end in ends:
            if end != ground:
                matrix[index[end], index[end]] += 1 / ohm
        if ground not in ends:
            matrix[index[ends[0]], index[ends[1]]] -= 1 / ohm
            matrix[index[ends[1]], index[ends[0]]] -= 1 / ohm
    current = np.zeros(len(nodes))
    current[index[root(start)]] = 1.0
    try:
        volts = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise HandSumError(f"{where}: a net of the hand sum's network reaches neither {start} nor 0 V") from None
    return float(volts[index[root(start)]])


def hand_sums(netlist, cell, schematic, routes_path, switch_ohm, temperature, switch_cell="switch_w100", rppd_ohm=None):
    """{state: hand resistance from IN to OUT}: "low" for the path with less spiral inductance (B low, the
    through arm) and "high" for the other, or "only" for a cell with one path.

    The bench holds OUT and VSS at 0 V, so each rppd of the cell's body (a junction shunt) joins its net to
    0 V beside the path, at its resistance in rppd_ohm {(w, l): ohm}.
    """
    routes = read_routes(routes_path)
    edges, shunts = netlist_edges(netlist, cell, schematic, routes, switch_cell, switch_ohm, temperature)
    beside = []
    for first, second, size in shunts:
        if rppd_ohm is None or size not in rppd_ohm:
            raise HandSumError(f"{netlist}: an rppd of w={size[0]} l={size[1]} without its resistance")
        beside.append((first, second, rppd_ohm[size]))

    def total(path):
        return network_ohm([edges[index][:3] for index in path] + beside, netlist)

    found = paths(edges)
    if len(found) == 1:
        return {"only": total(found[0])}
    if len(found) != 2:
        raise HandSumError(f"{netlist}: {len(found)} paths from IN to OUT over the spirals, routes and series switches, "
                           "not the two arms of a bit")
    ordered = sorted(found, key=lambda path: sum(edges[index][3] for index in path))
    return {state: total(path) for state, path in zip(("low", "high"), ordered)}


def deck_text(cell, ports, includes, vdd, temperature, states, switch, resistors=()):
    """A DC deck that drives TEST_CURRENT into IN with OUT at 0 V in each state, and with switch, the name of a
    switch subcircuit, into one that is on, and into one rppd of each size (w, l) in resistors."""
    nodes = {"IN": "in", "OUT": "0", "VSS": "0", "VDD": "vdd", "B": "b"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise HandSumError(f"{cell}: ports {' '.join(unknown)} that the bench does not drive")
    # Tighten the tolerances: the drop is a few millivolts, which ngspice's defaults move by up to 2 %
    lines = [f"* hot resistance of {cell}", *[f".include {path}" for path in includes], f".temp {temperature:g}",
             ".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
             f"xdut {' '.join(nodes[port] for port in ports)} {cell}",
             f"vvdd vdd 0 dc {vdd:g}", "vb b 0 dc 0", f"iin 0 in dc {TEST_CURRENT:g}"]
    if switch:
        lines += [f"xswitch sa 0 vdd 0 {switch}", f"isw 0 sa dc {TEST_CURRENT:g}"]
    for index, (width, length) in enumerate(resistors, 1):
        lines += [f"xrppd{index} r{index} 0 0 rppd w={width} l={length}", f"ir{index} 0 r{index} dc {TEST_CURRENT:g}"]
    lines += [".control", "set num_threads=1"]
    for state in states:
        lines += [f"alter vb dc = {0 if state != 'high' else vdd:g}", "op",
                  f"echo state_{state} $&v(in)"]
    if switch:
        lines += ["echo switch $&v(sa)"]
    lines += [f"echo rppd_{index} $&v(r{index})" for index in range(1, len(resistors) + 1)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(log, states, switch, resistors=()):
    """{state_STATE: ohm}, the switch's ohm and each rppd's ohm, rppd_N, from the deck's echo lines."""
    found = {}
    keys = [f"state_{state}" for state in states] + (["switch"] if switch else [])
    for key in keys + [f"rppd_{index}" for index in range(1, len(resistors) + 1)]:
        match = re.findall(rf"^{key} (\S+)\s*$", log, re.M)
        if len(match) != 1 or not NUMBER.fullmatch(match[0]):
            raise HandSumError(f"the ngspice log has no single number for {key}")
        found[key] = float(match[0]) / TEST_CURRENT
    return found


def write_spiceinit(folder):
    """Load the kit's compiled device models in the run folder, where ngspice reads .spiceinit, unless one is there."""
    path = Path(folder) / ".spiceinit"
    if path.exists():
        return
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = [kit / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise HandSumError(f"the kit's compiled models are missing: {' '.join(missing)}")
    path.write_text("\n".join(["set num_threads=1", *[f"osdi {model}" for model in models]]) + "\n")


def cell_ports(netlist, cell):
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise HandSumError(f"{netlist}: no subcircuit {cell}")


def error_pct(measured, hand):
    return abs(measured - hand) / hand * 100


def main():
    parser = argparse.ArgumentParser(description="Measure a cell's DC resistance from IN to OUT at the corner's temperature "
                                                 "in both states with ngspice, and hold it to a hand sum of its switches, "
                                                 "spirals and routes.")
    parser.add_argument("--cell", required=True, help="the cell, trombone_bit_11 for example")
    parser.add_argument("--schematic", help="its schematic view (default build/spice/CELL.spice)")
    parser.add_argument("--routes", help="its route file (default build/routes/CELL.toml)")
    parser.add_argument("--switch", default="build/extracted/switch_w100.spice",
                        help="the signed-off series switch's rc netlist, whose DC run with its resistors warmed by the bench "
                             "gives the hand sum's switch resistance (default build/extracted/switch_w100.spice)")
    arguments = parser.parse_args()

    # Find signoff's files and the corner
    folder = Path(POST.folder(None)).resolve()
    header, netlist = POST.signoff_files("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    vdd = POST.supply()
    temperature = os.environ.get("SIGNOFF_TEMP", "")
    if vdd is None or not NUMBER.fullmatch(temperature.strip()):
        POST.fail(f"SIGNOFF_VDD and SIGNOFF_TEMP must be numbers, not {os.environ.get('SIGNOFF_VDD')!r} and {temperature!r}")
    temperature = float(temperature)
    schematic = Path(arguments.schematic or ROOT / "build" / "spice" / f"{arguments.cell}.spice")
    routes = Path(arguments.routes or ROOT / "build" / "routes" / f"{arguments.cell}.toml")
    switch = Path(arguments.switch if Path(arguments.switch).is_absolute() else ROOT / arguments.switch)
    if not switch.is_file():
        POST.fail(f"{switch}: no such file; the hand sum takes the switch's resistance from its signed-off netlist")
    switch_cell = switch.stem

    # Write and run the deck
    try:
        ports = cell_ports(netlist, arguments.cell)
        states = ["low", "high"] if "B" in ports else ["only"]
        resistors = cell_resistors(netlist, arguments.cell)
        (folder / "hand_switch.spice").write_text(hand_switch(switch, switch_cell, temperature))
        deck = deck_text(arguments.cell, ports, [header, netlist, folder / "hand_switch.spice"], vdd, temperature, states,
                         f"hand_{switch_cell}", resistors)
        (folder / "hot_resistance.sp").write_text(deck)
        write_spiceinit(folder)
    except (HandSumError, OSError) as error:
        POST.fail(str(error))
    POST.run_ngspice(folder, "hot_resistance.sp", arguments.cell)

    # Hold each state to its hand sum
    try:
        measured = read_log((folder / "ngspice.log").read_text(), states, True, resistors)
        rppd_ohm = {size: measured[f"rppd_{index}"] for index, size in enumerate(resistors, 1)}
        hand = hand_sums(netlist, arguments.cell, schematic, routes, measured["switch"], temperature, switch_cell, rppd_ohm)
    except (HandSumError, ExtractionError, OSError) as error:
        POST.fail(str(error))
    if set(hand) != set(states):
        POST.fail(f"the hand sum finds the states {sorted(hand)}, the cell's ports give {states}")
    POST.note(f"{arguments.cell} at {temperature:g} C, {switch_cell} {measured['switch']:.4f} ohm on, its resistors warmed by the bench")
    for (width, length), ohm in rppd_ohm.items():
        POST.note(f"rppd w={width} l={length}: {ohm:.3f} ohm from its net to 0 V beside the path")
    worst = 0.0
    for state in states:
        ohm = measured[f"state_{state}"]
        POST.note(f"state {state}: {ohm:.4f} ohm simulated, {hand[state]:.4f} ohm by the hand sum")
        worst = max(worst, error_pct(ohm, hand[state]))
        print(f"r_{state}_ohm = {ohm:.6g}")
        print(f"hand_{state}_ohm = {hand[state]:.6g}")
    print(f"switch_ohm = {measured['switch']:.6g}")
    print(f"hot_resistance_error_pct = {worst:.6g}")


if __name__ == "__main__":
    main()
