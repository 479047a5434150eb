"""Varactor bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.capacitance import varactor_bench  # noqa: E402
from suwline.post import PostScript  # noqa: E402

# Data files and LINE sources of the decks, by cell
BENCHES = {
    "mos_capacitance_array": ("varactor.data", ["vline"]),
    "mos_capacitance_array_pair": ("varactor_pair.data", ["vline1", "vline2"]),
}


POST = PostScript("varactor_post")


def main():
    parser = argparse.ArgumentParser(description="Print capacitance_low_ff, capacitance_high_ff, swing_ff, ratio, q_low, q_high, q_min, "
                                                 "slope_ff_per_v and slope_at_v from a varactor bench's data file.")
    parser.add_argument("--cell", choices=sorted(BENCHES), default="mos_capacitance_array",
                        help="the bench's cell (default: mos_capacitance_array)")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the data file
    folder = POST.folder(arguments.folder)
    name, sources = BENCHES[arguments.cell]
    path = Path(folder) / name

    # Take VDD from signoff where it tells it, and otherwise from the data file alone
    vdd = POST.supply()
    POST.note(f"reading {path}, VDD {'from the data' if vdd is None else f'{vdd:g} V from signoff'}")

    # Compute every half before printing any
    try:
        figures = varactor_bench(path, sources, vdd)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))

    # Print the figures
    POST.print_halves(arguments.cell, figures)


if __name__ == "__main__":
    main()
