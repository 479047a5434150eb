"""Topology study of the delay line"""

import argparse
import csv
import functools
import logging
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.raw.raw_read import RawRead
from spicelib.sim.sim_runner import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from suwline.admittance import BenchDataError
from suwline.inductance import TOP_METAL2, Bar, mutual_inductance
from suwline.post import NGSPICE_ERROR
from suwline.sparam import FINE_ENDS, FINE_SWEEP, State, delays_at, read_states

# Keep spicelib's own log quiet. It takes a deck that writes wrdata files and no raw file as failed,
# and the study judges and reports every run itself.
logging.getLogger("spicelib").addHandler(logging.NullHandler())

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "build" / "study"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODEL = ROOT / "build" / "models" / "inductor2.spice"
MU0 = 4e-7 * math.pi

# Kit library sections of each corner's process, resistor and capacitor settings
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}
PASSIVE = {None: "typ", "wcs": "wcs", "bcs": "bcs"}

# rppd at the typical corner: sheet, head and width bias (resistors_mod.lib, cornerRES.lib)
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_M = 35e-6
RPPD_BIAS_M = 0.006e-6

# cap_cmim per area and per edge at the typical corner
MIM_AREA_F_UM2 = 1.5e-15
MIM_EDGE_F_UM = 40e-18


class StudyError(Exception):
    pass


def report(message):
    print(f"topology: {message}", file=sys.stderr, flush=True)


def parameters(path=ROOT / "study" / "line.toml"):
    return tomllib.loads(Path(path).read_text())


def corners():
    """{name: settings} of the line's corners, from the locked specification."""
    table = tomllib.loads((ROOT / "signoff" / "ttd.limits.toml").read_text())
    return {corner["name"]: corner for corner in table["corner"]}


# Spirals

SPIRAL_COMMAND = ROOT / "target" / "release" / "suwline"


def spiral_figures(arguments):
    """The figures that `suwline spiral` prints for its arguments, as {name: text}."""
    if not SPIRAL_COMMAND.is_file():
        raise StudyError(f"{SPIRAL_COMMAND}: no such file; run make first")
    command = [str(SPIRAL_COMMAND), "spiral", *arguments]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command[1:])} failed (exit code {done.returncode}): "
                         f"{(done.stderr or done.stdout).strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = value.strip()
    missing = {"outer_um", "turns", "partial_ph", "model_6g_ph", "end_ff", "instance"} - set(figures)
    if missing:
        raise StudyError(f"{' '.join(command[1:])} printed no {', '.join(sorted(missing))}")
    return figures


@dataclass(frozen=True)
class Trace:
    """Trace width and spacing in um, and turns, of the line's spirals."""

    width_um: float
    spacing_um: float
    turns: int

    def arguments(self):
        return ["--width-um", f"{self.width_um:g}", "--spacing-um", f"{self.spacing_um:g}", "--turns", str(self.turns)]


@dataclass(frozen=True)
class Spiral:
    """A drawn spiral as `suwline spiral` gives it: outer side in um, trace, the inductance its instance
    carries (the partial sum over its drawn bars), its model inductance at 6 GHz, its capacitance at each
    end, and the sizes of its inductor2 instance as printed."""

    outer_um: float
    trace: Trace
    partial_h: float
    model_6ghz_h: float
    end_f: float
    sizes: str

    @classmethod
    def from_figures(cls, figures, trace):
        partial_ph = float(figures["partial_ph"])
        words = figures["instance"].split()
        sizes = words[words.index("inductor2") + 1:] if "inductor2" in words else []

        # Take the instance's sizes as printed, but refuse one that does not carry the partial sum
        values = [word.partition("=")[2] for word in sizes]
        if not any(value.endswith("p") and abs(float(value[:-1]) - partial_ph) < 0.01 for value in values):
            raise StudyError(f"suwline spiral printed an instance without its {partial_ph} pH: {figures['instance']}")
        return cls(float(figures["outer_um"]), trace, partial_ph * 1e-12, float(figures["model_6g_ph"]) * 1e-12,
                   float(figures["end_ff"]) * 1e-15, " ".join(sizes))

    def instance(self, name, a, b):
        return f"X{name} {a} {b} VSS inductor2 {self.sizes}"


@functools.lru_cache(maxsize=None)
def spiral_at_6ghz(target_ph, trace):
    """The spiral whose model inductance at 6 GHz comes nearest target_ph, from `suwline spiral`."""
    figures = spiral_figures(["--at-6ghz-ph", f"{target_ph:.3f}", *trace.arguments()])
    return Spiral.from_figures(figures, trace)


# Routes

# TopMetal2 over the Metal1 shield, as the spiral model takes it (src/tech.rs and src/primitives/spiral.rs)
TOP_METAL2_SHEET_OHM = 0.011
METAL_TC1 = 0.00353
EPSILON0 = 8.8541878e-12
OXIDE_PERMITTIVITY = 4.1
TOP_METAL2_THICKNESS_M = 3.0e-6
METAL1_TO_TOP_METAL2_M = 9.73e-6
SHIELD_AREA_F_M2 = EPSILON0 * OXIDE_PERMITTIVITY / METAL1_TO_TOP_METAL2_M
SHIELD_EDGE_F_M = 1.40 * (TOP_METAL2_THICKNESS_M / METAL1_TO_TOP_METAL2_M) ** 0.222 * EPSILON0 * OXIDE_PERMITTIVITY


def skin_factor(frequency):
    """A TopMetal2 trace's resistance at a frequency over its DC resistance, as skin_factor in spiral.rs."""
    resistivity = TOP_METAL2_SHEET_OHM * TOP_METAL2_THICKNESS_M
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    return TOP_METAL2_THICKNESS_M / (2 * depth * (1 - math.exp(-TOP_METAL2_THICKNESS_M / (2 * depth))))


def skin_branch(low=6e9, high=12e9):
    """The spiral model's skin branch, a resistor beside an inductor, as (its resistance, its time constant)
    per ohm of DC resistance, matching the skin resistance at both frequencies as skin_branch in spiral.rs."""
    added_low, added_high = skin_factor(low) - 1, skin_factor(high) - 1
    ratio_squared, ratio = (high / low) ** 2, added_high / added_low
    u = (ratio_squared - ratio) / (ratio_squared * (ratio - 1))
    return added_low * (1 + u) / u, math.sqrt(u) / (2 * math.pi * low)


@dataclass(frozen=True)
class Route:
    """Half the TopMetal2 route between two spirals, as it belongs to one of them: its leg out of the
    spiral's lead side and its share of the jog along the channel, in um, and its R at 27 C, L and C."""

    leg_um: float
    jog_um: float
    width_um: float
    resistance_ohm: float
    inductance_h: float
    capacitance_f: float

    @property
    def length_um(self):
        return self.leg_um + self.jog_um

    def inductance_at(self, frequency):
        """The series inductance with the skin branch at a frequency, henry."""
        skin_ohm, skin_time = skin_branch()
        skin = self.resistance_ohm * skin_ohm
        skin_inductance = skin * skin_time
        x = 2 * math.pi * frequency * skin_time
        return self.inductance_h - skin_inductance + skin_inductance / (1 + x * x)

    def instance(self, name, a, b):
        return (f"X{name} {a} {b} VSS study_route r={self.resistance_ohm:.5g} l={self.inductance_h:.5g} "
                f"c={self.capacitance_f:.5g}")


