"""Own extraction of a cell of the line"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SPIRAL_GDS = ROOT / "build" / "gds" / "spiral.gds"
SPIRAL_SPICE = ROOT / "build" / "spice" / "spiral.spice"
MODEL = ROOT / "views" / "models" / "inductor2.spice"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from suwline import inductance  # noqa: E402
from suwline.extraction import (ExtractionError, cut_copy, extract_line, line_parts, net_names, read_routes,  # noqa: E402
                                read_switches, run_magic, schematic_inductances, switch_netlist)

import hot_resistance  # noqa: E402
from bench_runs import NGSPICE_ERROR, printed_figures, run_post, tool  # noqa: E402

CELL = "extraction_pair"
ROUTES = CASES / "extraction_pair.toml"

# Spiral cells at (0, 100) and (98, 100), 30 um between their traces; the pins at the ends of the leads
OFFSETS = ((0.0, 100.0), (98.0, 100.0))
PINS = {"IN": (58.0, 92.0), "OUT": (136.0, 80.0)}


def report(message):
    print(f"extraction_line: {message}", flush=True)


def draw_cell(folder, extra=None):
    """Draw the test cell into folder/extraction_pair.gds: two spiral cells, the routes of ROUTES on TopMetal2
    with square corners and no extension past their ends, pins IN and OUT and a Metal1 strap joining the shields."""
    if not SPIRAL_GDS.is_file():
        pytest.fail(f"{SPIRAL_GDS} is missing; run make first")
    layout = db.Layout()
    layout.read(str(SPIRAL_GDS))
    spiral = layout.cell("spiral")
    top = layout.create_cell(CELL)
    for x, y in OFFSETS:
        top.insert(db.DCellInstArray(spiral.cell_index(), db.DTrans(db.DVector(x, y))))

    # Draw each route, grown by half its width at its corners only
    metal, pin, text = (layout.layer(134, datatype) for datatype in (0, 2, 25))
    for route in read_routes(ROUTES):
        half = route.width_um / 2
        last = len(route.points) - 2
        for index, (start, end) in enumerate(zip(route.points, route.points[1:])):
            step = [(b > a) - (b < a) for a, b in zip(start, end)]
            head = 0.0 if index == 0 else half
            tail = 0.0 if index == last else half
            low = [value - sign * head if sign else value - half for value, sign in zip(start, step)]
            high = [value + sign * tail if sign else value + half for value, sign in zip(end, step)]
            top.shapes(metal).insert(db.DBox(min(low[0], high[0]), min(low[1], high[1]), max(low[0], high[0]), max(low[1], high[1])))

    # Label the pins and join the shields
    for name, (x, y) in PINS.items():
        top.shapes(pin).insert(db.DBox(x - 4, y - 4, x + 4, y + 4))
        for layer in (pin, text):
            top.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(94.5, 147.0, 99.5, 149.0))
    for datatype in (2, 25):
        top.shapes(layout.layer(8, datatype)).insert(db.DText("VSS", db.DTrans(db.DVector(97.0, 148.0))))
    if extra:
        extra(layout, top)
    path = folder / f"{CELL}.gds"
    layout.write(str(path))
    return path


def write_schematic(folder, replace=None):
    """The test cell's schematic: the built spiral cell twice in series from IN to OUT."""
    if not SPIRAL_SPICE.is_file():
        pytest.fail(f"{SPIRAL_SPICE} is missing; run make first")
    text = SPIRAL_SPICE.read_text()
    if replace:
        text = text.replace(*replace)
    path = folder / f"{CELL}.spice"
    path.write_text(f"{text}\n.subckt {CELL} IN OUT VSS\nX1 IN MID VSS spiral\nX2 MID OUT VSS spiral\n.ends {CELL}\n")
    return path


def run_extraction(folder, extra=None, replace=None, routes=ROUTES):
    gds = draw_cell(folder, extra)
    return extract_line(gds, CELL, folder / "out", folder / "work", write_schematic(folder, replace), routes)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extraction_line")
    report(f"extracting the test cell in {folder}")
    plain, coupled = run_extraction(folder)
    return folder, plain, coupled


# Route files

def test_the_route_file_is_read():
    routes = read_routes(ROUTES)
    report(" ".join(f"{route.name} {route.length_um:g} um" for route in routes))
    assert [route.name for route in routes] == ["in_lead", "link", "out_lead"]
    assert [route.length_um for route in routes] == [15.0, 212.0, 27.0]
    assert all(route.layer.name == "TopMetal2" for route in routes)


