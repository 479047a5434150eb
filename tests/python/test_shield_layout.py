"""Shield layout tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

import klayout.db as db  # noqa: E402

from suwline.shield_layout import LayoutError, shield_figures  # noqa: E402

from bench_runs import printed_figures as every_figure  # noqa: E402


def report(message):
    print(f"shield layout: {message}", flush=True)


def run_post(gds, cell="shield", netlist=None):
    """Run the post-script as signoff does, from the project root, on a layout given with --gds and a netlist that holds the cell."""
    python = shutil.which("python3")
    if python is None:
        pytest.fail("python3 is not on PATH")
    if netlist is None:
        netlist = Path(gds).with_suffix(".spice")
        netlist.write_text(f"* {cell}, extracted\n.subckt {cell} VSS\n.ends {cell}\n")
    command = [python, "benches/shield_post.py", "--cell", cell, "--gds", str(gds), "--netlist", str(netlist)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def printed_figures(done):
    """{name: value} from the post-script's output; a name printed twice fails the test."""
    figures = {}
    for name, values in every_figure(done).items():
        if len(values) != 1:
            pytest.fail(f"the post-script printed {name} {len(values)} times")
        figures[name] = values[0]
    return figures


# Test shields in GDS, in um
#
# A Metal1 frame of 40 um, 2 um wide, and 16 strips 1 um wide at a 2 um pitch from x = 4 to 35 um that hang
# from its bottom side. The open frame has a 1 um cut in its top side.
CLOSED_FRAME = [(0, 0, 40, 2), (0, 38, 40, 40), (0, 2, 2, 38), (38, 2, 40, 38)]
OPEN_FRAME = [(0, 0, 40, 2), (0, 38, 19.5, 40), (20.5, 38, 40, 40), (0, 2, 2, 38), (38, 2, 40, 38)]
SHORT_STRIPS = [(4 + 2 * number, 2, 5 + 2 * number, 36) for number in range(16)]
LONG_STRIPS = [(4 + 2 * number, 2, 5 + 2 * number, 38) for number in range(16)]

# Activ under the frame, as a strip along the bottom side or as a closed ring
TAP_STRIP = [(1, 0.5, 39, 1.5)]
TAP_RING = [(0.5, 0.5, 39.5, 1.5), (0.5, 38.5, 39.5, 39.5), (0.5, 1.5, 1.5, 38.5), (38.5, 1.5, 39.5, 38.5)]


