"""Ring rule bench"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.post import PostScript  # noqa: E402
from suwline.ring_rule import SHIELD, RuleError, check  # noqa: E402
from suwline.shield_layout import LayoutError, check_netlist  # noqa: E402

POST = PostScript("ring_post")


def main():
    parser = argparse.ArgumentParser(description="Run the ring rule on a cell's layout and print its figures: items, "
                                                 "guard_loops, shield_loops, outside and rings.")
    parser.add_argument("--cell", required=True, help="the cell")
    parser.add_argument("--rings", type=int, default=1, help="loops each ring must have (default 1)")
    parser.add_argument("--shield", default=SHIELD, help=f"the shield ring's metals (default {SHIELD})")
    parser.add_argument("--gds", help="the cell's layout (default: build/gds/CELL.gds under the current folder)")
    parser.add_argument("--netlist", help="the netlist that signoff judges (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args()

    # Check that the netlist is this cell's
    try:
        check_netlist(POST.netlist(arguments.netlist), arguments.cell)
    except LayoutError as error:
        POST.fail(str(error))

    # Run the rule, whose figures the rows judge whether it passes or not
    gds_path = Path(arguments.gds or Path("build") / "gds" / f"{arguments.cell}.gds")
    POST.note(f"ring rule on cell {arguments.cell} of {gds_path}, loops a ring must have: {arguments.rings}")
    try:
        check(gds_path, arguments.cell, arguments.rings, arguments.shield)
    except RuleError as error:
        POST.fail(f"the ring rule could not run: {error}")


if __name__ == "__main__":
    main()
