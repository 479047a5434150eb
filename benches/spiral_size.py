"""Spiral bench for one of the line's spiral sizes"""

import argparse
import re
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.post import PostScript  # noqa: E402
from suwline.spiral_bench import Half, bench_figures  # noqa: E402

DECK = ROOT / "benches" / "spiral.sp"
INSTANCE = "xdut la lb 0 spiral\n"
CELL_NAME = re.compile(r"spiral_[a-z0-9_]+")

POST = PostScript("spiral_size")


def deck_text(cell, header, netlist):
    """The spiral bench's deck with the sized cell in place of the spiral, under signoff's header and netlist."""
    text = DECK.read_text()
    if text.count(INSTANCE) != 1:
        raise BenchDataError(f"{DECK}: the line {INSTANCE.strip()!r} is not there exactly once")
    title, body = text.split("\n", 1)
    body = body.replace(INSTANCE, f"xdut la lb 0 {cell}\n")
    return f"{title} ({cell})\n.include {header}\n.include {netlist}\n{body}"


def main():
    parser = argparse.ArgumentParser(description="Run benches/spiral.sp on one sized spiral cell under signoff's "
                                                 "header and netlist, and print the spiral bench's figures.")
    parser.add_argument("--cell", required=True, help="the sized spiral cell, spiral_ROLE")
    parser.add_argument("--gds", help="the cell's layout (default: build/gds/CELL.gds under the current folder)")
    arguments = parser.parse_args()
    if not CELL_NAME.fullmatch(arguments.cell):
        POST.fail(f"{arguments.cell!r} is not a sized spiral's name (spiral_ROLE, in lower case)")

    # Find signoff's files
    folder = Path(POST.folder(None))
    header, netlist = POST.signoff_files("SIGNOFF_HEADER", "SIGNOFF_NETLIST")

    # Write and run the deck
    try:
        deck = deck_text(arguments.cell, header, netlist)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))
    (folder / "spiral_size.sp").write_text(deck)
    for name in ("spiral.data", "spiral_6g.data"):
        (folder / name).unlink(missing_ok=True)
    POST.run_ngspice(folder, "spiral_size.sp", arguments.cell)

    # Read the figures
    gds_path = Path(arguments.gds or Path("build") / "gds" / f"{arguments.cell}.gds")
    POST.note(f"reading the data files and the spiral of {gds_path}")
    try:
        figures = bench_figures(folder / "spiral.data", folder / "spiral_6g.data", [Half("va", "vb")], gds_path,
                                arguments.cell)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))
    POST.print_halves(arguments.cell, figures)


if __name__ == "__main__":
    main()
