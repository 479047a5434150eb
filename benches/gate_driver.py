"""Gate driver bench"""

import argparse
import subprocess
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.gate_driver import BENCHES, bench_figures  # noqa: E402
from suwline.post import PostScript  # noqa: E402

# The load's switch cells, drawn by the switch generator and extracted as the topology study does
LOAD_WIDTHS_UM = (100, 25)
LOAD_CONFIG = "benches/gate_driver_load.toml"

POST = PostScript("gate_driver")


def run(command, log, place):
    """Run one step with its output in a log file of the run folder; a failure ends the bench."""
    POST.note(f"{place}: {' '.join(command)}")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        POST.fail(f"{command[0]} is not on PATH")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        POST.fail(f"{place} failed (exit code {done.returncode}); see {log}")


def draw_load(folder):
    """Draw and extract switch_w100 and switch_w25 into folder/load; return their netlists."""
    load = folder / "load"
    widths = [str(width) for width in LOAD_WIDTHS_UM]
    cells = [f"switch_w{width}" for width in widths]
    run(["cargo", "run", "--release", "--quiet", "--", "--out", str(load), "--switches", *widths],
        folder / "load_draw.log", "drawing the load")
    run(["signoff", "extract", LOAD_CONFIG, *cells, "-D", f"folder={load}", "-j", "1",
         "--to", str(load / "extracted"), "--out", str(load / "extract")], folder / "load_extract.log", "extracting the load")
    netlists = [load / "extracted" / f"{cell}.spice" for cell in cells]
    for netlist in netlists:
        if not netlist.is_file():
            POST.fail(f"{netlist}: signoff extract wrote no netlist; see {folder / 'load_extract.log'}")
    return netlists


def deck_text(cell, includes):
    """The cell's deck with signoff's header, the cell's netlist and the load's netlists in front."""
    title, body = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n", 1)
    return "\n".join([title, *[f".include {path}" for path in includes], body])


def main():
    parser = argparse.ArgumentParser(description="Draw and extract the switch gates of a bit's load, run the gate driver "
                                                 "deck of the cell on them under signoff's header and netlist, and print "
                                                 "the bench's figures.")
    parser.add_argument("--cell", choices=sorted(BENCHES), default="gate_driver", help="the bench's cell (default: gate_driver)")
    arguments = parser.parse_args()

    # Find signoff's files
    folder = Path(POST.folder(None)).resolve()
    paths = POST.signoff_files("SIGNOFF_HEADER", "SIGNOFF_NETLIST")

    # Write and run the deck
    levels_name, settle_name, halves = BENCHES[arguments.cell]
    deck = folder / f"{arguments.cell}.sp"
    deck.write_text(deck_text(arguments.cell, paths + draw_load(folder)))
    for name in (levels_name, settle_name):
        (folder / name).unlink(missing_ok=True)
    POST.run_ngspice(folder, deck.name, arguments.cell)

    # Read the figures
    try:
        figures = bench_figures(folder / levels_name, folder / settle_name, halves)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))
    POST.print_halves(arguments.cell, figures)


if __name__ == "__main__":
    main()
