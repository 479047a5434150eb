"""Topology study netlists"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline import topology  # noqa: E402
from suwline.inductance import closed_form_bar_inductance  # noqa: E402
from suwline.topology import Candidate, Spiral, StudyError  # noqa: E402

# Switch figures at tt with unequal sides, in the form switch_figures returns
FIGURES = {
    25: {"ron_ohm": 28.0, "ca_ff": 10.0, "cb_ff": 9.0, "cab_ff": 8.0, "gate_kohm": 11.3},
    100: {"ron_ohm": 7.2, "ca_ff": 33.0, "cb_ff": 29.0, "cab_ff": 32.0, "gate_kohm": 11.7},
}


def report(message):
    print(f"topology: {message}", flush=True)


def study():
    return topology.parameters()


def test_signed_off_spiral_by_its_model():
    # The default spiral, 2 turns of 8 um in a 65 um outer side, is 269.2 pH and 12.95 fF at each end in doc/primitives.rst
    spiral = Spiral(8e-6, 2e-6, 29e-6, 2)
    report(f"default spiral: {spiral.inductance * 1e12:.1f} pH, {spiral.end_capacitance * 1e15:.2f} fF per end")
    assert spiral.outer == pytest.approx(65e-6)
    assert spiral.inductance == pytest.approx(269.2e-12, rel=1e-3)
    assert spiral.end_capacitance == pytest.approx(12.95e-15, rel=2e-3)


@pytest.mark.parametrize("target_ph", [150, 270, 450])
def test_spiral_for_reaches_its_inductance(target_ph):
    line = study()["line"]
    spiral = topology.spiral_for(target_ph * 1e-12, line)
    total = spiral.inductance + topology.route(line)
    report(f"{target_ph} pH: inner diameter {spiral.inner * 1e6:.2f} um, spiral and route {total * 1e12:.2f} pH")
    assert total == pytest.approx(target_ph * 1e-12, abs=0.05e-12)


def test_spiral_for_refuses_what_it_cannot_reach():
    with pytest.raises(StudyError, match="no spiral"):
        topology.spiral_for(1e-6, study()["line"])


def test_route_allowance_against_the_closed_form_bar():
    line = study()["line"]
    lead = line["route_length_um"] / 2
    hand = 2 * closed_form_bar_inductance(lead, line["route_width_um"], 3.0)
    report(f"route allowance {topology.route(line) * 1e12:.2f} pH, closed-form bars {hand * 1e12:.2f} pH")
    assert topology.route(line) == pytest.approx(hand, rel=0.02)


def test_rppd_by_hand():
    # (300 - 2 x 35e-6 / 2e-6) / 260 squares of 2.006 um: 2.0446 um
    line = topology.rppd("x", "a", "VSS", 300, 2)
    length = float(re.search(r"l=([0-9.]+)u", line)[1])
    assert line.startswith("XRx a VSS VSS rppd w=2u")
    assert length == pytest.approx((300 - 35) / 260 * 2.006, abs=1e-3)
    with pytest.raises(StudyError, match="shorter than its heads"):
        topology.rppd("x", "a", "VSS", 30, 2)


def test_mim_by_hand():
    line = topology.mim("x", "n", 63e-15)
    side = float(re.search(r"w=([0-9.]+)u", line)[1])
    capacitance = 1.5e-15 * side * side + 4 * 40e-18 * side
    assert capacitance == pytest.approx(63e-15, rel=1e-3)
    with pytest.raises(StudyError, match="below the smallest"):
        topology.mim("x", "n", 1e-15)


def test_junction_by_hand():
    line = study()["line"]
    shunted = topology.design(Candidate("shunted", 100, 300), study(), FIGURES)
    plain = topology.design(Candidate("plain", 100, 300), study(), FIGURES)

    # Sides 31 fF, coupling 32 fF in series with 31 + 108 fF, the shunt switch's 9.5 fF twice, and the lead spiral's ends
    base = 3 * 31e-15 + 32e-15 * 139e-15 / (32e-15 + 139e-15)
    end = topology.spiral_for(50**2 * shunted["junction_f"], line).end_capacitance
    report(f"junction: shunted {shunted['junction_f'] * 1e15:.1f} fF, plain {plain['junction_f'] * 1e15:.1f} fF")
    assert shunted["junction_f"] == pytest.approx(base + 2 * 9.5e-15 + 2 * end, rel=1e-3)
    assert shunted["junction_h"] == pytest.approx(2500 * shunted["junction_f"])
    assert plain["junction_f"] < shunted["junction_f"]


def instances(net):
    return [line.split() for line in net if line[:1] in "XLC" and not line.startswith((".", "*"))]


@pytest.mark.parametrize("arms", ["shunted", "plain"])
@pytest.mark.parametrize("shunt", [0, 300])
def test_netlist_structure(arms, shunt):
    net, _ = topology.netlist(Candidate(arms, 100, shunt), study(), FIGURES, 1.1)
    body = net[net.index(".subckt ttd IN OUT B1 B2 B3 VTUNE VDD VSS") + 1:net.index(".ends ttd")]
    lines = instances(body)

    # Count the devices of each kind
    series = [words for words in lines if "switch_w100" in words]
    shunts = [words for words in lines if "switch_w25" in words]
    feeds = [words for words in lines if "rppd" in words and "VTUNE" in words]
    junctions = [words for words in lines if "rppd" in words and words[0].startswith("XRj")]
    report(f"{arms}, shunt {shunt}: {len(series)} series and {len(shunts)} shunt switches, {len(junctions)} junction shunts, "
           f"{len(feeds)} tuning feeds, {len(lines)} elements")
    assert len(series) == 12
    assert len(shunts) == (12 if arms == "shunted" else 0)
    assert len(junctions) == (6 if shunt else 0)
    assert len(feeds) == 12
    assert sum("mos_capacitance_array" in words for words in lines) == 12
    assert sum("mim_capacitor_array" in words for words in lines) == 12

    # Keep every port where it belongs: a bit drives only its inverter, and no inner node takes a port's name
    for port in ("B1", "B2", "B3"):
        users = [words[0] for words in lines if port in words[1:]]
        assert users == [f"XI{port[1]}a"], f"{port} reaches {users}"
    assert [words[0] for words in lines if "IN" in words[1:]] == ["Llead1"]
    assert [words[0] for words in lines if "OUT" in words[1:]] == ["Xf12"]
    assert all(words[0] in [feed[0] for feed in feeds] for words in lines if "VTUNE" in words[1:])


def test_candidates_cover_the_study():
    names = [candidate.name for candidate in topology.candidates()]
    table = study()["candidates"]
    assert len(names) == len(set(names)) == len(table["arms"]) * len(table["widths_um"]) * len(table["shunts_ohm"])
    assert "shunted_w100_r300" in names and "plain_w100_r0" in names


# Verdicts with the study's margins
PASSING = {"range_ps": 64.0, "variation_pct": 12.9, "s11_db": -11.1, "s22_db": -11.1, "spread_db": 2.9, "margin_ps": 1.1}


def test_verdict_passes_inside_every_margin():
    assert topology.verdict(PASSING) == []


@pytest.mark.parametrize("name, value", [("range_ps", 54.9), ("variation_pct", 13.1), ("s11_db", -10.9),
                                         ("s22_db", -10.9), ("spread_db", 3.01), ("margin_ps", 0.9)])
def test_verdict_misses_just_past_each_margin(name, value):
    misses = topology.verdict(dict(PASSING, **{name: value}))
    report(f"{name} {value}: {misses}")
    assert misses == [f"{name} {value:.4g}"]


def test_verdict_refuses_a_missing_figure():
    figures = dict(PASSING)
    del figures["margin_ps"]
    assert topology.verdict(figures) == ["margin_ps not measured"]


def test_results_refuse_a_failed_run(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("candidate,bench,corner,figure,value\nplain_w100_r0,fine,tt,margin_ps,1.5\n"
                    "plain_w100_r0,sparam,tt,error,ngspice failed\n")
    with pytest.raises(StudyError, match="ngspice failed"):
        topology.read_results(path)
    with pytest.raises(FileNotFoundError):
        topology.read_results(tmp_path / "none.csv")


def test_table_in_both_orders():
    results = {"b": {"tt": dict(PASSING, s11_db=-9.0)}, "a": {"tt": PASSING}}
    text = topology.table(results, "tt")
    assert text.index("* - a") < text.index("* - b")
    assert "s11_db -9" in text and text.count("- none") == 1
    reverse = topology.table(results, "tt", ["b", "a"])
    assert reverse.index("* - b") < reverse.index("* - a")


# Faults
def test_short_straps_its_switch():
    net, _ = topology.netlist(Candidate("shunted", 100, 300, "short_entry2"), study(), FIGURES, 1.1)
    switch = next(line.split() for line in net if line.startswith("XSd2a "))
    strap = [line.split() for line in net if line.startswith("Rfault ")]
    assert strap == [["Rfault", switch[1], switch[2], str(topology.STRAP_OHM)]]


def test_half_varactor_uses_the_halved_cell():
    net, _ = topology.netlist(Candidate("shunted", 100, 300, "half_varactor"), study(), FIGURES, 1.1)
    varactors = [line for line in net if line.startswith("XV")]
    assert varactors and all(line.endswith(" mos_capacitance_array_half") for line in varactors)


def test_unknown_fault_is_refused():
    with pytest.raises(StudyError, match="unknown fault"):
        topology.netlist(Candidate("shunted", 100, 300, "nofault"), study(), FIGURES, 1.1)


def test_halved_varactor_cell(tmp_path):
    (tmp_path / "mos_capacitance_array.spice").write_text(
        ".subckt mos_capacitance_array LINE TUNE VSS\n"
        "X0 a b a VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0 ps=0 w=1.1u l=0.3u pre_layout=0\n"
        "Rw0 a LINE 6.39\n.ends mos_capacitance_array\n")
    topology.half_varactor(tmp_path)
    text = (tmp_path / "mos_capacitance_array_half.spice").read_text()
    assert ".subckt mos_capacitance_array_half LINE TUNE VSS" in text
    assert "ad=0.19p pd=1.38u as=0 ps=0 w=0.55u l=0.3u" in text
    assert "Rw0 a LINE 6.39" in text
    with pytest.raises(StudyError, match="no such file"):
        topology.half_varactor(tmp_path / "none")


def test_rows_failed_without_margins():
    assert topology.rows_failed(dict(PASSING, s11_db=-10.0, margin_ps=0.0)) == []
    assert topology.rows_failed(dict(PASSING, s11_db=-9.99)) == ["s11_db"]
    assert "range_ps" in topology.rows_failed(dict(PASSING, range_ps=54.9))


def test_fault_table_names_the_catching_rows():
    results = {"base_short_entry2": {"tt": dict(PASSING, range_ps=50.0), "slow_hot": PASSING}}
    text = topology.fault_table(results, "base")
    assert "the delay-arm entry switch of bit 2 shorted" in text
    assert "- range_ps" in text and "- none" in text


def test_shunt_short_needs_a_shunt_switch():
    with pytest.raises(StudyError, match="no switch XGd2a"):
        topology.netlist(Candidate("plain", 100, 300, "short_shunt2"), study(), FIGURES, 1.1)


def test_chosen_candidate_matches_its_name():
    chosen = topology.chosen_candidate(study())
    assert chosen.name == study()["chosen"]["candidate"] == "shunted_w100_r300_f14"
    broken = dict(study(), chosen=dict(study()["chosen"], fine_cells=12))
    with pytest.raises(StudyError, match="sizes make shunted_w100_r300"):
        topology.chosen_candidate(broken)


def test_intercept_steps_of_the_bench():
    steps, transient = topology.intercept_steps(topology.bench_body("iip3.sp"))
    report(f"iip3 steps: {steps}, {transient}")
    assert steps["level"] == ["-20", "-10", "-3"]
    assert steps["point"][0] == "0" and steps["point"][-1] == "vdd" and len(steps["point"]) == 9
    assert transient.startswith("tran 2e-12 30.1e-9")
    with pytest.raises(StudyError, match="steps"):
        topology.intercept_steps([".control", "foreach level -20", "tran 1e-12 1e-9", ".endc"])
    with pytest.raises(StudyError, match="tran lines"):
        topology.intercept_steps([".control", "foreach level -20", "foreach point 0", ".endc"])
