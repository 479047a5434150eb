"""Varactor bench post-script"""

import argparse
import os
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import NUMBER, BenchDataError  # noqa: E402
from suwline.capacitance import varactor_bench  # noqa: E402

# Data files and LINE sources of the decks, by cell
BENCHES = {
    "mos_capacitance_array": ("varactor.data", ["vline"]),
    "mos_capacitance_array_pair": ("varactor_pair.data", ["vline1", "vline2"]),
}


def fail(message):
    print(f"varactor_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="Print capacitance_low_ff, capacitance_high_ff, swing_ff, ratio, q_low, q_high, q_min, "
                                                 "slope_ff_per_v and slope_at_v from a varactor bench's data file.")
    parser.add_argument("--cell", choices=sorted(BENCHES), default="mos_capacitance_array",
                        help="the bench's cell (default: mos_capacitance_array)")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the data file
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("give the run folder, or set SIGNOFF_DIR")
    name, sources = BENCHES[arguments.cell]
    path = Path(folder) / name

    # Take VDD from signoff where it tells it, and otherwise from the data file alone
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is not None and not NUMBER.fullmatch(vdd.strip()):
        fail(f"SIGNOFF_VDD is {vdd!r}, not a number")
    vdd = float(vdd) if vdd is not None else None
    print(f"varactor_post: reading {path}, VDD {'from the data' if vdd is None else f'{vdd:g} V from signoff'}", file=sys.stderr)

    # Compute every half before printing any
    try:
        figures = varactor_bench(path, sources, vdd)
    except (BenchDataError, OSError) as error:
        fail(str(error))

    # Print the figures
    for number, values in enumerate(figures, 1):
        print(f"varactor_post: {arguments.cell} half {number}", file=sys.stderr)
        for key, value in values.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