BROKEN_ROUTES = {
    "garbled": ((CASES / "extraction_garbled.toml").read_text(), "not a TOML file"),
    "diagonal": ((CASES / "extraction_diagonal.toml").read_text(), "is not along x or y"),
    "empty": ("# nothing\n", "no [[route]] table"),
    "no_width": ('[[route]]\nname = "a"\npoints = [[0.0, 0.0], [30.0, 0.0]]\n', "must have name, width_um and points"),
    "unknown_key": ('[[route]]\nname = "a"\nwidth_um = 8.0\nwide = 1\npoints = [[0.0, 0.0], [30.0, 0.0]]\n', "and nothing else"),
    "negative_width": ('[[route]]\nname = "a"\nwidth_um = -8.0\npoints = [[0.0, 0.0], [30.0, 0.0]]\n', "not a positive number"),
    "one_point": ('[[route]]\nname = "a"\nwidth_um = 8.0\npoints = [[0.0, 0.0]]\n', "two or more [x, y] pairs"),
    "text_point": ('[[route]]\nname = "a"\nwidth_um = 8.0\npoints = [[0.0, "0"], [30.0, 0.0]]\n', "two or more [x, y] pairs"),
    "other_layer": ('[[route]]\nname = "a"\nlayer = "Metal5"\nwidth_um = 8.0\npoints = [[0.0, 0.0], [30.0, 0.0]]\n',
                    "neither TopMetal2 nor TopMetal1"),
    "two_names": ('[[route]]\nname = "a"\nwidth_um = 8.0\npoints = [[0.0, 0.0], [30.0, 0.0]]\n' * 2, "two routes share a name"),
}


@pytest.mark.parametrize("case", BROKEN_ROUTES)
def test_broken_route_files_are_refused(case, tmp_path):
    text, message = BROKEN_ROUTES[case]
    report(f"case {case}")
    path = tmp_path / "routes.toml"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=re.escape(message)):
        read_routes(path)


def test_a_missing_route_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        run_extraction(tmp_path, routes=tmp_path / "none.toml")


# The extracted test cell

def test_a_short_route_gets_no_inductance(extracted):
    _, plain, coupled = extracted
    for path in (plain, coupled):
        text = path.read_text()
        report(f"{path.name}: {' '.join(line.split()[0] for line in text.splitlines() if line[:2] in ('RR', 'LR'))}")
        assert "in_lead" not in text
        assert len(re.findall(r"^RR\d", text, re.M)) == 2
    assert len(re.findall(r"^LR\d", coupled.read_text(), re.M)) == 2


def test_the_long_routes_carry_their_own_inductance(extracted):
    _, _, coupled = extracted
    inductances = {int(number): float(value) * 1e-12 for number, value in re.findall(r"^LR(\d) \S+ \S+ (\S+)p$", coupled.read_text(), re.M)}
    routes = {route.name: route for route in read_routes(ROUTES)}

    # Hold the link, whose ends lie outside the spirals' markers, to the filament integration of its bars
    link = inductance.path_inductance(routes["link"].bars())
    report(f"link: {inductances[1] * 1e12:.2f} pH in the netlist, {link * 1e12:.2f} pH by filaments")
    assert inductances[1] == pytest.approx(link, rel=0.02)


def test_coupling_against_the_filament_integration(extracted):
    folder, _, _ = extracted
    work = folder / "again"
    work.mkdir()
    copy, cuts, route_cuts, spirals, _ = cut_copy(folder / f"{CELL}.gds", CELL, work, read_routes(ROUTES), {"IN", "OUT", "VSS"})
    netlist, ext = run_magic(copy, CELL, work)
    parts = line_parts(CELL, net_names(ext, netlist), cuts, route_cuts, spirals, schematic_inductances(folder / f"{CELL}.spice"))
    assert {(first.name, second.name) for first, second, _ in parts.pairs} >= {("LS1", "LS2"), ("LS1", "LR1"), ("LS2", "LR1")}
    for first, second, mutual in parts.pairs:
        if {first.name, second.name} <= {"LS1", "LS2", "LR1"}:
            reference = sum(inductance.mutual_inductance(a, b) for a in first.bars for b in second.bars)
            report(f"{first.name} and {second.name}: {mutual * 1e12:.3f} pH closed form, {reference * 1e12:.3f} pH by filaments")
            assert mutual == pytest.approx(reference, rel=0.02)


def test_the_coupled_netlist_simulates(extracted, tmp_path):
    _, plain, coupled = extracted
    for path in (plain, coupled):
        deck = tmp_path / f"{path.stem}.sp"
        deck.write_text("\n".join([f"* {path.name}", f".include {MODEL}", f".include {path}", f"xdut in 0 0 {CELL}",
                                   "vin in 0 dc 0 ac 1", ".control", "set num_threads=1", "ac lin 1 6e9 6e9",
                                   "echo current $&i(vin)", ".endc", ".end"]) + "\n")
        done = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
        log = done.stdout + done.stderr
        report(f"{path.name}: {re.findall(r'current .*', log)}")
        assert done.returncode == 0 and not NGSPICE_ERROR.search(log), log


