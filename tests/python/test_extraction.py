"""Own extraction of the spiral cells"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.extraction import ExtractionError, extract, net_names, stitched  # noqa: E402

SIZES = ((8.0, 2.0, 29.0, 2), ["spiral1a", "spiral1b"])
EXT = 'node "LA" 0 8618.58 10500 800 m7\nequiv "LA" "spiral1b"\nnode "LB" 1 22839.8 6500 800 m7\nequiv "LB" "spiral1a"\nnode "VSS" 2 0 0 0 m1\n'
NETLIST = "* made by Magic\n.subckt spiral LA LB VSS\nC0 LB LA 5.9f\nC1 LA VSS 8.6f\n+ \nC2 LB VSS 22.8f\n.ends\n"


def report(message):
    print(f"extraction: {message}", flush=True)


def test_labels_resolve_to_their_nets():
    names = net_names(EXT)
    report(f"names {names}")
    assert names == {"LA": "LA", "LB": "LB", "VSS": "VSS", "spiral1a": "LB", "spiral1b": "LA"}


def test_model_goes_between_the_two_sides_of_the_cut():
    text = stitched("spiral", NETLIST, net_names(EXT), [SIZES], "VSS")
    report(text.splitlines()[3])
    assert ".subckt spiral LA LB VSS" in text
    assert "XL1 LB LA VSS inductor2 w=8u s=2u d=29u nr_r=2 ext=1" in text
    assert text.count("\nC") == 3


# Inputs that must be refused
BROKEN = {
    "one_net": (NETLIST, 'node "LA" 0 1 0 0 m7\nequiv "LA" "spiral1a"\nequiv "LA" "spiral1b"\n', "left both sides on net LA"),
    "no_label": (NETLIST, 'node "LA" 0 1 0 0 m7\nequiv "LA" "spiral1b"\n', "the label spiral1a"),
    "no_ground": (NETLIST.replace(" VSS\n", "\n", 1), EXT, "the ground port VSS"),
    "two_cells": (NETLIST + ".subckt other A\n.ends\n", EXT, "does not hold one subcircuit"),
    "other_cell": (NETLIST.replace("subckt spiral", "subckt switch"), EXT, "holds switch"),
    "inductor": (NETLIST.replace("C0 LB LA 5.9f", "L0 LB LA 1n"), EXT, "an element that Magic should not write"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_inputs_are_refused(case):
    netlist, ext, message = BROKEN[case]
    report(f"case {case}")
    with pytest.raises(ExtractionError, match=re.escape(message)):
        stitched("spiral", netlist, net_names(ext), [SIZES], "VSS")


def test_built_spiral(tmp_path):
    gds = ROOT / "build" / "gds" / "spiral.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    path = extract(gds, "spiral", tmp_path / "out", tmp_path / "work")
    text = path.read_text()
    models = [line for line in text.splitlines() if line.startswith("XL")]
    report(f"{models}")
    assert models == ["XL1 LA LB VSS inductor2 w=8u s=2u d=29u nr_r=2 ext=1"]

    # Hold Magic's wiring to the model's capacitance, 25.9 fF to the shield and 0.83 fF across, within a factor of 2
    farads = sum(float(line.split()[3].rstrip("f")) for line in text.splitlines() if line.startswith("C"))
    report(f"{farads:.2f} fF of wiring against 26.7 fF in the model")
    assert 26.7 / 2 < farads < 26.7 * 2


def test_a_missing_layout_is_refused(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        extract(tmp_path / "none.gds", "spiral", tmp_path / "out", tmp_path / "work")
