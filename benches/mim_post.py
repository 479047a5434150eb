"""MIM bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.capacitance import mim_bench  # noqa: E402
from suwline.post import PostScript  # noqa: E402

# Data files and TOP sources of the decks, by cell
BENCHES = {
    "mim_capacitor_array": ("mim.data", ["vtop"]),
    "mim_capacitor_array_pair": ("mim_pair.data", ["vtop1", "vtop2"]),
}


POST = PostScript("mim_post")


def main():
    parser = argparse.ArgumentParser(description="Print capacitance_ff and q from a MIM bench's data file.")
    parser.add_argument("--cell", choices=sorted(BENCHES), default="mim_capacitor_array", help="the bench's cell (default: mim_capacitor_array)")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the data file
    folder = POST.folder(arguments.folder)
    name, sources = BENCHES[arguments.cell]
    path = Path(folder) / name
    POST.note(f"reading {path}")

    # Compute every half before printing any
    try:
        figures = mim_bench(path, sources)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))

    # Print the figures
    POST.print_halves(arguments.cell, figures)


if __name__ == "__main__":
    main()