# Hot resistance

HOT_C = 125.0


def simulated_ohm(netlist, folder):
    """The test cell's DC resistance from IN to OUT at HOT_C by ngspice."""
    deck = hot_resistance.deck_text(CELL, ["IN", "OUT", "VSS"], [MODEL, netlist], 1.2, HOT_C, ["only"], False)
    (folder / "hot.sp").write_text(deck)
    done = subprocess.run([tool("ngspice"), "-b", "hot.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not NGSPICE_ERROR.search(log), log
    return hot_resistance.read_log(log, ["only"], False)["state_only"]


def test_hot_resistance_against_the_hand_sum(extracted, tmp_path):
    folder, plain, _ = extracted
    measured = simulated_ohm(plain, tmp_path)
    hand = hot_resistance.hand_sums(plain, CELL, folder / f"{CELL}.spice", ROUTES, 0.0, HOT_C)["only"]

    # Hand sum: two spirals of 0.933 ohm, 212 and 27 um of 8 um TopMetal2 at 11 mohm per square, at 125 C
    by_hand = 2 * 0.933 * (1 + 0.00353 * 98) + 0.011 * 239 / 8 * (1 + 0.0038 * 98)
    report(f"{measured:.4f} ohm simulated, {hand:.4f} ohm summed, {by_hand:.4f} ohm by the hand calculation at {HOT_C:g} C")
    assert hand == pytest.approx(by_hand, rel=1e-3)
    assert hot_resistance.error_pct(measured, hand) < 2.0

    # A missing coefficient or a doubled route lies past that
    cold = hot_resistance.hand_sums(plain, CELL, folder / f"{CELL}.spice", ROUTES, 0.0, 27.0)["only"]
    doubled = hand + 0.011 * 212 / 8 * (1 + 0.0038 * 98)
    report(f"{hot_resistance.error_pct(measured, cold):.1f} % without the coefficients, "
           f"{hot_resistance.error_pct(measured, doubled):.1f} % with the link doubled")
    assert hot_resistance.error_pct(measured, cold) > 2.0
    assert hot_resistance.error_pct(measured, doubled) > 2.0


# Cells that cannot be extracted

def strap_across_spiral_one(layout, top):
    """A TopMetal2 strap from the first spiral's LA pad to its LB pad, round under the pads."""
    metal = layout.layer(134, 0)
    for box in ((54.0, 100.0, 62.0, 106.0), (34.0, 100.0, 42.0, 106.0), (34.0, 99.0, 62.0, 101.0)):
        top.shapes(metal).insert(db.DBox(*box))


def test_a_spiral_that_the_cut_does_not_open_fails(tmp_path):
    with pytest.raises(ExtractionError, match="left both sides on net"):
        run_extraction(tmp_path, extra=strap_across_spiral_one)


def test_a_spiral_missing_from_the_schematic_fails(tmp_path):
    with pytest.raises(ExtractionError, match="which no inductor2 instance of the schematic has"):
        run_extraction(tmp_path, replace=("d=32u", "d=31u"))


# A cell with one switch

SWITCH_CELL = "extraction_switch"
SWITCH_ROUTES = CASES / "extraction_switch.toml"
SWITCH_GDS = ROOT / "build" / "gds" / "switch_w25.gds"
SWITCH_SPICE = ROOT / "build" / "spice" / "switch_w25.spice"
SWITCH_NETLISTS = ROOT / "build" / "extracted"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# The switch's lower left corner, its A and B stubs on Metal3 out to 8 um landings, its CTRL line on Metal2 and
# a VSS strap on Metal1 down from its ring, and the pins at the far ends, um
SWITCH_AT = (20.0, 20.0)
STUBS = ((8.0, 30.29, 31.82, 32.29), (20.92, 21.83, 57.765, 23.83))
LANDINGS = ((8.0, 27.29, 16.0, 35.29), (49.765, 18.83, 57.765, 26.83))
CONTROL_LINE = (44.555, 12.0, 44.855, 21.33)
CONTROL_VIA = (44.61, 21.085, 44.8, 21.275)
VSS_STRAP = (22.0, 12.0, 24.0, 20.3)
SWITCH_PINS = {"IN": (134, (-48.0, 30.29, -46.0, 32.29)), "OUT": (134, (111.765, 21.83, 113.765, 23.83)),
               "CTRL": (10, (44.555, 12.0, 44.855, 12.6)), "VSS": (8, (22.0, 12.0, 24.0, 12.6))}

# A substrate tie under the VSS strap, outside the box, because the cut takes the switch's own ring with its
# tie: Activ, pSD and Cont, um
TIE = (((1, 0), (22.5, 14.0, 23.5, 15.0)), ((14, 0), (22.3, 13.8, 23.7, 15.2)), ((6, 0), (22.92, 14.42, 23.08, 14.58)))

# Metal and cut of each step of a landing's via stack from Metal3 up, with the cut's side and space, um
VIA_STACK = (((30, 0), (49, 0), 0.19, 0.22), ((50, 0), (66, 0), 0.19, 0.22), ((67, 0), (125, 0), 0.42, 0.42),
             ((126, 0), (133, 0), 0.9, 1.06))


def insert_box(layout, top, layer, box):
    top.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def via_stack(layout, top, box):
    """Metal3 to TopMetal2 over a box, with an array of each cut 0.5 um inside it."""
    x0, y0, x1, y1 = box
    for metal, cut, side, space in VIA_STACK:
        insert_box(layout, top, metal, box)
        pitch = side + space
        x = x0 + 0.5
        while x + side <= x1 - 0.5:
            y = y0 + 0.5
            while y + side <= y1 - 0.5:
                insert_box(layout, top, cut, (x, y, x + side, y + side))
                y += pitch
            x += pitch
    insert_box(layout, top, (134, 0), box)


def draw_switch_cell(folder, extra=None, routes=SWITCH_ROUTES):
    """Draw the switch test cell into folder/extraction_switch.gds, beside copies of the switch cells' GDS, which
    the cut reads: switch_w25 with its stubs, landings, routes, CTRL line, VSS strap and pins."""
    for name in ("switch_w25", "switch_w100"):
        source = ROOT / "build" / "gds" / f"{name}.gds"
        if not source.is_file():
            pytest.fail(f"{source} is missing; run make first")
        shutil.copy(source, folder / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(SWITCH_GDS))
    switch = layout.cell("switch_w25")
    top = layout.create_cell(SWITCH_CELL)
    top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DVector(*SWITCH_AT))))

    # Draw the stubs and landings, the CTRL line, the VSS strap and its tie
    for stub, landing in zip(STUBS, LANDINGS):
        insert_box(layout, top, (30, 0), stub)
        via_stack(layout, top, landing)
    insert_box(layout, top, (10, 0), CONTROL_LINE)
    insert_box(layout, top, (19, 0), CONTROL_VIA)
    insert_box(layout, top, (8, 0), VSS_STRAP)
    for layer, box in TIE:
        insert_box(layout, top, layer, box)

    # Draw the straight routes and the pins
    for route in read_routes(routes):
        for start, end in zip(route.points, route.points[1:]):
            half = route.width_um / 2
            xs, ys = sorted((start[0], end[0])), sorted((start[1], end[1]))
            box = (xs[0], ys[0] - half, xs[1], ys[1] + half) if start[1] == end[1] else (xs[0] - half, ys[0], xs[1] + half, ys[1])
            insert_box(layout, top, (134, 0), box)
    for name, (metal, box) in SWITCH_PINS.items():
        insert_box(layout, top, (metal, 2), box)
        centre = db.DVector((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        for datatype in (2, 25):
            top.shapes(layout.layer(metal, datatype)).insert(db.DText(name, db.DTrans(centre)))
    if extra:
        extra(layout, top)
    path = folder / f"{SWITCH_CELL}.gds"
    layout.write(str(path))
    return path


def write_switch_schematic(folder):
    """The switch test cell's schematic: the built switch_w25 from IN to OUT."""
    if not SWITCH_SPICE.is_file():
        pytest.fail(f"{SWITCH_SPICE} is missing; run make first")
    path = folder / f"{SWITCH_CELL}.spice"
    path.write_text(f"{SWITCH_SPICE.read_text()}\n.subckt {SWITCH_CELL} IN OUT CTRL VSS\nXS1 IN OUT CTRL VSS switch_w25\n"
                    f".ends {SWITCH_CELL}\n")
    return path


def run_switch_extraction(folder, extra=None, routes=SWITCH_ROUTES, netlists=SWITCH_NETLISTS):
    if not (netlists / "switch_w25.spice").is_file() and netlists == SWITCH_NETLISTS:
        pytest.fail(f"{netlists / 'switch_w25.spice'} is missing; run make first")
    gds = draw_switch_cell(folder, extra, routes)
    return extract_line(gds, SWITCH_CELL, folder / "out", folder / "work", write_switch_schematic(folder), routes,
                        switch_folder=netlists)


@pytest.fixture(scope="module")
def switch_extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extraction_switch")
    report(f"extracting the switch test cell in {folder}")
    plain, coupled = run_switch_extraction(folder)
    return folder, plain, coupled


def test_the_switch_table_is_read():
    switches = read_switches(SWITCH_ROUTES)
    report(f"{[(switch.name, switch.cell, switch.box) for switch in switches]}")
    assert [(switch.name, switch.cell) for switch in switches] == [("XS1", "switch_w25")]
    assert switches[0].pins["VSS"] == "VSS"
    assert switches[0].pins["A"] == ("Metal3", (19.5, 31.29))


def test_the_switch_is_stitched_from_its_own_netlist(switch_extracted):
    _, plain, coupled = switch_extracted
    own = switch_netlist(SWITCH_NETLISTS, "switch_w25")
    for path, in_route in ((plain, "RR1"), (coupled, "LR1")):
        text = path.read_text()
        instance = re.findall(r"^XS1 .*$", text, re.M)
        report(f"{path.name}: {instance}")
        assert instance == [f"XS1 {route_end(text, in_route, 2)} {route_end(text, 'RR2', 1)} CTRL VSS switch_w25"]
        assert own.text in text
        assert "* switches with A and B on one net: 0" in text

        # Keep none of the switch's devices in Magic's part of the netlist
        body = text.split(f".subckt {SWITCH_CELL}", 1)[1]
        assert "sg13_lv_nmos" not in body and "rppd" not in body


def test_every_resistor_of_the_switch_has_its_coefficients():
    own = switch_netlist(SWITCH_NETLISTS, "switch_w25")
    resistors = [line for line in own.text.splitlines() if line.startswith("R")]
    gate = [line for line in resistors if "tc1=0.0031 tc2=3e-07" in line]
    report(f"{len(resistors)} resistors, on the gate net: {gate}")
    assert len(resistors) == own.resistors > 0
    assert all(line.endswith(("tc1=0.0035 tc2=0", "tc1=0.0031 tc2=3e-07")) for line in resistors)
    assert len(gate) == own.gate_resistors == 1
    assert " gate " in f" {gate[0]} "


def route_end(text, resistor, end):
    """The net at one end of a route's resistor in a netlist."""
    return re.search(rf"^{resistor} (\S+) (\S+) ", text, re.M)[end]


# Hot resistance of the switch cell

def hot_switch_run(netlist, folder, temperature=HOT_C):
    """The switch test cell's DC resistance from IN to OUT with CTRL at 1.2 V, and that of the switch's netlist
    with its resistors warmed in the test's own sum, both at the temperature by ngspice."""
    if not (KIT / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's models are missing at {KIT}")
    hand_switch = folder / "hand_switch.spice"
    hand_switch.write_text(hot_resistance.hand_switch(SWITCH_NETLISTS / "switch_w25.spice", "switch_w25", temperature))
    hot_resistance.write_spiceinit(folder)
    current = hot_resistance.TEST_CURRENT
    nodes = {"IN": "in", "OUT": "0", "CTRL": "vdd", "VSS": "0"}
    ports = " ".join(nodes[port] for port in hot_resistance.cell_ports(netlist, SWITCH_CELL))
    deck = "\n".join([
        f"* hot resistance of {SWITCH_CELL}", f".lib {KIT / 'cornerMOSlv.lib'} mos_tt", f".lib {KIT / 'cornerRES.lib'} res_typ",
        f".include {netlist}", f".include {hand_switch}", f".temp {temperature:g}",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-15", f"xdut {ports} {SWITCH_CELL}", "vvdd vdd 0 dc 1.2",
        f"iin 0 in dc {current:g}", "xswitch sa 0 vdd 0 hand_switch_w25", f"isw 0 sa dc {current:g}",
        ".control", "set num_threads=1", "op", "echo state_only $&v(in)", "echo switch $&v(sa)", ".endc", ".end"]) + "\n"
    (folder / "hot.sp").write_text(deck)
    done = subprocess.run([tool("ngspice"), "-b", "hot.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not NGSPICE_ERROR.search(log), log
    measured = hot_resistance.read_log(log, ["only"], True)
    return measured["state_only"], measured["switch"]


# Largest error of the switch cell's hot resistance against its hand sum, %
SWITCH_HOT_PCT = 0.2


def test_the_switch_cell_against_the_hand_sum(switch_extracted, tmp_path):
    folder, plain, _ = switch_extracted
    measured, switch_ohm = hot_switch_run(plain, tmp_path)
    hand = hot_resistance.hand_sums(plain, SWITCH_CELL, folder / f"{SWITCH_CELL}.spice", SWITCH_ROUTES, switch_ohm, HOT_C,
                                    "switch_w25")["only"]

    # Hand sum: two routes of 60 um of 2 um TopMetal2 at 11 mohm per square at 125 C, and the switch
    by_hand = 2 * 0.011 * 60 / 2 * (1 + 0.0038 * 98) + switch_ohm
    error = hot_resistance.error_pct(measured, hand)
    report(f"{measured:.4f} ohm simulated, {hand:.4f} ohm summed, {by_hand:.4f} ohm by the hand calculation, switch_w25 {switch_ohm:.4f} ohm, "
           f"{error:.3f} %")
    assert hand == pytest.approx(by_hand, rel=1e-6)
    assert error < SWITCH_HOT_PCT


def test_a_missing_coefficient_or_a_doubled_route_shows(switch_extracted, tmp_path):
    folder, plain, _ = switch_extracted
    text = plain.read_text()
    _, switch_ohm = hot_switch_run(plain, tmp_path)
    hand = hot_resistance.hand_sums(plain, SWITCH_CELL, folder / f"{SWITCH_CELL}.spice", SWITCH_ROUTES, switch_ohm, HOT_C,
                                    "switch_w25")["only"]
    head, body = text.split(f".subckt {SWITCH_CELL}", 1)
    broken = {
        "switch_without_tc": re.sub(r" tc1=\S+ tc2=\S+", "", head) + f".subckt {SWITCH_CELL}" + body,
        "route_doubled": head + f".subckt {SWITCH_CELL}" + re.sub(r"^(RR1 \S+ \S+) (\S+)",
                                                                   lambda match: f"{match[1]} {float(match[2]) * 2:.6g}", body, flags=re.M),
    }
    for case, netlist in broken.items():
        path = tmp_path / f"{case}.spice"
        path.write_text(netlist)
        run = tmp_path / case
        run.mkdir()
        measured, _ = hot_switch_run(path, run)
        error = hot_resistance.error_pct(measured, hand)
        report(f"{case}: {measured:.4f} ohm simulated against {hand:.4f} ohm, {error:.3f} %")
        assert error > SWITCH_HOT_PCT


# Switches that cannot be stitched

def strap_over_the_switch(layout, top):
    """A TopMetal2 strap from the A landing to the B landing over the switch."""
    insert_box(layout, top, (134, 0), (8.0, 24.0, 57.765, 30.0))


def test_a_strap_over_the_switch_is_counted(tmp_path):
    plain, coupled = run_switch_extraction(tmp_path, extra=strap_over_the_switch)
    for path in (plain, coupled):
        text = path.read_text()
        instance = re.findall(r"^XS1 .*$", text, re.M)
        report(f"{path.name}: {instance}")
        assert "* switches with A and B on one net: 1" in text
        words = instance[0].split()
        assert words[1] == words[2]


def switch_table(**changes):
    """The test cell's route file with parts of its [[cell]] table replaced, as text."""
    text = SWITCH_ROUTES.read_text()
    for old, new in changes.values():
        assert old in text
        text = text.replace(old, new)
    return text


# The A pin's point, 0.5 um left of the box's edge at x = 20
A_POINT = "A = {layer = \"Metal3\", at = [19.5, 31.29]}"


@pytest.mark.parametrize("case, point", [("just_outside", "19.99"), ("far_outside", "8.5")])
def test_a_pin_point_on_the_stub_is_taken(case, point, tmp_path):
    routes = tmp_path / "routes.toml"
    routes.write_text(switch_table(a=(A_POINT, A_POINT.replace("19.5", point))))
    report(f"case {case}: A at x = {point} um")
    plain, _ = run_switch_extraction(tmp_path, routes=routes)
    text = plain.read_text()
    assert re.findall(r"^XS1 .*$", text, re.M) == [f"XS1 {route_end(text, 'RR1', 2)} {route_end(text, 'RR2', 1)} CTRL VSS switch_w25"]


UNSTITCHED = {
    "pin_on_no_metal": ({"a": (A_POINT, A_POINT.replace("31.29", "36.0"))}, "is on no Metal3"),
    "pin_just_inside": ({"a": (A_POINT, A_POINT.replace("19.5", "20.01"))}, "that the cut deletes"),
    "pin_on_another_metal": ({"a": (A_POINT, A_POINT.replace("Metal3", "Metal2"))}, "is on no Metal2"),
    "box_without_devices": ({"box": ("box = [20.0, 20.0, 45.765, 33.02]", "box = [60.0, 40.0, 85.765, 53.02]")},
                            "holds no device of switch_w25"),
    "box_of_another_cell": ({"cell": ('cell = "switch_w25"', 'cell = "switch_w100"')}, "where switch_w100 draws 20"),
    "net_not_in_the_cell": ({"vss": ('VSS = "VSS"}', 'VSS = "GND"}')}, "names the net GND"),
}


@pytest.mark.parametrize("case", UNSTITCHED)
def test_switches_that_cannot_be_stitched_fail(case, tmp_path):
    changes, message = UNSTITCHED[case]
    report(f"case {case}")
    routes = tmp_path / "routes.toml"
    routes.write_text(switch_table(**changes))
    with pytest.raises(ExtractionError, match=re.escape(message)):
        run_switch_extraction(tmp_path, routes=routes)


def test_a_missing_switch_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match=r"switch_w25\.spice: no such file"):
        run_switch_extraction(tmp_path, netlists=tmp_path / "none")


def switch_netlist_text(replace):
    return (SWITCH_NETLISTS / "switch_w25.spice").read_text().replace(*replace)


BROKEN_SWITCH_NETLISTS = {
    "no_ends": ((".ends switch_w25", ""), "does not hold one subcircuit"),
    "other_name": ((".subckt switch_w25", ".subckt switch_w26"), "holds the subcircuit switch_w26"),
    "other_ports": (("A B CTRL VSS", "A B CTRL"), "are not A B CTRL VSS"),
    "no_mos": (("sg13_lv_nmos", "sg13_lv_xmos"), "holds no MOS device"),
    "garbled_value": (("Rw0 CTRL CTRL__label4xt0 15.0005", "Rw0 CTRL CTRL__label4xt0 15.0x05"), "has no value in ohm"),
    "extra_word": (("Rw0 CTRL CTRL__label4xt0 15.0005", "Rw0 CTRL CTRL__label4xt0 15.0005 tc1=0"),
                   "an element that the switch's rc netlist should not hold"),
    "other_element": (("Rw0 CTRL CTRL__label4xt0 15.0005", "Lw0 CTRL CTRL__label4xt0 1n"),
                      "an element that the switch's rc netlist should not hold"),
}


@pytest.mark.parametrize("case", BROKEN_SWITCH_NETLISTS)
def test_broken_switch_netlists_are_refused(case, tmp_path):
    replace, message = BROKEN_SWITCH_NETLISTS[case]
    report(f"case {case}")
    (tmp_path / "switch_w25.spice").write_text(switch_netlist_text(replace))
    with pytest.raises(ExtractionError, match=re.escape(message)):
        switch_netlist(tmp_path, "switch_w25")


def test_a_switch_netlist_without_resistors_is_refused(tmp_path):
    text = (SWITCH_NETLISTS / "switch_w25.spice").read_text()
    (tmp_path / "switch_w25.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("R")) + "\n")
    with pytest.raises(ExtractionError, match="holds no resistor"):
        switch_netlist(tmp_path, "switch_w25")


SWITCH_TABLE = '[[cell]]\nname = "XS1"\ncell = "switch_w25"\nbox = [20.0, 20.0, 45.765, 33.02]\n'
SWITCH_TABLE_PINS = 'pins = {A = "IN", B = "OUT", CTRL = "CTRL", VSS = "VSS"}\n'
BROKEN_SWITCH_TABLES = {
    "garbled": ("[[cell]\nname = ", "not a TOML file"),
    "not_tables": ('cell = "XS1"\n', "cell must be [[cell]] tables"),
    "no_pins": (SWITCH_TABLE, "must have name, cell, box and pins"),
    "unknown_key": (SWITCH_TABLE + SWITCH_TABLE_PINS + "turn = 90\n", "and nothing else"),
    "name_not_a_word": (SWITCH_TABLE.replace('"XS1"', '"X S1"') + SWITCH_TABLE_PINS, "is not a word"),
    "box_reversed": (SWITCH_TABLE.replace("[20.0, 20.0, 45.765, 33.02]", "[45.765, 20.0, 20.0, 33.02]") + SWITCH_TABLE_PINS,
                     "x0 < x1 and y0 < y1"),
    "box_of_three": (SWITCH_TABLE.replace("[20.0, 20.0, 45.765, 33.02]", "[20.0, 20.0, 45.765]") + SWITCH_TABLE_PINS,
                     "box must be [x0, y0, x1, y1]"),
    "pin_missing": (SWITCH_TABLE + 'pins = {A = "IN", B = "OUT", CTRL = "CTRL"}\n', "pins must give A, B, CTRL and VSS"),
    "pin_other_layer": (SWITCH_TABLE + SWITCH_TABLE_PINS.replace('"IN"', '{layer = "Poly", at = [19.5, 31.29]}'),
                        "pin A must be a net's name"),
    "pin_point_of_one": (SWITCH_TABLE + SWITCH_TABLE_PINS.replace('"IN"', '{layer = "Metal3", at = [19.5]}'),
                         "pin A must be a net's name"),
    "two_names": ((SWITCH_TABLE + SWITCH_TABLE_PINS) * 2, "two [[cell]] tables share a name"),
    "boxes_overlap": (SWITCH_TABLE + SWITCH_TABLE_PINS + SWITCH_TABLE.replace("XS1", "XS2").replace("[20.0, 20.0,", "[45.0, 20.0,")
                      .replace("45.765, 33.02]", "70.0, 33.02]") + SWITCH_TABLE_PINS, "the boxes of XS1 and XS2 overlap"),
}


@pytest.mark.parametrize("case", BROKEN_SWITCH_TABLES)
def test_broken_switch_tables_are_refused(case, tmp_path):
    text, message = BROKEN_SWITCH_TABLES[case]
    report(f"case {case}")
    path = tmp_path / "routes.toml"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=re.escape(message)):
        read_switches(path)


def test_boxes_that_touch_are_taken(tmp_path):
    path = tmp_path / "routes.toml"
    second = SWITCH_TABLE.replace("XS1", "XS2").replace("[20.0, 20.0,", "[45.765, 20.0,").replace("45.765, 33.02]", "70.0, 33.02]")
    path.write_text(SWITCH_TABLE + SWITCH_TABLE_PINS + second + SWITCH_TABLE_PINS)
    assert [switch.name for switch in read_switches(path)] == ["XS1", "XS2"]


# The bench's own parts

def test_the_hand_switch_warms_every_resistor(tmp_path):
    netlist = SWITCH_NETLISTS / "switch_w25.spice"
    values = {words[0]: (words[1:3], float(words[3])) for words in (line.split() for line in netlist.read_text().splitlines())
              if words and words[0].startswith("R")}
    for temperature in (27.0, 125.0, -40.0):
        warmed = {words[0]: float(words[3]) for words in (line.split() for line in
                  hot_resistance.hand_switch(netlist, "switch_w25", temperature).splitlines()) if words and words[0].startswith("R")}
        rise = temperature - 27.0
        for name, (ends, ohm) in values.items():
            gate = "gate" in ends
            factor = 1 + 0.0031 * rise + 0.3e-6 * rise * rise if gate else 1 + 0.0035 * rise
            assert warmed[name] == pytest.approx(ohm * factor, rel=1e-6), name
        report(f"{temperature:g} C: Rw0 {warmed['Rw0']:.4f} ohm from {values['Rw0'][1]:.4f}")


def test_the_hand_network_takes_the_junction_shunts():
    path = [("IN", "a", 4.0), ("a", "b", 0.0), ("b", "OUT", 6.0)]
    assert hot_resistance.network_ohm(path, "test") == pytest.approx(10.0)
    across = hot_resistance.network_ohm(path + [("IN", "VSS", 100.0), ("OUT", "VSS", 50.0)], "test")
    assert across == pytest.approx(1 / (1 / 10.0 + 1 / 100.0))
    inside = hot_resistance.network_ohm(path + [("VSS", "a", 20.0)], "test")
    assert inside == pytest.approx(4.0 + 1 / (1 / 6.0 + 1 / 20.0))
    report(f"10 ohm path: {across:.4f} ohm with 100 ohm from IN to VSS, {inside:.4f} ohm with 20 ohm from its middle")


def test_a_hand_network_that_cannot_be_solved_fails():
    with pytest.raises(hot_resistance.HandSumError, match="reaches neither IN nor 0 V"):
        hot_resistance.network_ohm([("IN", "OUT", 10.0), ("x", "y", 5.0)], "test")
    with pytest.raises(hot_resistance.HandSumError, match="through wires alone"):
        hot_resistance.network_ohm([("IN", "OUT", 0.0)], "test")


# The bench as signoff starts it

def bench_header(folder):
    """A header as signoff writes one at 125 C: the kit's typical models, the corner and the spiral model."""
    path = folder / "header.spice"
    path.write_text("\n".join([f".lib {KIT / 'cornerMOSlv.lib'} mos_tt", f".lib {KIT / 'cornerRES.lib'} res_typ",
                               f".temp {HOT_C:g}", ".param vdd=1.2", f".include {MODEL}"]) + "\n")
    return path


def run_bench(extracted, folder, switch=SWITCH_NETLISTS / "switch_w100.spice"):
    work, plain, _ = extracted
    run = folder / "run"
    run.mkdir()
    options = ["--cell", CELL, "--schematic", str(work / f"{CELL}.spice"), "--routes", str(ROUTES), "--switch", str(switch)]
    settings = {"SIGNOFF_HEADER": str(bench_header(folder)), "SIGNOFF_NETLIST": str(plain), "SIGNOFF_VDD": "1.2",
                "SIGNOFF_TEMP": f"{HOT_C:g}"}
    return run_post("hot_resistance.py", options, run, by_environment=True, settings=settings)


def test_the_bench_holds_the_test_cell_to_its_hand_sum(extracted, tmp_path):
    done = run_bench(extracted, tmp_path)
    report(done.stderr.strip())
    figures = printed_figures(done)
    assert set(figures) == {"r_only_ohm", "hand_only_ohm", "switch_ohm", "hot_resistance_error_pct"}
    assert figures["hot_resistance_error_pct"][0] < 2.0
    assert figures["switch_ohm"][0] > 0


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_the_bench_fails_on_a_missing_or_garbled_switch(case, extracted, tmp_path):
    switch = tmp_path / "switch_w100.spice"
    if case == "garbled":
        switch.write_text((SWITCH_NETLISTS / "switch_w100.spice").read_text().replace(".ends switch_w100", ""))
    done = run_bench(extracted, tmp_path, switch)
    report(f"case {case}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert ("no such file" if case == "missing" else "has no .ends") in done.stderr