def draw_shield(path, frame=(), strips=(), tap=(), cell="shield", copies=1, pitch=50.0):
    """A GDS file whose cell holds copies of the frame and tap, each with its strips in a subcell, side by side."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, comb = layout.create_cell(cell), layout.create_cell("strips")
    metal, activ = layout.layer(8, 0), layout.layer(1, 0)

    # Draw the strips once
    for box in strips:
        comb.shapes(metal).insert(db.DBox(*box))

    # Place each copy
    for number in range(copies):
        shift = db.DVector(number * pitch, 0)
        top.insert(db.DCellInstArray(comb.cell_index(), db.DTrans(shift)))
        for layer, boxes in ((metal, frame), (activ, tap)):
            for box in boxes:
                top.shapes(layer).insert(db.DBox(*box).moved(shift))
    layout.write(str(path))
    return path


# Hand calculation of the Metal1 area: the closed frame 40^2 - 36^2 = 304 um2, the open one 304 - 1 x 2 = 302 um2,
# the short strips 16 x 1 x 34 = 544 um2, the long ones 16 x 1 x 36 = 576 um2; the box is 40 x 40 = 1600 um2.
# The long strips reach the top side, so each gap between two of them closes a loop, except the gap under the cut:
# 15 gaps less 1, and one at each side, 16 loops.
CASES = {
    "comb_open": (dict(frame=OPEN_FRAME, strips=SHORT_STRIPS, tap=TAP_STRIP), 0, (302 + 544) / 1600 * 100),  # 52.875 %
    "comb_closed": (dict(frame=CLOSED_FRAME, strips=SHORT_STRIPS, tap=TAP_STRIP), 1, (304 + 544) / 1600 * 100),  # 53.0 %
    "tap_ring": (dict(frame=OPEN_FRAME, strips=SHORT_STRIPS, tap=TAP_RING), 1, (302 + 544) / 1600 * 100),
    "two_rings": (dict(frame=CLOSED_FRAME, strips=SHORT_STRIPS, tap=TAP_RING), 2, (304 + 544) / 1600 * 100),
    "ladder": (dict(frame=OPEN_FRAME, strips=LONG_STRIPS, tap=TAP_STRIP), 16, (302 + 576) / 1600 * 100),  # 54.875 %

    # Two open shields at a 50 um pitch: 2 x 846 um2 in a box of 90 x 40 um, 47.0 %
    "pair": (dict(frame=OPEN_FRAME, strips=SHORT_STRIPS, tap=TAP_STRIP, cell="shield_pair", copies=2), 0,
             2 * (302 + 544) / 3600 * 100),
}


@pytest.mark.parametrize("case", CASES)
def test_figures(case, tmp_path):
    drawing, loops, coverage = CASES[case]
    cell = drawing.get("cell", "shield")
    report(f"case {case}: cell {cell}, loops {loops} and coverage {coverage:.3f} % expected")
    done = run_post(draw_shield(tmp_path / f"{cell}.gds", **drawing), cell)
    figures = printed_figures(done)
    report(f"case {case}: loops {figures['loops']:g}, coverage_pct {figures['coverage_pct']:g}")

    # Check the figures and the progress lines
    assert list(figures) == ["loops", "coverage_pct"]
    assert figures["loops"] == loops
    assert figures["coverage_pct"] == pytest.approx(coverage, rel=1e-5)
    assert "shield_post: reading" in done.stderr


def test_figures_in_python(tmp_path):
    report("case in_python: the comb on an open frame, without the post-script")
    figures = shield_figures(draw_shield(tmp_path / "shield.gds", OPEN_FRAME, SHORT_STRIPS, TAP_STRIP), "shield")
    assert figures == {"loops": 0, "coverage_pct": pytest.approx(52.875, rel=1e-9)}


def write_empty(path):
    path.write_bytes(b"")
    return path


def write_no_cells(path):
    db.Layout().write(str(path))
    return path


# Layouts that must be refused
BAD_CASES = {
    "missing": (lambda path: path, "shield.gds: no such file"),
    "empty_file": (write_empty, "shield.gds: the file is empty"),
    "no_cells": (write_no_cells, "shield.gds: no cell shield"),
    "no_metal": (lambda path: draw_shield(path, tap=TAP_STRIP), "shield.gds: no Metal1 strips (8/0) in cell shield"),
    "no_tap": (lambda path: draw_shield(path, OPEN_FRAME, SHORT_STRIPS), "shield.gds: no Activ tap (1/0) in cell shield"),
    "other_cell": (lambda path: draw_shield(path, OPEN_FRAME, SHORT_STRIPS, TAP_STRIP, cell="switch"),
                   "shield.gds: no cell shield"),
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_post_rejects(case, tmp_path):
    drawing, message = BAD_CASES[case]
    done = run_post(drawing(tmp_path / "shield.gds"))
    report(f"case {case}: {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("case", BAD_CASES)
def test_reader_rejects(case, tmp_path):
    drawing, message = BAD_CASES[case]
    report(f"case {case}: the reader refuses the layout")
    with pytest.raises(LayoutError, match=re.escape(message)):
        shield_figures(drawing(tmp_path / "shield.gds"), "shield")


# Netlists that are not the shield's
NETLIST_CASES = {
    "missing": (None, "no such netlist"),
    "other_cell": (".subckt switch A B CTRL VSS\n.ends switch\n", "no subcircuit shield"),
    "other_ports": (".subckt shield VSS VDD\n.ends shield\n", "has the ports VSS VDD, not VSS"),
}


@pytest.mark.parametrize("case", NETLIST_CASES)
def test_post_rejects_netlist(case, tmp_path):
    text, message = NETLIST_CASES[case]
    netlist = tmp_path / "given.spice"
    if text is not None:
        netlist.write_text(text)
    gds = draw_shield(tmp_path / "shield.gds", **CASES["comb_open"][0])
    done = run_post(gds, "shield", netlist)
    report(f"case {case}: {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr
