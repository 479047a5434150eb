"""Shorted series switches in stitched netlists"""

import subprocess
import sys

import pytest

from bench_runs import CASES, ROOT

from suwline.switches import NetlistError, read_instances, shorted_instances

BITS = ROOT / "build" / "extracted"
STITCHED = (CASES / "stitched_switches.spice").read_text()


def test_a_strapped_instance_is_counted_once():
    print("reading a stitched netlist with one of two switches strapped")
    assert [name for name, _, _ in read_instances(STITCHED, "switch_w100")] == ["XSDA", "XSTA"]
    assert shorted_instances(STITCHED, "switch_w100") == ["XSTA"]


def test_no_strap_and_two_straps():
    print("reading the netlist without its strap, and with a second one")
    assert shorted_instances(STITCHED.replace("R2 strap IN 0.01\n", ""), "switch_w100") == []
    both = STITCHED.replace("C1 n1 VSS 1f", "R3 n1 IN 0.01")
    assert shorted_instances(both, "switch_w100") == ["XSDA", "XSTA"]


def test_the_switch_definition_is_not_read():
    print("reading a netlist whose only A-to-B wire lies inside the switch's own subcircuit")
    unstrapped = STITCHED.replace("R2 strap IN 0.01\n", "")
    assert "R0 A B 0.5" in unstrapped
    assert shorted_instances(unstrapped, "switch_w100") == []
    assert read_instances(STITCHED, "switch_w25") == []


def test_garbled_netlists_fail():
    print("reading a garbled value, an unknown element and an instance without its ports")
    for broken in (STITCHED.replace("R1 n2 strap 0.01", "R1 n2 strap 0.01ohm"),
                   STITCHED.replace("C1 n1 VSS 1f", "V1 n1 VSS 1"),
                   STITCHED.replace("XSTA IN n2 OFF VSS", "XSTA IN n2 VSS")):
        with pytest.raises(NetlistError):
            read_instances(broken, "switch_w100")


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
