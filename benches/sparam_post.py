"""Sparam bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.sparam import SPARAM_SWEEP, read_states, sparam_figures, write_touchstone  # noqa: E402
from suwline.post import PostScript  # noqa: E402


POST = PostScript("sparam_post")


def main():
    parser = argparse.ArgumentParser(description="Print range_ps, variation_pct, s11_db, s22_db, spread_db, code_error_ps "
                                                 "and loss_db from the sixteen data files of the sparam bench, "
                                                 "and write one Touchstone file per state.")
    parser.add_argument("--touchstone", help="the folder for the Touchstone files (default: the run folder)")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the run folder
    folder = POST.folder(arguments.folder)
    POST.note(f"reading the sixteen states in {folder}")

    # Compute every figure before printing any
    try:
        responses = read_states(folder, "sparam", SPARAM_SWEEP)
        figures = sparam_figures(responses)
    except BenchDataError as error:
        POST.fail(str(error))

    # Write the Touchstone files
    target = Path(arguments.touchstone or folder)
    target.mkdir(parents=True, exist_ok=True)
    for state, response in responses.items():
        write_touchstone(target / f"sparam_{state.code}_{state.end}.s2p", response,
                         f"suwline sparam bench, code {state.code} (B1 B2 B3), fine {state.end}")
    POST.note(f"wrote {len(responses)} Touchstone files in {target}")

    # Print the figures
    POST.print_figures(figures)


if __name__ == "__main__":
    main()
