"""IIP3 bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.intercept import LEVELS_DBM, POINTS, iip3_figures, iip3_points  # noqa: E402
from suwline.post import PostScript  # noqa: E402


POST = PostScript("iip3_post")


def levels(values):
    return " ".join(f"{value:8.2f}" for value in values)


def main():
    parser = argparse.ArgumentParser(description="Print iip3_dbm, iip3_low_dbm, iip3_high_dbm, iip3_tune_v, slope_db_per_db and "
                                                 "onset_slope_db_per_db from the 27 data files of the iip3 bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the run folder
    folder = POST.folder(arguments.folder)

    # Take VDD from signoff where it tells it
    vdd = POST.supply()
    print(f"iip3_post: reading {len(POINTS)} VTUNE points at {len(LEVELS_DBM)} levels in {folder}, "
          f"VDD {'from the data' if vdd is None else f'{vdd:g} V from signoff'}", file=sys.stderr)

    # Compute every figure before printing any
    try:
        points = iip3_points(folder, vdd)
        figures = iip3_figures(points)
    except BenchDataError as error:
        POST.fail(str(error))

    # Print the levels at OUT, then the figures
    POST.note("dBm per tone; OUT at f1, f2, 2f1-f2 and 2f2-f1; intercepts from -20 and -10 dBm; IM3 slopes")
    for point in points:
        for level, spectrum in point.spectra.items():
            print(f"iip3_post: VTUNE {point.tune:5.3f} V, in {spectrum.input_dbm[0]:7.2f}: "
                  f"out {levels(spectrum.fundamental_dbm + spectrum.product_dbm)}", file=sys.stderr)
        print(f"iip3_post: VTUNE {point.tune:5.3f} V: intercept {point.intercept_dbm:.2f} and {point.check_dbm:.2f} dBm, "
              f"slope {point.slope:.3f}, onset slope {point.onset_slope:.3f}", file=sys.stderr)
    POST.print_figures(figures)


if __name__ == "__main__":
    main()
