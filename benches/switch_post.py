"""Switch bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError, Half, bench_figures  # noqa: E402
from suwline.post import PostScript  # noqa: E402


# Sources of one half, as the decks name them
def half(number=""):
    return Half((f"va{number}_on", f"vb{number}_on"), (f"va{number}_offa", f"vb{number}_offa"), (f"va{number}_offb", f"vb{number}_offb"),
                f"vctrl{number}_gate")


# Data files and source names of the decks
BENCHES = {
    "switch": ("switch.data", "switch_gate.data", [half()]),
    "switch_pair": ("switch_pair.data", "switch_pair_gate.data", [half(1), half(2)]),
}


POST = PostScript("switch_post")


def main():
    parser = argparse.ArgumentParser(description="Print ron_ohm, ca_ff, cb_ff, cab_ff and gate_kohm from a switch bench's two data files.")
    parser.add_argument("--cell", choices=sorted(BENCHES), default="switch", help="the bench's cell (default: switch)")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the data files
    folder = POST.folder(arguments.folder)
    name, gate_name, halves = BENCHES[arguments.cell]
    path = Path(folder) / name
    gate_path = Path(folder) / gate_name
    POST.note(f"reading {path} and {gate_path}")

    # Compute every half before printing any
    try:
        figures = bench_figures(path, gate_path, halves)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))

    # Print the figures
    POST.print_halves(arguments.cell, figures)


if __name__ == "__main__":
    main()
