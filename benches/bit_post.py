"""Bit bench post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.bit import bit_figures, read_bit_states, state_figures  # noqa: E402
from suwline.post import PostScript  # noqa: E402


POST = PostScript("bit_post")


def print_bit_figures(post, folder):
    """Read both states' data files in a run folder, report each state and print the bit's figures."""
    # Compute every figure before printing any
    try:
        states = {state: state_figures(response) for state, response in read_bit_states(folder).items()}
        figures = bit_figures(states)
    except BenchDataError as error:
        post.fail(str(error))

    # Report each state
    for state, values in states.items():
        post.note(f"B {state}: {values['delay_ps']:.3f} ps at 6 GHz, {values['spread_ps']:.3f} ps of spread, "
                  f"S11 {values['s11_db']:.2f} dB, S22 {values['s22_db']:.2f} dB, S21 {values['s21_db']:.3f} dB at 10 GHz")

    # Print the figures
    post.print_figures(figures)


def main():
    parser = argparse.ArgumentParser(description="Print step_ps, s11_db, s22_db, loss_db, loss_change_db and "
                                                 "delay_spread_ps from the two data files of a trombone bit's bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Find the run folder
    folder = POST.folder(arguments.folder)
    POST.note(f"reading B low and B high in {folder}")

    print_bit_figures(POST, folder)


if __name__ == "__main__":
    main()
