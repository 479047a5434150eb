"""Gate driver bench"""

import argparse
import re
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.gate_driver import BENCHES, bench_figures  # noqa: E402
from suwline.post import PostScript  # noqa: E402

# The load's switch cells: the signed-off switch_w100 and switch_w25, which make extracts once with signoff
# extract from signoff/primitives.toml into build/extracted
LOAD_CELLS = ("switch_w100", "switch_w25")
LOAD_FOLDER = ROOT / "build" / "extracted"

POST = PostScript("gate_driver")


def load_netlists(folder):
    """The extracted netlists of the load's switch cells in folder; a missing or foreign one ends the bench."""
    netlists = []
    for cell in LOAD_CELLS:
        netlist = (Path(folder) / f"{cell}.spice").resolve()
        if not netlist.is_file():
            POST.fail(f"{netlist}: no such file; make extracts the load's switch cells there")
        if not re.search(rf"^\.subckt {cell}\s", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
            POST.fail(f"{netlist}: the file holds no subcircuit {cell}")
        netlists.append(netlist)
    return netlists


def deck_text(cell, includes):
    """The cell's deck with signoff's header, the cell's netlist and the load's netlists in front."""
    title, body = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n", 1)
    return "\n".join([title, *[f".include {path}" for path in includes], body])


def main():
    parser = argparse.ArgumentParser(description="Run the gate driver deck of the cell on the extracted switch gates of "
                                                 "a bit's load under signoff's header and netlist, and print the bench's "
                                                 "figures.")
    parser.add_argument("--cell", choices=sorted(BENCHES), default="gate_driver", help="the bench's cell (default: gate_driver)")
    parser.add_argument("--load", default=str(LOAD_FOLDER),
                        help="the folder of switch_w100.spice and switch_w25.spice (default: build/extracted)")
    arguments = parser.parse_args()

    # Find signoff's files and the load
    folder = Path(POST.folder(None)).resolve()
    paths = POST.signoff_files("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    load = load_netlists(arguments.load)
    POST.note(f"taking the load from {', '.join(map(str, load))}")

    # Write and run the deck
    levels_name, settle_name, halves = BENCHES[arguments.cell]
    deck = folder / f"{arguments.cell}.sp"
    deck.write_text(deck_text(arguments.cell, paths + load))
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
