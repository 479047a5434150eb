"""Fine bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.sparam import FINE_SWEEP, delays_at, fine_figures, read_states  # noqa: E402
from suwline.post import PostScript  # noqa: E402


POST = PostScript("fine_post")


def main():
    parser = argparse.ArgumentParser(description="Print margin_ps, fine_range_ps and step_ps from the sixteen data files "
                                                 "of the fine bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the run folder
    folder = POST.folder(arguments.folder)
    POST.note(f"reading the sixteen states in {folder}")

    # Compute every figure before printing any
    try:
        delays = delays_at(read_states(folder, "fine", FINE_SWEEP))
        figures = fine_figures(delays)
    except BenchDataError as error:
        POST.fail(str(error))

    # Print the delays, then the figures
    for state, delay in delays.items():
        POST.note(f"{state.label}: {delay:.3f} ps")
    POST.print_figures(figures)


if __name__ == "__main__":
    main()
