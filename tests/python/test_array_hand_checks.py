"""Varactor and MIM arrays against hand figures"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
os.environ.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"})
sys.dont_write_bytecode = True

from bench_runs import BENCHES, NGSPICE_ERROR, printed_figures, tool  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Oxide of sg13_lv_nmos (sg13g2_moslv_parm.lib: toxo, epsroxo, and lov and toxovdo at pre_layout = 1)
EPSILON_0 = 8.854e-12
OXIDE_PERMITTIVITY = 3.9
OXIDE_M = 2.2404e-9
OVERLAP_M = 2.9423e-8
OVERLAP_OXIDE_M = 2e-9

# cap_cmim per area and per edge (cornerCAP.lib cap_typ, capacitors_mod.lib CJSW)
MIM_AREA_F_UM2 = 1.5e-15
MIM_EDGE_F_UM = 40e-18


def report(message):
    print(f"array hand checks: {message}", flush=True)


def schematic_run(deck, view, folder):
    """Run a bench deck at tt on a committed schematic view with the kit's models, as signoff's header does."""
    if not (KIT / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"no IHP SG13G2 ngspice models under {KIT}")
    osdi = [f"osdi {KIT / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi]) + "\n")
    title, *body = (BENCHES / deck).read_text().splitlines()
    header = [
        title,
        f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt",
        f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        f".include {ROOT / 'views' / 'spice' / view}",
    ]
    (folder / deck).write_text("\n".join(header + body) + "\n")
    done = subprocess.run([tool("ngspice"), "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or NGSPICE_ERROR.search(log):
        pytest.fail(f"ngspice failed on {deck} with views/spice/{view}:\n{log}")


def post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    done = subprocess.run([tool("python3"), f"benches/{script}"], cwd=ROOT, env=environment, capture_output=True, text=True)
    return printed_figures(done)


def instances(view, model):
    """(w, l, ng) in um of every instance of a model in a committed schematic view."""
    found = []
    for line in (ROOT / "views" / "spice" / view).read_text().splitlines():
        if line.startswith("X") and f" {model} " in f"{line} ":
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            found.append((float(values["w"]), float(values["l"]), int(values.get("ng", 1))))
    if not found:
        pytest.fail(f"views/spice/{view} holds no {model} instance")
    return found


def test_varactor_at_vdd_against_its_oxide(tmp_path):
    schematic_run("varactor.sp", "mos_capacitance_array.spice", tmp_path)
    figures = post("varactor_post.py", tmp_path)

    # Sum the gate oxide of the drawn area and the overlap oxide on both sides of every finger
    width = sum(w for w, _, _ in instances("mos_capacitance_array.spice", "sg13_lv_nmos")) * 1e-6
    length = instances("mos_capacitance_array.spice", "sg13_lv_nmos")[0][1] * 1e-6
    oxide = EPSILON_0 * OXIDE_PERMITTIVITY / OXIDE_M * width * length * 1e15
    overlap = 2 * EPSILON_0 * OXIDE_PERMITTIVITY / OVERLAP_OXIDE_M * width * OVERLAP_M * 1e15
    high = figures["capacitance_high_ff"][0]
    swing = figures["swing_ff"][0]
    report(f"W = {width * 1e6:.1f} um, L = {length * 1e6:.2f} um: oxide {oxide:.1f} fF, overlaps {overlap:.1f} fF, "
           f"hand {oxide + overlap:.1f} fF; simulated at VDD {high:.1f} fF, swing {swing:.1f} fF")

    # Inversion holds the channel a little below the oxide, so the hand sum is an upper figure.
    assert 0.75 * (oxide + overlap) <= high <= 1.05 * (oxide + overlap)
    assert 0.5 * oxide <= swing <= oxide


def test_mim_against_its_area_and_edge(tmp_path):
    schematic_run("mim.sp", "mim_capacitor_array.spice", tmp_path)
    figures = post("mim_post.py", tmp_path)
    units = instances("mim_capacitor_array.spice", "cap_cmim")
    hand = sum(MIM_AREA_F_UM2 * w * l + MIM_EDGE_F_UM * 2 * (w + l) for w, l, _ in units) * 1e15
    measured = figures["capacitance_ff"][0]
    report(f"{len(units)} units: hand {hand:.1f} fF, simulated {measured:.1f} fF")
    assert measured == pytest.approx(hand, rel=0.05)


def test_mim_holds_the_tuning_node_at_rf_ground(tmp_path):
    # The MIM sits in series with the varactor's gate, so it takes 1/(1 + ratio) of the varactor's
    # capacitance; at 20 or more that is under 5 % at the varactor's largest capacitance
    (tmp_path / "mim").mkdir()
    (tmp_path / "varactor").mkdir()
    schematic_run("mim.sp", "mim_capacitor_array.spice", tmp_path / "mim")
    schematic_run("varactor.sp", "mos_capacitance_array.spice", tmp_path / "varactor")
    mim = post("mim_post.py", tmp_path / "mim")["capacitance_ff"][0] * 1e-15
    varactor = post("varactor_post.py", tmp_path / "varactor")["capacitance_high_ff"][0] * 1e-15
    omega = 2 * math.pi * 2e9
    ratio = mim / varactor
    report(f"1/wC at 2 GHz: MIM {1 / (omega * mim):.1f} ohm, varactor at VDD {1 / (omega * varactor):.0f} ohm, ratio {ratio:.1f}")
    assert ratio >= 20
