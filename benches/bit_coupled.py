"""Bit bench on the coupled extraction"""

import argparse
import sys
from collections import Counter
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from bit_post import print_bit_figures  # noqa: E402
from suwline.bit import BIT_STATES, data_name  # noqa: E402
from suwline.post import PostScript  # noqa: E402

# The bits and their decks
DECKS = {"trombone_bit_11": "bit_11.sp", "trombone_bit_22": "bit_22.sp"}
EXTRACTED = ROOT / "build" / "extracted"

POST = PostScript("bit_coupled")


def elements(text):
    """The element lines of a netlist without comments, trailing notes or spacing, sorted."""
    lines = []
    for line in text.replace("\n+", " ").splitlines():
        line = line.split("$", 1)[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return sorted(lines)


def same_extraction(judged, ours):
    """Hold signoff's copy of the bit's netlist to the extraction beside the coupled form, so that the coupled
    form is this circuit's; return the number of lines that differ."""
    first, second = Counter(elements(judged)), Counter(elements(ours))
    return sum(((first - second) + (second - first)).values())


def deck_text(cell, header, netlist):
    """The bit's deck under signoff's header, with the coupled netlist in place of signoff's."""
    title, body = (ROOT / "benches" / DECKS[cell]).read_text().split("\n", 1)
    return f"{title} (coupled extraction)\n.include {header}\n.include {netlist}\n{body}"


def main():
    parser = argparse.ArgumentParser(description="Run a bit's bench deck on its coupled extraction, whose inductors "
                                                 "and K lines signoff's pex does not take, and print the bit bench's "
                                                 "figures.")
    parser.add_argument("--cell", required=True, choices=sorted(DECKS))
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="the folder of CELL.coupled.spice (default: build/extracted)")
    arguments = parser.parse_args()

    # Find signoff's files and the coupled netlist of the same extraction
    folder = Path(POST.folder(None)).resolve()
    header, judged = POST.signoff_files("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    extracted = Path(arguments.extracted)
    netlist = (extracted / f"{arguments.cell}.coupled.spice").resolve()
    ours = extracted / f"{arguments.cell}.spice"
    for path in (netlist, ours):
        if not path.is_file():
            POST.fail(f"{path}: no such file; make writes both forms of each bit's extraction")
    differ = same_extraction(judged.read_text(), ours.read_text())
    if differ:
        POST.fail(f"{judged} differs from {ours} in {differ} lines, so {netlist} is not the netlist that signoff judges")
    POST.note(f"taking the coupled extraction {netlist}, of the netlist that signoff judges")

    # Write and run the deck
    (folder / "bit_coupled.sp").write_text(deck_text(arguments.cell, header, netlist))
    for state in BIT_STATES:
        (folder / data_name(state)).unlink(missing_ok=True)
    POST.run_ngspice(folder, "bit_coupled.sp", arguments.cell)

    # Read the figures as the bit bench's post-script does
    print_bit_figures(POST, folder)

if __name__ == "__main__":
    main()
