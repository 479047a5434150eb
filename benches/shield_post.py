"""Shield layout post-script"""

import argparse
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from suwline.post import PostScript  # noqa: E402
from suwline.shield_layout import LayoutError, check_netlist, shield_figures  # noqa: E402

CELLS = ("shield", "shield_pair")

POST = PostScript("shield_post")


def main():
    parser = argparse.ArgumentParser(description="Print loops and coverage_pct of a shield cell's Metal1 strips and Activ tap.")
    parser.add_argument("--cell", choices=CELLS, default="shield", help="the cell (default: shield)")
    parser.add_argument("--gds", help="the cell's layout (default: build/gds/CELL.gds under the current folder)")
    parser.add_argument("--netlist", help="the netlist that signoff judges (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args()

    # Check that the netlist is this cell's
    try:
        check_netlist(POST.netlist(arguments.netlist), arguments.cell)
    except LayoutError as error:
        POST.fail(str(error))

    # Measure the layout
    gds_path = Path(arguments.gds or Path("build") / "gds" / f"{arguments.cell}.gds")
    POST.note(f"reading cell {arguments.cell} of {gds_path}")
    try:
        figures = shield_figures(gds_path, arguments.cell)
    except (LayoutError, OSError) as error:
        POST.fail(str(error))

    # Print the figures
    POST.note(f"{figures['loops']} loops in Metal1 and Activ")
    print(f"loops = {figures['loops']}")
    print(f"coverage_pct = {figures['coverage_pct']:.6g}")


if __name__ == "__main__":
    main()
