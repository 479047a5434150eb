"""Supply bench post-script"""

import argparse
import os
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.supply import DOWN, NOMINAL, UP, read_supplies, supply_delays, supply_figures  # noqa: E402


def fail(message):
    print(f"supply_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="Print shift_ps, shift_down_ps and shift_up_ps from the 48 data files "
                                                 "of the supply bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the run folder
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("give the run folder, or set SIGNOFF_DIR")
    print(f"supply_post: reading the sixteen states at three supplies in {folder}", file=sys.stderr)

    # Compute every figure before printing any
    try:
        delays = supply_delays(read_supplies(folder))
        figures, worst = supply_figures(delays)
    except BenchDataError as error:
        fail(str(error))

    # Print the delays and the largest shift, then the figures
    for state, delay in delays.items():
        print(f"supply_post: {state.label}: {delay[NOMINAL]:.3f} ps, {delay[DOWN] - delay[NOMINAL]:+.4f} ps at 10 % down, "
              f"{delay[UP] - delay[NOMINAL]:+.4f} ps at 10 % up", file=sys.stderr)
    print(f"supply_post: the largest shift, {worst.change:+.4f} ps, is in {worst.state.label} with {worst.step.label}",
          file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
