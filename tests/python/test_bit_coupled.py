"""Bit bench on the coupled extraction"""

import os
import subprocess
import sys

import pytest

from bench_runs import BENCHES, CASES, ROOT, printed_figures

sys.path.insert(0, str(BENCHES))

from bit_coupled import elements, same_extraction  # noqa: E402

SCRIPT = BENCHES / "bit_coupled.py"

JUDGED = """* a bit as signoff copies it
.subckt trombone_bit_11 IN OUT B VDD VSS
C1 IN VSS 12.1f
R1 IN n1 0.1 tc1=0.0038 tc2=0
.ends trombone_bit_11
"""


def test_the_same_extraction_is_found_through_comments_and_notes():
    ours = JUDGED.replace("C1 IN VSS 12.1f", "C1  IN VSS 12.1f $ **FLOATING").replace("* a bit", "* the extraction's own header")
    print(f"elements: {elements(ours)}")
    assert same_extraction(JUDGED, ours) == 0


@pytest.mark.parametrize("change", [("12.1f", "12.2f"), ("R1 IN n1 0.1 tc1=0.0038 tc2=0\n", "")])
def test_a_changed_or_missing_element_is_found(change):
    ours = JUDGED.replace(*change)
    print(f"{change}: {same_extraction(JUDGED, ours)} lines differ")
    assert same_extraction(JUDGED, ours) > 0


def run(folder, judged, coupled):
    """Run the command as signoff starts it, on a coupled netlist and a judged netlist of our choosing."""
    extracted = folder / "extracted"
    extracted.mkdir()
    (extracted / "trombone_bit_11.spice").write_text(JUDGED)
    (extracted / "trombone_bit_11.coupled.spice").write_text(coupled)
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "judged.spice").write_text(judged)
    run_folder = folder / "run"
    run_folder.mkdir()
    environment = {**os.environ, "SIGNOFF_DIR": str(run_folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "judged.spice")}
    return subprocess.run([sys.executable, str(SCRIPT), "--cell", "trombone_bit_11", "--extracted", str(extracted)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def stand_in():
    return (CASES / "bit_stand_in.sp").read_text() + "\n" + (CASES / "bit_11_nominal.sp").read_text()


def test_the_command_reads_the_stand_in_as_the_post_script_does(tmp_path):
    done = run(tmp_path, JUDGED, stand_in())
    print(done.stderr[-600:])
    assert done.returncode == 0, done.stderr
    figures = printed_figures(done)
    print(f"figures: {figures}")
    # The nominal stand-in reads 10.9846 ps of step and -25.556 dB of S11 on the bit bench (test_bit_bench.py)
    assert figures["step_ps"] == [pytest.approx(10.9846, abs=1e-3)]
    assert figures["s11_db"] == [pytest.approx(-25.556, abs=1e-2)]


def test_a_netlist_other_than_the_judged_one_fails(tmp_path):
    done = run(tmp_path, JUDGED.replace("12.1f", "13.1f"), stand_in())
    print(done.stderr[-400:])
    assert done.returncode == 1
    assert "not the netlist that signoff judges" in done.stderr
    assert done.stdout == ""


def test_a_missing_coupled_netlist_fails(tmp_path):
    done = run(tmp_path, JUDGED, stand_in())
    assert done.returncode == 0
    (tmp_path / "extracted" / "trombone_bit_11.coupled.spice").unlink()
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "judged.spice")}
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", "trombone_bit_11", "--extracted", str(tmp_path / "extracted")],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    print(done.stderr[-300:])
    assert done.returncode == 1
    assert "no such file" in done.stderr


def with_spiral(text):
    """The stand-in with one spiral model hung from IN through a large resistor, so the deck needs inductor2."""
    spiral = "xlm in spiral_mid vss inductor2 w=8u s=2u d=29u nr_r=2 ldc=200p ext=1\nrm spiral_mid vss 1e9\n"
    cell = ".subckt trombone_bit_11 in out b vdd vss\nx1 in out b vdd vss bit_stand_in\n"
    assert text.count(cell) == 1
    return text.replace(cell, cell + spiral)


@pytest.mark.parametrize("model, passes", [(False, False), (True, True)])
def test_a_spiral_model_missing_from_the_include_fails(tmp_path, model, passes):
    header = ".param vdd=1.2\n" + (f".include {ROOT / 'build' / 'models' / 'inductor2.spice'}\n" if model else "")
    if model and not (ROOT / "build" / "models" / "inductor2.spice").is_file():
        pytest.fail("build/models/inductor2.spice: no such file; run make")
    done = run(tmp_path, JUDGED, with_spiral(stand_in()))
    (tmp_path / "header.spice").write_text(header)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "judged.spice")}
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", "trombone_bit_11", "--extracted", str(tmp_path / "extracted")],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    print(f"model in the include: {model}, exit code {done.returncode}: {done.stderr[-200:]}")
    assert (done.returncode == 0) == passes