def route_lines():
    """The subcircuit of a route: DC resistance and the spiral model's skin branch, its inductance, and
    half its capacitance to the shield at each end."""
    skin_ohm, skin_time = skin_branch()
    coefficients = f"tc1={METAL_TC1} tc2=0"
    return [
        ".subckt study_route A B VSS r=0 l=0 c=0",
        f"R1 A skin {{r}} {coefficients}",
        f"Rskin skin series {{r*{skin_ohm:.6f}}} {coefficients}",
        f"Lskin skin series {{r*{skin_ohm * skin_time:.6e}}}",
        f"L1 series B {{l - r*{skin_ohm * skin_time:.6e}}}",
        "C1 A VSS {c/2}",
        "C2 B VSS {c/2}",
        ".ends study_route",
    ]


def link_bars(leg_um, jog_um, width_um):
    """The centre lines of a whole link between two spirals across the channel: out of one lead side,
    along the channel and into the other lead side, both legs running the same way."""
    if jog_um <= 0:
        return [Bar((0.0, 0.0), (2 * leg_um, 0.0), width_um, TOP_METAL2)]
    return [Bar((0.0, 0.0), (leg_um, 0.0), width_um, TOP_METAL2),
            Bar((leg_um, 0.0), (leg_um, -jog_um), width_um, TOP_METAL2),
            Bar((leg_um, -jog_um), (2 * leg_um, -jog_um), width_um, TOP_METAL2)]


@functools.lru_cache(maxsize=None)
def link_inductance(leg_um, jog_um, width_um):
    """Partial inductance of a whole link in henry: every bar with itself and with every other bar."""
    bars = link_bars(leg_um, jog_um, width_um)
    return sum(mutual_inductance(first, second) for first in bars for second in bars)


def half_link(spiral, line):
    """The route that belongs to one end of a spiral, by the study's floorplan.

    Spirals alternate from one side of a route channel to the other, lead sides facing it, and spirals on
    one side keep the clearance between their traces. A route leaves a pad at a right angle for the leg,
    jogs along the channel to the next spiral's pad and enters it at a right angle for another leg. The
    jog between neighbours of sides Da and Db is half the pitch of one side, ((Da + Db)/2 + clearance)/2,
    less half the distance between each one's two pads. Each spiral takes (D + clearance)/4 less half its
    pad distance of it at each end, so the shares of two neighbours add up to their link's jog.
    """
    pads_um = spiral.trace.turns * (spiral.trace.width_um + spiral.trace.spacing_um)
    leg_um = line["route_leg_um"]
    jog_um = max(0.0, (spiral.outer_um + line["spiral_clearance_um"]) / 4 - pads_um / 2)
    width_um = line["route_width_um"]
    length_m = (leg_um + jog_um) * 1e-6
    width_m = width_um * 1e-6
    return Route(leg_um, jog_um, width_um,
                 TOP_METAL2_SHEET_OHM * length_m / width_m,
                 link_inductance(leg_um, 2 * jog_um, width_um) / 2,
                 length_m * (width_m * SHIELD_AREA_F_M2 + 2 * SHIELD_EDGE_F_M))


@dataclass(frozen=True)
class Section:
    """One spiral role: the inductance its section needs at 6 GHz, the model inductance at 6 GHz that its
    spiral was sized for, the spiral that `suwline spiral` gave, and the route at each of its ends."""

    target_h: float
    spiral_target_h: float
    spiral: Spiral
    route: Route

    @property
    def end_f(self):
        """Capacitance that the spiral and its route put on the node at each end."""
        return self.spiral.end_f + self.route.capacitance_f

    @property
    def inductance_h(self):
        """The section's inductance at 6 GHz as drawn: the spiral's model and its two routes."""
        return self.spiral.model_6ghz_h + 2 * self.route.inductance_at(6e9)


class OutOfReach(StudyError):
    """A target that a trace's spirals cannot reach."""


def traces(line, widest=None):
    """The traces a role may take, in the order they are tried: the line's turns at the widest trace (the
    line's width unless given), then narrower in 1 um steps down to the narrowest, then one turn at the widest."""
    widest = widest or line["spiral_width_um"]
    narrowest = line["spiral_narrowest_um"]
    widths = [widest - step for step in range(int(widest - narrowest) + 1)]
    found = [Trace(width, line["spiral_spacing_um"], line["spiral_turns"]) for width in widths]
    if line["spiral_turns"] > 1:
        found.append(Trace(widest, line["spiral_spacing_um"], 1))
    return found


def sized(target_ph, trace):
    """spiral_at_6ghz, raising OutOfReach where the command finds the target outside the trace's reach."""
    try:
        return spiral_at_6ghz(target_ph, trace)
    except StudyError as error:
        if "lies outside" in str(error):
            raise OutOfReach(str(error)) from None
        raise


def section(inductance, line, widest=None):
    """The spiral that gives a section its inductance at 6 GHz together with the route at each end.

    Each trace of traces(line, widest) is tried in turn. The route depends on the spiral's outer side, so
    the two are sized in turn until the side stays put.
    """
    for trace in traces(line, widest):
        try:
            target_ph = round(inductance * 1e12, 3)
            spiral = sized(target_ph, trace)
            for _ in range(8):
                route = half_link(spiral, line)
                target_ph = round((inductance - 2 * route.inductance_at(6e9)) * 1e12, 3)
                if target_ph <= 0:
                    raise OutOfReach(f"the routes alone exceed the section's {inductance * 1e12:.1f} pH")
                resized = sized(target_ph, trace)
                if resized.outer_um == spiral.outer_um:
                    break
                spiral = resized
            return Section(inductance, target_ph * 1e-12, spiral, half_link(spiral, line))
        except OutOfReach:
            continue
    raise StudyError(f"no trace of {', '.join(map(str, traces(line, widest)))} reaches a section of "
                     f"{inductance * 1e12:.1f} pH with its routes")


def inductor(net, name, a, b, part):
    """A section's spiral from a to b, with its route at each end."""
    net.append(part.route.instance(f"{name}_a", a, f"{name}_la"))
    net.append(part.spiral.instance(name, f"{name}_la", f"{name}_lb"))
    net.append(part.route.instance(f"{name}_b", f"{name}_lb", b))


# Kit passives

def rppd(name, a, b, ohm, width_um):
    """An rppd resistor of ohm at the typical corner, of the given width."""
    width = width_um * 1e-6
    squares = (ohm - 2 * RPPD_HEAD_OHM_M / width) / RPPD_SHEET_OHM
    if squares <= 0:
        raise StudyError(f"rppd {name} of {ohm} ohm is shorter than its heads at {width_um} um width")
    length = squares * (width + RPPD_BIAS_M) * 1e6
    return f"XR{name} {a} {b} VSS rppd w={width_um}u l={length:.3f}u"


def mim(name, a, farad):
    """A square cap_cmim of farad from a to VSS."""
    # Solve 1.5 fF/um2 x side^2 + 0.16 fF/um x side = C for the side
    a2, a1 = MIM_AREA_F_UM2, 4 * MIM_EDGE_F_UM
    side = (-a1 + math.sqrt(a1 * a1 + 4 * a2 * farad)) / (2 * a2)
    if side < 1.2:
        raise StudyError(f"MIM {name} of {farad * 1e15:.1f} fF is below the smallest MIM")
    return f"XC{name} {a} VSS cap_cmim w={side:.3f}u l={side:.3f}u"


# Runs

def header(corner):
    """The kit's model sections and the corner's temperature and supply, in front of a deck."""
    settings = corners()[corner]
    process = settings["process"]
    res, cap = PASSIVE[settings.get("res")], PASSIVE[settings.get("cap")]
    models = KIT / "models"
    return [
        f"* {corner}: {process}, {settings['vdd']} V, {settings['temp']} C, res {res}, cap {cap}",
        f".lib {models / 'cornerMOSlv.lib'} {MOS[process]}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".lib {models / 'cornerDIO.lib'} {DIODE[process]}",
        ".option seed=1",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f".include {MODEL}",
    ]


