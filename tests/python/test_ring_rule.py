"""Ring rule tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True

import klayout.db as db  # noqa: E402


def report(message):
    print(f"ring rule: {message}", flush=True)


def run_rule(gds, cell="ttd", *options):
    """Run the rule's command line from the project root, as a sign-off bench would."""
    command = [sys.executable, "-m", "suwline.ring_rule", str(gds), cell, *options]
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "python"), "PYTHONDONTWRITEBYTECODE": "1"}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    return {match[1]: int(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\d+)$", done.stdout)}


# Test layouts in GDS, in um
#
# A guard ring 2 um wide around a 40 um square inner outline, drawn as the guard ring primitive draws it:
# the bottom and top sides across the full width, the left and right sides between them. Activ carries
# pSD grown by 0.3 um, and the five shield metals lie on the same sides.
ACTIV, GATPOLY, PSD, IND, MIM, EXTBLOCK = (1, 0), (5, 0), (14, 0), (27, 0), (36, 0), (111, 0)
SALBLOCK, POLYRES = (28, 0), (128, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
INNER, WIDTH = 40.0, 2.0
SIDES = [(-WIDTH, -WIDTH, INNER + WIDTH, 0), (-WIDTH, INNER, INNER + WIDTH, INNER + WIDTH),
         (-WIDTH, 0, 0, INNER), (INNER, 0, INNER + WIDTH, INNER)]

# The ring cut by a 1 um gap in its bottom side, and with a 1 um gap at its top right corner
CUT = [(-WIDTH, -WIDTH, 19.5, 0), (20.5, -WIDTH, INNER + WIDTH, 0), *SIDES[1:]]
CORNER = [SIDES[0], (-WIDTH, INNER, INNER, INNER + WIDTH), SIDES[2], (INNER, 0, INNER + WIDTH, INNER - 1)]

# One item of each kind, in a subcell: a MOS gate, an rppd resistor with its heads and its body on PolyRes
# between them, a MIM and a spiral marker
def resistor(x, y, marked=True):
    """An rppd 10 um long with its poly's lower left corner at (x, y); without PolyRes unless marked."""
    shapes = [(GATPOLY, (x, y, x + 10, y + 0.5)), (EXTBLOCK, (x - 0.3, y - 0.3, x + 10.3, y + 0.8)),
              (PSD, (x - 0.3, y - 0.3, x + 10.3, y + 0.8)), (SALBLOCK, (x + 1, y - 0.2, x + 9, y + 0.7))]
    return shapes + [(POLYRES, (x + 1, y, x + 9, y + 0.5))] if marked else shapes


DEVICES = [
    (ACTIV, (4, 4, 10, 8)), (GATPOLY, (6.8, 3.5, 7.2, 8.5)),
    *resistor(4, 12),
    (MIM, (16, 4, 26, 14)),
    (IND, (4, 18, 36, 36)),
]

# A MOS gate at (52, 22) um, right of the ring
STRAY_GATE = [(ACTIV, (50, 20, 54, 24)), (GATPOLY, (51.8, 19.5, 52.2, 24.5))]

# A resistor right of the ring, its body centred at (55, 22.25) um, and the same poly without PolyRes, which
# the kit's LVS deck reads as a poly wire
STRAY_RESISTOR = resistor(50, 22)
STRAY_WIRE = resistor(50, 22, marked=False)


def ring(shift=0.0, drop=(), changed=None):
    """(layer, box) shapes of the guard ring and its shield ring moved right by shift; the layers in drop are
    left out, and the layers in changed are drawn with the sides given there instead."""
    changed = changed or {}
    shapes = []
    for layer in [ACTIV, *METALS]:
        for box in changed.get(layer, SIDES):
            shapes.append((layer, box))
            if layer == ACTIV:
                shapes.append((PSD, (box[0] - 0.3, box[1] - 0.3, box[2] + 0.3, box[3] + 0.3)))
    return [(layer, (x0 + shift, y0, x1 + shift, y1)) for layer, (x0, y0, x1, y1) in shapes if layer not in drop]


def draw(path, shapes, devices=(0.0,), cell="ttd"):
    """A GDS file whose cell holds the shapes and, in a subcell placed at each x shift, the devices."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, core = layout.create_cell(cell), layout.create_cell("devices")
    for layer, box in DEVICES:
        core.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for shift in devices:
        top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(shift, 0))))
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# Layouts the rule judges: drawing, options, exit code, figures, and text the output must hold
#
# Without the ring's pSD the cell still holds the resistor's pSD, so the guard ring fails on an empty AND.
CASES = {
    "intact": (lambda path: draw(path, ring()), [], 0,
               dict(items=4, guard_loops=1, shield_loops=1, outside=0, rings=1),
               ["guard ring: 1 loop, nothing outside", "shield ring: 1 loop, nothing outside", "ring rule: pass"]),
    "guard_cut": (lambda path: draw(path, ring(changed={ACTIV: CUT})), [], 1,
                  dict(items=4, guard_loops=0, shield_loops=1, outside=4, rings=1),
                  ["guard ring: 0 loops, 4 items outside: MOS gate at (7.0, 6.0) um, rppd resistor at (9.0, 12.2) um, "
                   "MIM at (21.0, 9.0) um, and 1 more",
                   "ring rule: fail: guard ring has 0 loops, not 1; 4 items outside the guard ring"]),
    "shield_cut_on_metal3": (lambda path: draw(path, ring(changed={(30, 0): CUT})), [], 1,
                             dict(items=4, guard_loops=1, shield_loops=0, outside=4, rings=1),
                             ["ring rule: fail: shield ring has 0 loops, not 1; 4 items outside the shield ring"]),
    "corner_gap": (lambda path: draw(path, ring(changed={layer: CORNER for layer in [ACTIV, *METALS]})), [], 1,
                   dict(items=4, guard_loops=0, shield_loops=0, outside=4, rings=1),
                   ["ring rule: fail: guard ring has 0 loops, not 1; 4 items outside the guard ring; "
                    "shield ring has 0 loops, not 1; 4 items outside the shield ring"]),
    "no_psd": (lambda path: draw(path, ring(drop=[PSD])), [], 1,
               dict(items=4, shield_loops=1, rings=1),
               ["ring rule: fail: guard ring: no polygon of Activ AND pSD in cell ttd"]),
    "no_metal4": (lambda path: draw(path, ring(drop=[(50, 0)])), [], 1,
                  dict(items=4, guard_loops=1, rings=1),
                  ["ring rule: fail: shield ring: Metal4 (50/0) missing in cell ttd"]),
    "device_outside": (lambda path: draw(path, ring() + STRAY_GATE), [], 1,
                       dict(items=5, guard_loops=1, shield_loops=1, outside=1, rings=1),
                       ["guard ring: 1 loop, 1 item outside: MOS gate at (52.0, 22.0) um",
                        "ring rule: fail: 1 item outside the guard ring; 1 item outside the shield ring"]),
    "resistor_outside": (lambda path: draw(path, ring() + STRAY_RESISTOR), [], 1,
                         dict(items=5, guard_loops=1, shield_loops=1, outside=1, rings=1),
                         ["guard ring: 1 loop, 1 item outside: rppd resistor at (55.0, 22.2) um",
                          "ring rule: fail: 1 item outside the guard ring; 1 item outside the shield ring"]),
    "wire_outside": (lambda path: draw(path, ring() + STRAY_WIRE), [], 0,
                     dict(items=4, guard_loops=1, shield_loops=1, outside=0, rings=1),
                     ["ring rule: pass"]),
    "two_rings_apart": (lambda path: draw(path, ring() + ring(60), devices=(0, 60)), [], 1,
                        dict(items=8, guard_loops=1, shield_loops=1, outside=4, rings=1),
                        ["ring rule: fail: 4 items outside the guard ring; 4 items outside the shield ring"]),
    "two_rings_apart_as_pair": (lambda path: draw(path, ring() + ring(60), devices=(0, 60)), ["--rings", "2"], 1,
                                dict(items=8, guard_loops=1, shield_loops=1, outside=4, rings=2),
                                ["ring rule: fail: guard ring has 1 loop, not 2; 4 items outside the guard ring"]),
    "shared_side": (lambda path: draw(path, ring() + ring(INNER + WIDTH), devices=(0, INNER + WIDTH)), [], 1,
                    dict(items=8, guard_loops=2, shield_loops=2, outside=0, rings=1),
                    ["guard ring: 2 loops, nothing outside",
                     "ring rule: fail: guard ring has 2 loops, not 1; shield ring has 2 loops, not 1"]),
    "shared_side_as_pair": (lambda path: draw(path, ring() + ring(INNER + WIDTH), devices=(0, INNER + WIDTH)),
                            ["--rings", "2"], 0,
                            dict(items=8, guard_loops=2, shield_loops=2, outside=0, rings=2),
                            ["ring rule: pass"]),
    "two_metal_shield": (lambda path: draw(path, ring(drop=METALS[2:])), ["--shield", "Metal1,Metal2"], 0,
                         dict(items=4, guard_loops=1, shield_loops=1, outside=0, rings=1),
                         ["ring rule: pass"]),
}


@pytest.mark.parametrize("case", CASES)
def test_rule(case, tmp_path):
    drawing, options, code, expected, texts = CASES[case]
    report(f"case {case}: exit code {code} and {expected} expected")
    done = run_rule(drawing(tmp_path / "ttd.gds"), "ttd", *options)
    lines = done.stdout.strip().splitlines()
    report(f"case {case}: exit code {done.returncode}, {lines[-1] if lines else 'no output'}")

    # Check the verdict, the figures and the ring lines
    assert done.returncode == code, done.stdout + done.stderr
    assert done.stderr == ""
    assert figures(done) == expected
    for text in texts:
        assert text in done.stdout
    assert lines[-1].startswith("ring rule: pass" if code == 0 else "ring rule: fail: ")


def write_garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream file" * 4)
    return path


# Runs the rule refuses: drawing, options, and the reason it must give
BAD_CASES = {
    "missing_gds": (lambda path: path, [], "ttd.gds: no such file"),
    "garbled_gds": (write_garbled, [], "ttd.gds: klayout cannot read the file"),
    "missing_cell": (lambda path: draw(path, ring(), cell="fine_section"), [], "ttd.gds: no cell ttd"),
    "unknown_shield": (lambda path: draw(path, ring()), ["--shield", "Metal1,Metal9"],
                       "unknown shield layer 'Metal9'"),
    "no_ring_count": (lambda path: draw(path, ring()), ["--rings", "0"], "--rings is 0"),
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_rule_refuses(case, tmp_path):
    drawing, options, reason = BAD_CASES[case]
    done = run_rule(drawing(tmp_path / "ttd.gds"), "ttd", *options)
    lines = done.stdout.strip().splitlines()
    report(f"case {case}: exit code {done.returncode}, {lines[-1] if lines else 'no output'}")

    # Check that no figure is printed and the last line gives the reason; klayout may warn above it
    assert done.returncode == 2
    assert figures(done) == {}
    assert lines[-1].startswith("ring rule: fail: ")
    assert reason in lines[-1]
