"""Planted switch straps in the bits' extraction"""

import os
import shutil
import subprocess
import sys

import pytest

from bench_runs import ROOT, tool

from suwline.switches import read_instances, shorted_instances

FAULTS = ROOT / "tests" / "faults"
EXTRACTED = ROOT / "build" / "extracted"


def planted(folder, patch, cell):
    """Apply a fault patch to a copy of the generator, draw the cells and extract one bit; its netlist text."""
    copy = folder / "copy"
    copy.mkdir()
    for name in ("Cargo.toml", "Cargo.lock", "src"):
        source = ROOT / name
        (shutil.copytree if source.is_dir() else shutil.copy)(source, copy / name)
    print(f"planting {patch} in {copy}")
    done = subprocess.run([tool("patch"), "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # Draw in a target folder of the faults' own, so that the patched command never stands in target/
    print("drawing the patched cells")
    environment = {**os.environ, "CARGO_TARGET_DIR": str(ROOT / "build" / "fault_target")}
    done = subprocess.run([tool("cargo"), "run", "--release", "--quiet", "--", "--out", str(folder / "build")], cwd=copy,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr[-2000:]

    # Extract the bit with the signed-off switches that make extracted
    for switch in ("switch_w100", "switch_w25"):
        if not (EXTRACTED / f"{switch}.spice").is_file():
            pytest.fail(f"{EXTRACTED / switch}.spice: no such file; make extracts the switch cells")
    print(f"extracting {cell}")
    build = folder / "build"
    done = subprocess.run([sys.executable, "-m", "suwline.extraction", "--gds", str(build / "gds"), "--spice",
                           str(build / "spice"), "--routes", str(build / "routes"), "--out", str(folder / "extracted"),
                           "--work", str(folder / "work"), "--switches", str(EXTRACTED), cell],
                          capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT / "python")})
    assert done.returncode == 0, done.stderr[-2000:]
    return (folder / "extracted" / f"{cell}.spice").read_text()


def test_the_delay_entry_strap_shorts_exactly_one_series_switch(tmp_path):
    text = planted(tmp_path, "shorted_delay_entry.patch", "trombone_bit_22")
    series = read_instances(text, "switch_w100")
    print(f"{len(series)} series switches, shorted: {shorted_instances(text, 'switch_w100')}")
    assert len(series) == 4
    assert shorted_instances(text, "switch_w100") == ["XSDA"]
    assert shorted_instances(text, "switch_w25") == []
    assert "* switches with A and B on one net: 1" in text


def test_the_arm_shunt_strap_shorts_no_series_switch(tmp_path):
    text = planted(tmp_path, "shorted_arm_shunt.patch", "trombone_bit_11")
    print(f"shorted series {shorted_instances(text, 'switch_w100')}, shunt {shorted_instances(text, 'switch_w25')}")
    assert shorted_instances(text, "switch_w100") == []
    assert shorted_instances(text, "switch_w25") == ["XGDA"]
