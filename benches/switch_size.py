"""Switch bench for one of the line's switch sizes"""

import argparse
import re
import sys
from pathlib import Path

# Keep bytecode out of the project tree, where signoff starts this script for every run.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError, bench_figures  # noqa: E402
from suwline.post import PostScript  # noqa: E402
from switch_post import BENCHES  # noqa: E402

DECK = ROOT / "benches" / "switch.sp"
INSTANCE = re.compile(r"^(x\w+(?: \w+){4}) switch$", re.MULTILINE)
INSTANCES = 4
CELL_NAME = re.compile(r"switch_w[1-9][0-9]*")

POST = PostScript("switch_size")


def deck_text(cell, header, netlist):
    """The switch bench's deck with the sized cell in place of the switch, under signoff's header and netlist."""
    text = DECK.read_text()
    found = len(INSTANCE.findall(text))
    if found != INSTANCES:
        raise BenchDataError(f"{DECK}: {found} instances of the switch where the deck holds {INSTANCES}")
    title, body = text.split("\n", 1)
    body = INSTANCE.sub(lambda match: f"{match[1]} {cell}", body)
    return f"{title} ({cell})\n.include {header}\n.include {netlist}\n{body}"


def main():
    parser = argparse.ArgumentParser(description="Run benches/switch.sp on one sized switch cell under signoff's "
                                                 "header and netlist, and print the switch bench's figures.")
    parser.add_argument("--cell", required=True, help="the sized switch cell, switch_wWIDTH with WIDTH in um")
    arguments = parser.parse_args()
    if not CELL_NAME.fullmatch(arguments.cell):
        POST.fail(f"{arguments.cell!r} is not a sized switch's name (switch_wWIDTH, WIDTH a whole number of um)")

    # Find signoff's files
    folder = Path(POST.folder(None))
    header, netlist = POST.signoff_files("SIGNOFF_HEADER", "SIGNOFF_NETLIST")

    # Write and run the deck
    name, gate_name, halves = BENCHES["switch"]
    try:
        deck = deck_text(arguments.cell, header, netlist)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))
    (folder / "switch_size.sp").write_text(deck)
    for data in (name, gate_name):
        (folder / data).unlink(missing_ok=True)
    POST.run_ngspice(folder, "switch_size.sp", arguments.cell)

    # Read the figures
    POST.note(f"reading {folder / name} and {folder / gate_name}")
    try:
        figures = bench_figures(folder / name, folder / gate_name, halves)
    except (BenchDataError, OSError) as error:
        POST.fail(str(error))
    POST.print_halves(arguments.cell, figures)


if __name__ == "__main__":
    main()
