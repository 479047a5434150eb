"""Shorted series switches in extracted netlists"""

import subprocess
import sys

import pytest

from bench_runs import CASES, ROOT

from suwline.switches import NetlistError, read_instances, shorted, shorted_instances, switches

BITS = ROOT / "build" / "extracted"


def case(name):
    return (CASES / name).read_text()


def test_one_strap_makes_one_shorted_switch():
    print("reading a netlist with one strapped switch of three")
    assert len(switches(case("extracted_switches_one_short.spice"), 10.0)) == 3
    assert shorted(case("extracted_switches_one_short.spice"), 10.0) == ["g2"]


def test_no_strap_and_two_straps():
    print("reading netlists with no strap and with two")
    assert shorted(case("extracted_switches_none.spice"), 10.0) == []
    assert len(shorted(case("extracted_switches_two_shorts.spice"), 10.0)) == 2


def test_one_strapped_finger_is_no_shorted_switch():
    print("reading a netlist where one finger of two is strapped")
    found = switches(case("extracted_switches_one_finger.spice"), 10.0)
    assert sorted(short for _, short in found.values()) == [0, 0, 1]
    assert shorted(case("extracted_switches_one_finger.spice"), 10.0) == []


def test_other_widths_are_not_counted():
    print("looking for 100 um switches in a netlist of 10 um switches")
    assert switches(case("extracted_switches_one_short.spice"), 100.0) == {}


def test_garbled_netlists_fail():
    print("reading a garbled value, an unknown element and a transistor without width")
    with pytest.raises(NetlistError):
        shorted(case("extracted_switches_garbled.spice"), 10.0)
    base = case("extracted_switches_none.spice")
    with pytest.raises(NetlistError):
        shorted(base.replace("C0 A VSS 12.1f", "V0 A VSS 1"), 10.0)
    with pytest.raises(NetlistError):
        shorted(base.replace(" w=5u l=0.13u\nX1", " l=0.13u\nX1", 1), 10.0)


def test_command_fails_on_a_missing_netlist(tmp_path):
    print("running the command on a netlist that is not there")
    done = subprocess.run([sys.executable, "-m", "suwline.switches", str(tmp_path / "missing.spice")],
                          capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python"), "PATH": ""})
    assert done.returncode == 1, done.stdout
    assert "missing.spice" in done.stderr


@pytest.mark.parametrize("cell", ["trombone_bit_11", "trombone_bit_22"])
def test_extracted_bits_have_no_shorted_switch(cell):
    path = BITS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: no such file; make extracts the bits")
    text = path.read_text()
    series, shunts = read_instances(text, "switch_w100"), read_instances(text, "switch_w25")
    print(f"{cell}: {len(series)} switch_w100 and {len(shunts)} switch_w25 stitched in")
    assert [name for name, _, _ in series] == ["XSDA", "XSTA", "XSDB", "XSTB"]
    assert len(shunts) == 4
    assert shorted_instances(text, "switch_w100") == []
    assert "* switches with A and B on one net: 0" in text


STITCHED = """* own case: a stitched bit with two series switches, one strapped from A to B through a wire
.subckt switch_w100 A B CTRL VSS
X0 A g B VSS sg13_lv_nmos w=5u l=0.13u
R0 A B 0.5
.ends switch_w100
.subckt bit IN OUT B VDD VSS
XSDA IN n1 ON VSS switch_w100
XSTA IN n2 OFF VSS switch_w100
R1 n2 strap 0.01
R2 strap IN 0.01
C1 n1 VSS 1f
.ends bit
"""


def test_a_strapped_instance_is_counted_once():
    print("reading a stitched netlist with one of two switches strapped")
    assert [name for name, _, _ in read_instances(STITCHED, "switch_w100")] == ["XSDA", "XSTA"]
    assert shorted_instances(STITCHED, "switch_w100") == ["XSTA"]
    unstrapped = STITCHED.replace("R2 strap IN 0.01\n", "")
    assert shorted_instances(unstrapped, "switch_w100") == []
    with pytest.raises(NetlistError):
        read_instances(STITCHED.replace("XSTA IN n2 OFF VSS", "XSTA IN n2 VSS"), "switch_w100")