# Longest wall time of one ngspice run, s, unless --run-timeout gives another
RUN_TIMEOUT_S = 3600.0


class StudySimulator(NGspiceSimulator):
    """spicelib's ngspice, run by the study on ngspice's own netlist rules.

    spicelib starts ngspice with -D ngbehavior=kiltpsa unless told otherwise. The kit's models and the
    benches are written for ngspice's own rules, and the study's figures were taken on them, so the
    compatibility mode stays off.
    """

    _compatibility_mode = None


class StudyRunner(SimRunner):
    """spicelib's runner, which leaves every ngspice it did not start alone."""

    def kill_all_spice(self):
        # spicelib's clean-up ends every process of the simulator's name on the machine, other
        # engineers' runs included. Each run's own time-out already ends its own ngspice by its id.
        return


def simulator():
    """The study's simulator class on the ngspice that PATH finds, as signoff and the tests run it."""
    found = shutil.which("ngspice")
    if found is None:
        raise StudyError("ngspice is not on PATH")
    return StudySimulator.create_from(found)


@dataclass(eq=False)
class Run:
    """One ngspice run of the study: what it is, its own folder, its deck, and the post-script that
    reads the folder, if any."""

    label: str
    folder: Path
    lines: list
    post: list = field(default_factory=list)

    @property
    def deck(self):
        return self.folder / "deck.sp"

    @property
    def log(self):
        return self.folder / "run.log"

    @property
    def raw(self):
        return self.folder / "run.raw"

    def write(self):
        """Write the deck and the folder's .spiceinit, which holds ngspice to one thread and loads the kit's models."""
        self.folder.mkdir(parents=True, exist_ok=True)
        osdi = [f"osdi {KIT / 'osdi' / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi]) + "\n")
        self.deck.write_text("\n".join(self.lines) + "\n")


def failure(run, task, timeout):
    """Why a finished spicelib task failed, or None for a good run."""
    if task.retcode == -2 and task.exception_text and task.exception_text.startswith("TimeoutExpired"):
        return f"ngspice ran past its limit of {timeout:g} s and was stopped in {run.folder}"
    if task.retcode == -2:
        return f"ngspice could not run in {run.folder}: {task.exception_text}"
    if task.retcode != 0:
        return f"ngspice failed in {run.folder} (exit code {task.retcode}); see {Path(task.log_file).name}"

    # Read the log and the console for errors that ngspice does not report in its exit code
    text = "".join(path.read_text(errors="replace") for path in (run.log, run.folder / "run.exe.log") if path.is_file())
    if NGSPICE_ERROR.search(text):
        return f"ngspice failed in {run.folder} (exit code 0); see run.log"
    return None


def simulate(runs, workers, timeout=RUN_TIMEOUT_S):
    """Run every deck in its own folder through spicelib, at most workers at once, one ngspice thread each.

    Yields each Run with the reason it failed, or None, as it ends. A run that fails, or that passes
    its time-out and is stopped, is yielded as failed like any other.
    """
    # Hold OpenMP to one thread too, because spicelib starts ngspice in this process's environment
    os.environ["OMP_NUM_THREADS"] = "1"
    runner = StudyRunner(simulator=simulator(), parallel_sims=workers, timeout=timeout)
    active = {}

    def ended():
        for task in [task for task in active if not task.is_alive()]:
            run = active.pop(task)
            yield run, failure(run, task, timeout)

    # Start each run once a slot is free, handing on the runs that ended meanwhile
    for run in runs:
        if run.folder.exists():
            shutil.rmtree(run.folder)
        run.write()

        # spicelib takes one working folder for all its runs; each task keeps the folder it was started with
        runner.cwd = run.folder
        task = runner.run(run.deck, run_filename="run.sp", timeout=timeout, exe_log=True)
        if task is None:
            yield run, f"spicelib found no free slot to start the run in {run.folder}"
        else:
            active[task] = run
        yield from ended()

    # Wait for the last runs
    while active:
        time.sleep(0.2)
        yield from ended()


def run_one(run, timeout=RUN_TIMEOUT_S):
    """Run one deck through spicelib and its post-script; the post-script's figures, or raise StudyError."""
    [(_, error)] = list(simulate([run], 1, timeout))
    if error:
        raise StudyError(error)
    return post_figures(run)


def post_figures(run):
    """{name: [values in order]} that a run's post-script prints, reading the run's folder."""
    if not run.post:
        return {}
    done = subprocess.run([sys.executable, *run.post, str(run.folder)], cwd=ROOT, capture_output=True, text=True)
    (run.folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{run.post[0]} failed in {run.folder}: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def bench_body(deck):
    return (ROOT / "benches" / deck).read_text().splitlines()[1:]


def switch_figures(width, corner="tt"):
    """The extracted switch's figures of the switch bench at a corner: ron_ohm, ca_ff, cb_ff, cab_ff, gate_kohm."""
    cell = STUDY / "extracted" / f"switch_w{width}.spice"
    if not cell.is_file():
        raise StudyError(f"{cell}: no such file; run the study's prepare step")
    lines = ["switch bench on switch_w{width}".format(width=width), *header(corner), f".include {cell}",
             ".subckt switch A B CTRL VSS", f"X1 A B CTRL VSS switch_w{width}", ".ends switch", *bench_body("switch.sp")]
    run = Run(f"switch_w{width} switch {corner}", STUDY / "switches" / f"w{width}_{corner}", lines, ["benches/switch_post.py"])
    return {name: values[0] for name, values in run_one(run).items()}


# Candidates

# Faults of the study: a strap across one switch, or the varactor at half its width
FAULTS = {
    "short_entry1": "the delay-arm entry switch of bit 1 shorted",
    "short_entry2": "the delay-arm entry switch of bit 2 shorted",
    "short_entry3": "the delay-arm entry switch of bit 3 shorted",
    "short_through2": "the through-arm entry switch of bit 2 shorted",
    "short_shunt2": "the delay arm's entry shunt switch of bit 2 shorted",
    "half_varactor": "every varactor at half its width",
}

# Switches that each short straps, by instance name
SHORTED = {"short_entry1": "XSd1a", "short_entry2": "XSd2a", "short_entry3": "XSd3a",
           "short_through2": "XSt2a", "short_shunt2": "XGd2a"}

# Resistance of a strap across a shorted switch, a metal bridge from drain to source
STRAP_OHM = 0.1


@dataclass(frozen=True)
class Candidate:
    """Arms "shunted" (with arm shunt switches) or "plain", series switch width in um, junction shunt
    in ohm at slow_hot (0 for none), and a fault of FAULTS or none."""

    arms: str
    width: int
    shunt: int
    fault: str = ""
    fine: int = 0

    @property
    def name(self):
        fine = f"_f{self.fine}" if self.fine else ""
        return f"{self.arms}_w{self.width}_r{self.shunt}{fine}" + (f"_{self.fault}" if self.fault else "")


def chosen_candidate(study):
    """The candidate of the [chosen] table of the parameter set."""
    chosen = study["chosen"]
    candidate = Candidate(chosen["arms"], chosen["series_switch_um"], chosen["junction_shunt_ohm_slow_hot"],
                          fine=chosen["fine_cells"])
    if candidate.name != chosen["candidate"]:
        raise StudyError(f"study/line.toml: [chosen] names {chosen['candidate']} but its sizes make {candidate.name}")
    return candidate


def candidates(study=None):
    study = study or parameters()
    table = study["candidates"]
    return [Candidate(arms, width, shunt)
            for arms in table["arms"] for width in table["widths_um"] for shunt in table["shunts_ohm"]]


def arm_of(bit, line):
    """The delay-arm sizes of a bit, {cells, cell_capacitance_ff}, and the cell that draws the bit."""
    cell = line["bits"][bit]
    return cell, line["delay_arm"][cell]


def role_suffix(cell):
    """The part of a bit cell's name that tells its step, trombone_bit_22 giving 22."""
    return cell.rsplit("_", 1)[-1]


def design(candidate, study, figures):
    """The drawn values of a candidate from the switches' tt figures: the junction and fine nodes, and the
    section of every spiral role with its spiral and routes."""
    line = study["line"]
    z0 = line["impedance_ohm"]
    switch = figures[candidate.width]
    side = (switch["ca_ff"] + switch["cb_ff"]) / 2 * 1e-15
    coupling = switch["cab_ff"] * 1e-15

    # Budget the junction with both sides of the on switch and the near side and coupling of the off
    # switch. The on arm shunt switch grounds that coupling, and plain arms leave it in series with the
    # unused arm's node.
    if candidate.arms == "shunted":
        shunt = figures[line["shunt_switch_um"]]
        parts = 3 * side + coupling + 2 * (shunt["ca_ff"] + shunt["cb_ff"]) / 2 * 1e-15
    else:
        arm_c = line["delay_arm"][line["bits"][-1]]["cell_capacitance_ff"] * 1e-15
        parts = 3 * side + coupling * (side + arm_c) / (coupling + side + arm_c)

    # Size the junction section, iterating because its spirals' ends and routes are part of it
    ends = 0.0
    for _ in range(8):
        junction_c = parts + 2 * ends
        junction = section(z0**2 * junction_c, line)
        if abs(junction.end_f - ends) < 1e-18:
            break
        ends = junction.end_f
    junction_c = parts + 2 * junction.end_f
    sections = {"lead_half": section(z0**2 * junction_c / 2, line), "junction": junction}

    # Size each delay arm's cells and end half sections, and the fill that brings its nodes to the cell
    fills = {}
    for cell in dict.fromkeys(line["bits"]):
        arm_c = line["delay_arm"][cell]["cell_capacitance_ff"] * 1e-15
        suffix = role_suffix(cell)
        widest = line["delay_arm_width_um"]
        sections[f"delay_end_{suffix}"] = section(z0**2 * (junction_c + arm_c) / 2, line, widest)
        sections[f"delay_cell_{suffix}"] = section(z0**2 * arm_c, line, widest)
        end, inner = sections[f"delay_end_{suffix}"], sections[f"delay_cell_{suffix}"]
        fills[cell] = {"end": arm_c - end.end_f - inner.end_f, "inner": arm_c - 2 * inner.end_f}

    # Size the fine cell from the extracted varactor's ends in series with the MIM, and its spiral's ends and routes
    varactor_low, varactor_high, mim_c = 33.8e-15, 82.3e-15, 2078e-15
    series = [line["varactor_per_node"] * c * mim_c / (c + mim_c) for c in (varactor_low, varactor_high)]
    fine_end = 0.0
    for _ in range(8):
        low, high = series[0] + 2 * fine_end, series[1] + 2 * fine_end
        fine = section(z0**2 * math.sqrt(low * high), line)
        if abs(fine.end_f - fine_end) < 1e-18:
            break
        fine_end = fine.end_f
    low, high = series[0] + 2 * fine.end_f, series[1] + 2 * fine.end_f
    fine_c = math.sqrt(low * high)
    sections["fine_first"] = section(z0**2 * (junction_c + fine_c) / 2, line)
    sections["fine_cell"] = fine
    sections["fine_last"] = section(fine.target_h / 2, line)
    return {
        "junction_f": junction_c,
        "junction_h": junction.target_h,
        "fine_low_f": low,
        "fine_high_f": high,
        "fine_h": fine.target_h,
        "fine_design_f": fine_c,
        "sections": sections,
        "fills": fills,
    }


def inverter_lines(line):
    return [
        ".subckt study_inverter A Y VDD VSS",
        f"XP Y A VDD VDD sg13_lv_pmos w={line['inverter_pmos_um']}u l=0.13u ng=1",
        f"XN Y A VSS VSS sg13_lv_nmos w={line['inverter_nmos_um']}u l=0.13u ng=1",
        ".ends study_inverter",
    ]


def netlist(candidate, study, figures, slow_hot_factor):
    """The subcircuit ttd of a candidate, with the line's ports, at transistor level."""
    line = study["line"]
    values = design(candidate, study, figures)
    sections = values["sections"]
    series = f"switch_w{candidate.width}"
    shunt_switch = f"switch_w{line['shunt_switch_um']}"
    net = [f"* candidate {candidate.name}: {candidate.arms} arms, W = {candidate.width} um, junction shunt "
           f"{candidate.shunt or 'none'} ohm at slow_hot",
           f"* junction {values['junction_f'] * 1e15:.1f} fF and {values['junction_h'] * 1e12:.1f} pH, fine node "
           f"{values['fine_low_f'] * 1e15:.1f} to {values['fine_high_f'] * 1e15:.1f} fF with {values['fine_h'] * 1e12:.1f} pH",
           *[f"* {role}: {part.target_h * 1e12:.1f} pH at 6 GHz, spiral of {part.spiral.outer_um:g} um, routes of "
             f"{part.route.length_um:.1f} um at each end" for role, part in sections.items()],
           *inverter_lines(line),
           *route_lines(),
           ".subckt ttd IN OUT B1 B2 B3 VTUNE VDD VSS"]

    previous = "IN"
    lead = sections["lead_half"]
    for bit in range(3):
        a, b = f"J{bit + 1}a", f"J{bit + 1}b"
        inductor(net, f"lead{bit + 1}", previous, a, lead)
        lead = sections["junction"]

        # Gate levels: the delay arm's series switches and the through arm's shunts follow the bit
        on, off = f"ON{bit + 1}", f"OFF{bit + 1}"
        net.append(f"XI{bit + 1}a B{bit + 1} {off} VDD VSS study_inverter")
        net.append(f"XI{bit + 1}b {off} {on} VDD VSS study_inverter")

        for arm, level, idle in (("t", off, on), ("d", on, off)):
            start, end = f"{arm}{bit + 1}s", f"{arm}{bit + 1}e"
            net.append(f"XS{arm}{bit + 1}a {a} {start} {level} VSS {series}")
            net.append(f"XS{arm}{bit + 1}b {end} {b} {level} VSS {series}")
            if candidate.arms == "shunted":
                net.append(f"XG{arm}{bit + 1}a {start} VSS {idle} VSS {shunt_switch}")
                net.append(f"XG{arm}{bit + 1}b {end} VSS {idle} VSS {shunt_switch}")
            if arm == "t":
                inductor(net, f"t{bit + 1}", start, end, sections["junction"])
                continue

            # Draw the delay arm's half sections, its cells and the fill of each node
            cell, sizes = arm_of(bit, line)
            suffix = role_suffix(cell)
            cells = sizes["cells"]
            parts = [sections[f"delay_end_{suffix}"]] + [sections[f"delay_cell_{suffix}"]] * (cells - 1) + \
                    [sections[f"delay_end_{suffix}"]]
            nodes = [start] + [f"d{bit + 1}n{index}" for index in range(1, cells + 1)] + [end]
            for index, (x, y) in enumerate(zip(nodes, nodes[1:])):
                inductor(net, f"d{bit + 1}l{index}", x, y, parts[index])
            for index in range(1, cells + 1):
                rest = sizes["cell_capacitance_ff"] * 1e-15 - parts[index - 1].end_f - parts[index].end_f
                if rest < 0:
                    raise StudyError(f"{cell}: its spirals and routes put {-rest * 1e15:.1f} fF more than the cell's "
                                     f"{sizes['cell_capacitance_ff']} fF on node {index}")
                net.append(mim(f"d{bit + 1}n{index}", nodes[index], rest))

        if candidate.shunt:
            typical = candidate.shunt / slow_hot_factor
            net.append(rppd(f"j{bit + 1}a", a, "VSS", typical, 2))
            net.append(rppd(f"j{bit + 1}b", b, "VSS", typical, 2))
        previous = b

    # Fine section: a varactor and its MIM on every node, each tuning node fed from VTUNE
    fine = candidate.fine or line["fine_cells"]
    nodes = [previous] + [f"F{index}" for index in range(1, fine + 1)] + ["OUT"]
    parts = [sections["fine_first"]] + [sections["fine_cell"]] * (fine - 1) + [sections["fine_last"]]
    for index, (x, y) in enumerate(zip(nodes, nodes[1:])):
        inductor(net, f"f{index}", x, y, parts[index])
    for index in range(1, fine + 1):
        tune = f"T{index}"
        for copy in range(line["varactor_per_node"]):
            net.append(f"XV{index}_{copy} F{index} {tune} VSS mos_capacitance_array")
        net.append(f"XM{index} {tune} VSS mim_capacitor_array")
        net.append(rppd(f"t{index}", "VTUNE", tune, line["tune_feed_ohm"], 0.5))
    net.append(".ends ttd")

    # Plant the fault: a strap beside the shorted switch, or the half-width varactor cell
    if candidate.fault in SHORTED:
        instance = SHORTED[candidate.fault]
        found = [line.split() for line in net if line.split()[0] == instance]
        if not found:
            raise StudyError(f"{candidate.name}: the candidate has no switch {instance} to short")
        net.insert(net.index(".ends ttd"), f"Rfault {found[0][1]} {found[0][2]} {STRAP_OHM}")
    elif candidate.fault == "half_varactor":
        net = [line.replace(" mos_capacitance_array", " mos_capacitance_array_half") if line.startswith("XV") else line
               for line in net]
    elif candidate.fault:
        raise StudyError(f"unknown fault {candidate.fault}; the faults are {', '.join(FAULTS)}")
    return net, values


# Shunt corners

def source_current(run):
    """The current that the source v1 delivers at the operating point of a batch deck, from its raw file."""
    run_one(run)
    if not run.raw.is_file():
        raise StudyError(f"{run.raw}: no such file; ngspice wrote no operating point")
    raw = RawRead(run.raw, verbose=False)
    try:
        current = -float(raw.get_wave("i(v1)")[0])
    except IndexError:
        raise StudyError(f"{run.raw}: no current of v1 among {', '.join(raw.get_trace_names())}") from None
    if not math.isfinite(current):
        raise StudyError(f"{run.raw}: the current of v1 is {current}")
    return current


def shunt_factor(corner="slow_hot", ohm=300.0):
    """The junction shunt's resistance at a corner over its typical value, from the kit's rppd at both."""
    values = {}
    for name in ("tt", corner):
        # Run the operating point in batch, without a control block, so that ngspice writes the raw file
        lines = [f"rppd at {name}", *header(name), "v1 a 0 dc 1", rppd("x", "a", "0", ohm, 2).replace(" VSS ", " 0 "),
                 ".op", ".end"]
        current = source_current(Run(f"rppd {name}", STUDY / "shunt" / name, lines))
        if current <= 0:
            raise StudyError(f"the rppd at {name} draws {current} A from 1 V")
        values[name] = 1 / current
    return values[corner] / values["tt"]


# Candidate runs

BENCH_POSTS = {"sparam": ["benches/sparam_post.py"], "fine": ["benches/fine_post.py"]}


def candidate_run(task):
    """The Run of one bench of one candidate at one corner, in its own folder."""
    candidate, bench, corner, study, figures, factor = task
    cells = STUDY / "extracted"
    net, _ = netlist(candidate, study, figures, factor)
    varactor = "mos_capacitance_array_half" if candidate.fault == "half_varactor" else "mos_capacitance_array"
    includes = [f".include {cells / name}.spice" for name in
                (f"switch_w{candidate.width}", f"switch_w{study['line']['shunt_switch_um']}", varactor,
                 "mim_capacitor_array")]
    lines = [f"{bench} bench on {candidate.name}", *header(corner), *includes, *net, *bench_body(f"{bench}.sp")]
    return Run(f"{candidate.name} {bench} {corner}", STUDY / "runs" / candidate.name / f"{bench}_{corner}", lines,
               BENCH_POSTS[bench])


def described(error):
    return str(error) if isinstance(error, StudyError) else f"{type(error).__name__}: {error}"


def candidate_results(tasks, workers, timeout=RUN_TIMEOUT_S):
    """Run every task's bench through spicelib; yield (candidate, bench, corner, figures or None, error or None)
    as each run ends, every failure with its reason."""

    # Write each task's run, taking a netlist that cannot be written as a failed run
    runs = {}
    for task in tasks:
        candidate, bench, corner = task[:3]
        try:
            runs[candidate_run(task)] = task
        except Exception as error:
            yield candidate, bench, corner, None, described(error)
    report(f"{len(runs)} decks written, {len(tasks) - len(runs)} could not be")

    # Read each run that ended well with its post-script. Any error there is a failed run too, so that
    # nothing raised while reading one run can end the loop over the others.
    for run, error in simulate(list(runs), workers, timeout):
        candidate, bench, corner = runs[run][:3]
        if error:
            yield candidate, bench, corner, None, error
            continue
        try:
            result = {name: values[0] for name, values in post_figures(run).items()}
            if bench == "fine":
                result.update(bit_steps(run.folder))
        except Exception as error:
            yield candidate, bench, corner, None, described(error)
        else:
            yield candidate, bench, corner, result, None


def bit_steps(folder):
    """Each bit's step at 6 GHz from the fine bench's data files: the delay of the code that sets the bit
    alone over that of code 000, the mean of the two fine ends."""
    try:
        delays = delays_at(read_states(folder, "fine", FINE_SWEEP))
    except BenchDataError as error:
        raise StudyError(f"{folder}: {error}") from None
    steps = {}
    for bit, code in enumerate(("100", "010", "001"), 1):
        rises = [delays[State(code, end)] - delays[State("000", end)] for end in FINE_ENDS]
        steps[f"bit{bit}_step_ps"] = sum(rises) / len(rises)
    return steps


# Chosen sizes

def role_counts(candidate, line):
    """How many spirals of each role a candidate's netlist draws."""
    counts = {"lead_half": 1, "junction": 2 + 3}
    for cell in line["bits"]:
        suffix = role_suffix(cell)
        counts[f"delay_end_{suffix}"] = counts.get(f"delay_end_{suffix}", 0) + 2
        counts[f"delay_cell_{suffix}"] = counts.get(f"delay_cell_{suffix}", 0) + line["delay_arm"][cell]["cells"] - 1
    fine = candidate.fine or line["fine_cells"]
    counts.update(fine_first=1, fine_cell=fine - 1, fine_last=1)
    return counts


def chosen_sizes(candidate, study, figures):
    """The [chosen] tables of the spiral roles and the delay arms' fill, as TOML text. Roles whose
    sections and spirals are equal share one entry, named by what their names share."""
    values = design(candidate, study, figures)
    counts = role_counts(candidate, study["line"])
    groups = {}
    for role, part in values["sections"].items():
        key = (round(part.spiral_target_h * 1e12, 1), part.spiral)
        groups.setdefault(key, []).append((role, part))
    lines = []
    for (target_ph, spiral), members in groups.items():
        roles = [role for role, _ in members]
        part = members[0][1]
        name = roles[0] if len(roles) == 1 else os.path.commonprefix(roles).rstrip("_")
        lines += ["[[chosen.spiral]]", f'role = "{name}"', f"spirals = {sum(counts[role] for role in roles)}",
                  f"target_6ghz_ph = {target_ph}", f"outer_um = {spiral.outer_um:g}", f"turns = {spiral.trace.turns}",
                  f"width_um = {spiral.trace.width_um:g}", f"spacing_um = {spiral.trace.spacing_um:g}",
                  f"section_6ghz_ph = {part.target_h * 1e12:.1f}", f"route_um = {part.route.length_um:.1f}", ""]
    for cell, fills in values["fills"].items():
        lines += ["[[chosen.fill]]", f'cell = "{cell}"', f"end_node_ff = {fills['end'] * 1e15:.1f}",
                  f"inner_node_ff = {fills['inner'] * 1e15:.1f}", ""]
    return "\n".join(lines)


def override(study, settings):
    """The parameter set with NAME=VALUE settings applied, NAME a dotted path of study/line.toml and VALUE in TOML."""
    for setting in settings:
        name, equals, value = setting.partition("=")
        keys = name.split(".")
        table = study
        for key in keys[:-1]:
            table = table.get(key) if isinstance(table, dict) else None
        if not equals or not isinstance(table, dict) or keys[-1] not in table:
            raise StudyError(f"--set {setting}: study/line.toml has no {name}")
        try:
            table[keys[-1]] = tomllib.loads(f"value = {value}")["value"]
        except tomllib.TOMLDecodeError as error:
            raise StudyError(f"--set {setting}: {value} is not a TOML value ({error})") from None
    return study


# Command

def prepare(study):
    """Draw and extract every switch size, extract the varactor and MIM arrays, and measure the switches at tt."""
    widths = sorted(set(study["candidates"]["widths_um"]) | {study["line"]["shunt_switch_um"]})
    report(f"drawing the switches of {', '.join(map(str, widths))} um")
    subprocess.run(["cargo", "run", "--release", "--quiet", "--", "--out", str(STUDY), "--switches", *map(str, widths)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    report("extracting them with signoff extract")
    subprocess.run(["signoff", "extract", "study/cells.toml", "--to", str(STUDY / "extracted"), "--out", str(STUDY / "extract")],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", "mos_capacitance_array", "mim_capacitor_array",
                    "--to", str(STUDY / "extracted"), "--out", str(STUDY / "extract_arrays")],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    half_varactor(STUDY / "extracted")
    figures = {}
    for width in widths:
        figures[width] = switch_figures(width)
        report(f"switch_w{width} at tt: " + ", ".join(f"{name} {value:.4g}" for name, value in figures[width].items()))
    return figures


def half_varactor(folder):
    """Write mos_capacitance_array_half beside the extracted varactor: every device at half its width and diffusion.

    The wiring of the extracted cell stays as drawn, so the fault halves the devices alone.
    """
    source = folder / "mos_capacitance_array.spice"
    if not source.is_file():
        raise StudyError(f"{source}: no such file; extract the varactor first")
    scale = {"w": 0.5, "ad": 0.5, "as": 0.5, "pd": 0.5, "ps": 0.5}

    def halved(match):
        number = float(match[2]) * scale[match[1]]
        return f"{match[1]}={number:.6g}{match[3]}"

    lines = []
    for line in source.read_text().splitlines():
        line = line.replace("mos_capacitance_array", "mos_capacitance_array_half")
        if " sg13_lv_nmos " in line:
            line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.]+)([pu]?)", halved, line)
        lines.append(line)
    (folder / "mos_capacitance_array_half.spice").write_text("\n".join(lines) + "\n")


def write_schematic(candidate, study, figures, factor):
    """Write the candidate as one netlist with every cell inlined, for signoff sim; its path."""
    cells = STUDY / "extracted"
    varactor = "mos_capacitance_array_half" if candidate.fault == "half_varactor" else "mos_capacitance_array"
    names = (f"switch_w{candidate.width}", f"switch_w{study['line']['shunt_switch_um']}", varactor, "mim_capacitor_array")
    net, _ = netlist(candidate, study, figures, factor)
    parts = [f"* {candidate.name}: written by python -m suwline.topology from study/line.toml"]
    for name in names:
        parts.append((cells / f"{name}.spice").read_text())
    path = STUDY / "netlists" / candidate.name / "ttd.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts + net) + "\n")
    return path


def behavioural(candidate, study, figures, factor, folder):
    """The plan's behavioural line (its studies folder) on a candidate's sizes at tt, as a second simulation.

    The switches are the extracted cells' tt figures, the inductors the candidate's design values with
    the spiral model's resistance, and the fine nodes the extracted varactor's ends with the MIM in series.
    """
    sys.path.insert(0, str(folder))
    import behavioural_line as line

    switch = figures[candidate.width]
    side = (switch["ca_ff"] + switch["cb_ff"]) / 2 * 1e-15
    line.sw_caps = lambda _: (side, switch["cab_ff"] * 1e-15, switch["ron_ohm"])
    work = STUDY / "behavioural"
    run = line.run
    line.run = lambda body, tag, d=str(work): run(body, tag, d)
    return line.evaluate(behavioural_settings(candidate, study, figures, factor))


def behavioural_settings(candidate, study, figures, factor):
    """The plan's behavioural model's settings for a candidate's sizes at tt."""
    values = design(candidate, study, figures)
    cells = study["line"]
    arms = [cells["delay_arm"][cell]["cells"] for cell in cells["bits"]]
    ends = values["sections"][f"delay_cell_{role_suffix(cells['bits'][-1])}"].end_f
    settings = dict(W=candidate.width, rk=1.0, rsp=0.92, steps=tuple(cells["steps_ps"]), steps_nom=tuple(cells["steps_ps"]),
                    nint=tuple(arms), tk=1.0, Lf=values["fine_h"], nf=candidate.fine or cells["fine_cells"],
                    Cf_lo=values["fine_low_f"], Cf_hi=values["fine_high_f"], G=candidate.shunt / factor or None,
                    Csp=ends, Cj_design=values["junction_f"], Cf_design=values["fine_design_f"])
    if candidate.arms == "shunted":
        shunt = figures[cells["shunt_switch_um"]]
        settings["arm_shunt"] = (shunt["ron_ohm"], (shunt["ca_ff"] + shunt["cb_ff"]) / 2 * 1e-15)
    return settings


def split(candidate, study, figures, factor, folder, frequencies=(2e9, 5e9, 12e9)):
    """The worst reflection at each frequency and the worst delay spread of the behavioural model on a candidate,
    with the series resistance, the fine swing and the unused arms' coupling taken out in turn."""
    import itertools

    import numpy as np

    sys.path.insert(0, str(folder))
    import behavioural_line as line

    switch = figures[candidate.width]
    side = (switch["ca_ff"] + switch["cb_ff"]) / 2 * 1e-15
    base = behavioural_settings(candidate, study, figures, factor)
    work = STUDY / "behavioural"
    # Take the shunts out with the resistance, because they are there to balance it
    lossless = dict(base, rk=0.0, rsp=0.0, G=None)
    variants = {
        "full": dict(base),
        "lossless": lossless,
        "lossless, no fine swing": dict(lossless, Cf_lo=base["Cf_design"], Cf_hi=base["Cf_design"]),
        "no fine swing": dict(base, Cf_lo=base["Cf_design"], Cf_hi=base["Cf_design"]),
        "no unused-arm coupling": dict(base, nobridge=True),
    }
    found = {}
    for name, settings in variants.items():
        ron = 0.0 if settings["rk"] == 0 else switch["ron_ohm"]
        line.sw_caps = lambda _, ron=ron: (side, switch["cab_ff"] * 1e-15, max(ron, 1e-3))
        reflections = {frequency: 0.0 for frequency in frequencies}
        spread = 0.0
        for code in itertools.product((0, 1), repeat=3):
            for fine in (settings["Cf_lo"], settings["Cf_hi"]):
                f, s11, s21, s22, delay = line.run(line.build(code, fine, settings), "split", str(work))
                for frequency in frequencies:
                    index = int(np.argmin(np.abs(f - frequency)))
                    reflections[frequency] = max(reflections[frequency], abs(s11[index]), abs(s22[index]))
                band = (f >= 2e9) & (f <= 12e9)
                spread = max(spread, float(delay[band].max() - delay[band].min()))
        found[name] = {"reflections": reflections, "spread_ps": spread * 1e12}
    return found


# Intercept

def intercept_steps(body):
    """The levels and VTUNE points that the iip3 deck's control block steps through, and its tran line."""
    control = body.index(".control")
    steps = {line.split()[1]: line.split()[2:] for line in body[control:] if line.strip().startswith("foreach ")}
    if set(steps) != {"level", "point"}:
        raise StudyError(f"benches/iip3.sp: the control block steps {sorted(steps)}, not level and point")
    transients = [line.strip() for line in body[control:] if line.strip().startswith("tran ")]
    if len(transients) != 1:
        raise StudyError(f"benches/iip3.sp: the control block holds {len(transients)} tran lines, not one")
    return steps, transients[0]


def intercept(candidate, corner, study, figures, factor, workers, timeout=RUN_TIMEOUT_S):
    """The iip3 bench on a candidate, its runs spread over the workers, then its post-script; its figures.

    The bench's deck steps its levels and VTUNE points in one ngspice process, which takes hours on a
    candidate line, so each step runs here as a deck of its own and the post-script reads them together.
    """
    body = bench_body("iip3.sp")
    control = body.index(".control")
    steps, transient = intercept_steps(body)
    net, _ = netlist(candidate, study, figures, factor)
    schematic = write_schematic(candidate, study, figures, factor)
    target = STUDY / "runs" / candidate.name / f"iip3_{corner}"
    if target.exists():
        shutil.rmtree(target)
    runs = {}
    for level in steps["level"]:
        for point in steps["point"]:
            name = f"iip3_{point}_{level}dbm.data"
            lines = [f"iip3 bench on {candidate.name}, {level} dBm at {point}", *header(corner), f".include {schematic}",
                     *body[:control], ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
                     "set wr_vecnames", f"alterparam tone_dbm = {level}", f"alterparam tune = {point}", "reset",
                     transient, "linearize v(drive) v(out) v(vtune) v(vdd)",
                     f"wrdata {name} v(drive) v(out) v(vtune) v(vdd)", "quit", ".endc", ".end"]
            runs[Run(f"{candidate.name} {level} dBm at {point}", target / f"{point}_{level}", lines)] = name
    report(f"iip3 bench on {candidate.name} at {corner}: {len(runs)} transients on {workers} workers")

    # Gather every data file, and give the post-script none unless every transient ran
    failed = []
    for done, (run, error) in enumerate(simulate(list(runs), workers, timeout), 1):
        path = run.folder / runs[run]
        if not error and not path.is_file():
            error = f"the run wrote no {path.name} in {run.folder}"
        if error:
            failed.append(run.label)
            report(f"[{done}/{len(runs)}] {run.label}: FAILED {error}")
            continue
        shutil.copy(path, target / path.name)
        report(f"[{done}/{len(runs)}] {path.name}")
    if failed:
        raise StudyError(f"{len(failed)} of {len(runs)} transients failed: {', '.join(failed)}")
    done = subprocess.run([sys.executable, "benches/iip3_post.py", str(target)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_VDD=str(corners()[corner]["vdd"])))
    (target / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"benches/iip3_post.py failed in {target}: {done.stderr.strip()}")
    return done.stdout


# Summary

# Margins a candidate must keep on its rows to pass the study
MARGINS = {"s11_db": 1.0, "s22_db": 1.0, "variation_pct": 2.0, "margin_ps": 1.0, "range_ps": 0.0, "spread_db": 0.0}


def limits():
    """{figure: (min, max)} of the line's rows that the sparam and fine benches print."""
    rows = tomllib.loads((ROOT / "signoff" / "ttd.limits.toml").read_text())["spec"]
    return {row["figure"].split(".")[1]: (row.get("min"), row.get("max"))
            for row in rows if row["figure"].split(".")[0] in ("sparam", "fine") and "samples" not in row}


def read_results(path):
    """{candidate: {corner: {figure: value}}} from a results table, refusing a failed run."""
    results = {}
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            if row["figure"] == "error":
                raise StudyError(f"{path}: {row['candidate']} {row['bench']} {row['corner']} failed: {row['value']}")
            results.setdefault(row["candidate"], {}).setdefault(row["corner"], {})[row["figure"]] = float(row["value"])
    return results


def verdict(figures):
    """The rows a candidate misses at one corner with the study's margins, as 'figure value' strings."""
    misses = []
    for name, (low, high) in limits().items():
        if name not in figures:
            misses.append(f"{name} not measured")
            continue
        margin = MARGINS.get(name, 0.0)
        if (low is not None and figures[name] < low + margin) or (high is not None and figures[name] > high - margin):
            misses.append(f"{name} {figures[name]:.4g}")
    return misses


def rows_failed(figures):
    """The figures of a run that fail their rows, without the study's margins."""
    failed = []
    for name, (low, high) in limits().items():
        value = figures.get(name)
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            failed.append(name)
    return failed


def fault_table(results, base):
    """An RST list-table of every fault of a candidate at every corner, with the rows that catch it."""
    lines = [f".. list-table:: Faults of {base}", "   :header-rows: 1", "", "   * - Fault", "     - Corner",
             "     - Range, ps", "     - S11, dB", "     - S22, dB", "     - Variation, %", "     - Fine margin, ps",
             "     - Figures that fail their rows"]
    for fault, words in FAULTS.items():
        runs = results.get(f"{base}_{fault}", {})
        for corner in ("tt", "slow_hot", "fast_cold"):
            figures = runs.get(corner)
            if not figures:
                continue
            values = [figures.get(key) for key in ("range_ps", "s11_db", "s22_db", "variation_pct", "margin_ps")]
            lines += [f"   * - {words}", f"     - {corner}"]
            lines += [f"     - {value:.1f}" if value is not None else "     - not run" for value in values]
            failed = rows_failed(figures)
            lines.append(f"     - {', '.join(failed) if failed else 'none'}")
    return "\n".join(lines)


def table(results, corner, names=None):
    """An RST list-table of every candidate's figures at one corner, with the rows it misses by the study's margins."""
    columns = [("range_ps", "Range, ps", "{:.1f}"), ("variation_pct", "Variation, %", "{:.1f}"),
               ("s11_db", "S11, dB", "{:.1f}"), ("s22_db", "S22, dB", "{:.1f}"), ("spread_db", "Spread, dB", "{:.2f}"),
               ("fine_range_ps", "Fine range, ps", "{:.2f}"), ("step_ps", "Largest step, ps", "{:.2f}"),
               ("margin_ps", "Fine margin, ps", "{:.2f}"), ("code_error_ps", "Code error, ps", "{:.1f}"),
               ("loss_db", "Loss at 10 GHz, dB", "{:.1f}")]
    lines = [f".. list-table:: Candidates at {corner}", "   :header-rows: 1", "", "   * - Candidate"]
    lines += [f"     - {title}" for _, title, _ in columns] + ["     - Misses, with the study's margins"]
    for name in names or sorted(results):
        figures = results.get(name, {}).get(corner)
        if not figures:
            continue
        lines.append(f"   * - {name}")
        lines += [f"     - {form.format(figures[key])}" if key in figures else "     - not run" for key, _, form in columns]
        misses = verdict(figures)
        lines.append(f"     - {', '.join(misses) if misses else 'none'}")
    return "\n".join(lines)


def worst_table(results, names, title):
    """An RST list-table of each candidate's worst figure over the corners it ran at, with the corner."""
    columns = [("range_ps", "Range, ps", min), ("variation_pct", "Variation, %", max), ("s11_db", "S11, dB", max),
               ("s22_db", "S22, dB", max), ("spread_db", "Spread, dB", max), ("margin_ps", "Fine margin, ps", min)]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Candidate", "     - Corners"]
    lines += [f"     - {heading}" for _, heading, _ in columns] + ["     - Misses, with the study's margins"]
    for name in names:
        corners_run = results.get(name, {})
        if not corners_run:
            continue
        lines += [f"   * - {name}", f"     - {len(corners_run)}"]
        misses = []
        for key, _, pick in columns:
            values = {corner: figures[key] for corner, figures in corners_run.items() if key in figures}
            corner = pick(values, key=values.get)
            lines.append(f"     - {values[corner]:.2f} ({corner})")
        for corner, figures in corners_run.items():
            misses += [f"{miss} at {corner}" for miss in verdict(figures)]
        lines.append(f"     - {', '.join(misses) if misses else 'none'}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run the topology study: every candidate's sparam and fine benches "
                                                 "at every corner, one ngspice thread per run.")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="parallel runs (default: every core)")
    parser.add_argument("--run-timeout", type=float, default=RUN_TIMEOUT_S, metavar="SECONDS",
                        help=f"stop an ngspice run after this long and take it as failed (default: {RUN_TIMEOUT_S:g} s)")
    parser.add_argument("--only", nargs="*", help="candidate names to run (default: all of study/line.toml)")
    parser.add_argument("--faults", nargs="*", help="run every fault of the study on these candidates instead")
    parser.add_argument("--corners", nargs="*", help="corners to run, in this order (default: all of study/line.toml)")
    parser.add_argument("--fine-cells", type=int, help="fine cells of the chosen candidates, in place of study/line.toml's")
    parser.add_argument("--results", default=str(STUDY / "results.csv"), help="the table of figures to write")
    parser.add_argument("--screen", action="store_true",
                        help="run every candidate at tt first, then the other corners only for those that pass at tt")
    parser.add_argument("--report", action="store_true", help="print the results as tables and run nothing")
    parser.add_argument("--intercept", metavar="CORNER", help="run the iip3 bench on the chosen candidate at a corner")
    parser.add_argument("--set", nargs="+", default=[], metavar="NAME=VALUE",
                        help="change a value of study/line.toml for this run, such as "
                             "line.delay_arm.trombone_bit_11.cell_capacitance_ff=110.5")
    parser.add_argument("--sizes", action="store_true", help="print the chosen candidate's spiral roles and fill as "
                                                            "[chosen] tables, and run nothing")
    arguments = parser.parse_args()

    # Print the tables of an earlier run
    if arguments.report:
        results = read_results(arguments.results)
        names = arguments.only or sorted(results)
        print(worst_table(results, names, "Worst figure over the corners run"))
        print()
        for corner in parameters()["candidates"]["corners"]:
            print(table(results, corner, names))
            print()
        return

    study = override(parameters(), arguments.set)
    figures = prepare(study)

    # Print the chosen sizes alone
    if arguments.sizes:
        print(chosen_sizes(chosen_candidate(study), study, figures), end="")
        return

    factor = shunt_factor("slow_hot")
    report(f"rppd at slow_hot is {factor:.4f} times its typical value")

    # Write the chosen candidate for signoff sim, and hold its sizes to the ones on record
    path = write_schematic(chosen_candidate(study), study, figures, factor)
    report(f"wrote the chosen candidate to {path}")
    computed = tomllib.loads(chosen_sizes(chosen_candidate(study), study, figures))["chosen"]
    if any(study["chosen"].get(key) != computed[key] for key in ("spiral", "fill")):
        report("the chosen candidate's spirals or fill differ from study/line.toml [chosen]; print them with --sizes")

    # Run the chosen candidate's intercept alone
    if arguments.intercept:
        print(intercept(chosen_candidate(study), arguments.intercept, study, figures, factor, arguments.workers,
                        arguments.run_timeout), end="")
        return

    # List the runs
    chosen = [candidate for candidate in candidates(study) if not arguments.only or candidate.name in arguments.only]
    if arguments.fine_cells:
        chosen = [Candidate(candidate.arms, candidate.width, candidate.shunt, fine=arguments.fine_cells)
                  for candidate in chosen]
    if arguments.faults:
        chosen = [Candidate(candidate.arms, candidate.width, candidate.shunt, fault, arguments.fine_cells or 0)
                  for candidate in candidates(study) if candidate.name in arguments.faults for fault in FAULTS
                  if not (fault == "short_shunt2" and candidate.arms == "plain")]
    corner_list = arguments.corners or study["candidates"]["corners"]
    if arguments.screen:
        run_tasks(arguments, [(candidate, bench, "tt", study, figures, factor)
                              for candidate in chosen for bench in ("fine", "sparam")])
        results = read_results(arguments.results)
        chosen = [candidate for candidate in chosen if not verdict(results.get(candidate.name, {}).get("tt", {}))]
        report(f"{len(chosen)} candidates pass at tt: {', '.join(candidate.name for candidate in chosen)}")
        corner_list = [corner for corner in corner_list if corner != "tt"]
    run_tasks(arguments, [(candidate, bench, corner, study, figures, factor)
                          for corner in corner_list for candidate in chosen for bench in ("fine", "sparam")])


def run_tasks(arguments, tasks):
    """Run the tasks that no earlier pass finished over the workers, adding each result to the table as it comes."""

    # Keep the runs that an earlier pass finished
    results = Path(arguments.results)
    done_before = set()
    if results.is_file():
        with open(results, newline="") as previous:
            done_before = {(row["candidate"], row["bench"], row["corner"]) for row in csv.DictReader(previous)
                           if row["figure"] != "error"}
    tasks = [task for task in tasks if (task[0].name, task[1], task[2]) not in done_before]
    report(f"{len(tasks)} runs on {arguments.workers} workers, {len(done_before)} finished before")

    # Run them, adding each result to the table as it comes
    failed = 0
    fresh = not results.is_file()
    with open(results, "a", newline="") as output:
        writer = csv.writer(output)
        if fresh:
            writer.writerow(["candidate", "bench", "corner", "figure", "value"])
        outcomes = candidate_results(tasks, arguments.workers, arguments.run_timeout)
        for done, (candidate, bench, corner, result, error) in enumerate(outcomes, 1):
            if error:
                failed += 1
                report(f"[{done}/{len(tasks)}] {candidate.name} {bench} {corner}: FAILED {error}")
                writer.writerow([candidate.name, bench, corner, "error", error])
            else:
                report(f"[{done}/{len(tasks)}] {candidate.name} {bench} {corner}: " +
                       ", ".join(f"{name} {value:.4g}" for name, value in result.items()))
                for name, value in result.items():
                    writer.writerow([candidate.name, bench, corner, name, f"{value:.6g}"])
            output.flush()
    if failed:
        report(f"{failed} of {len(tasks)} runs failed")
        sys.exit(1)


if __name__ == "__main__":
    main()

