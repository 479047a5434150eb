"""Supply bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.supply import DOWN, NOMINAL, UP, read_supplies, supply_delays, supply_figures  # noqa: E402
from suwline.post import PostScript  # noqa: E402


POST = PostScript("supply_post")


def main():
    parser = argparse.ArgumentParser(description="Print shift_ps, shift_down_ps and shift_up_ps from the 48 data files "
                                                 "of the supply bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the run folder
    folder = POST.folder(arguments.folder)
    POST.note(f"reading the sixteen states at three supplies in {folder}")

    # Compute every figure before printing any
    try:
        delays = supply_delays(read_supplies(folder))
        figures, worst = supply_figures(delays)
    except BenchDataError as error:
        POST.fail(str(error))

    # Print the delays and the largest shift, then the figures
    for state, delay in delays.items():
        print(f"supply_post: {state.label}: {delay[NOMINAL]:.3f} ps, {delay[DOWN] - delay[NOMINAL]:+.4f} ps at 10 % down, "
              f"{delay[UP] - delay[NOMINAL]:+.4f} ps at 10 % up", file=sys.stderr)
    print(f"supply_post: the largest shift, {worst.change:+.4f} ps, is in {worst.state.label} with {worst.step.label}",
          file=sys.stderr)
    POST.print_figures(figures)


if __name__ == "__main__":
    main()
