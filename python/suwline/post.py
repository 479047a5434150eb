"""Bench post-script steps"""

import os
import sys

from suwline.admittance import NUMBER


class PostScript:
    """The steps every bench post-script shares, reporting on stderr under the script's name."""

    def __init__(self, name):
        self.name = name

    def note(self, message):
        print(f"{self.name}: {message}", file=sys.stderr)

    def fail(self, message):
        self.note(message)
        sys.exit(1)

    def folder(self, argument):
        """The run folder from the argument or $SIGNOFF_DIR."""
        folder = argument or os.environ.get("SIGNOFF_DIR")
        if not folder:
            self.fail("give the run folder, or set SIGNOFF_DIR")
        return folder

    def supply(self):
        """VDD from $SIGNOFF_VDD, or None where signoff does not tell it."""
        vdd = os.environ.get("SIGNOFF_VDD")
        if vdd is not None and not NUMBER.fullmatch(vdd.strip()):
            self.fail(f"SIGNOFF_VDD is {vdd!r}, not a number")
        return float(vdd) if vdd is not None else None

    def print_figures(self, figures):
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")

    def print_halves(self, cell, halves):
        """Print each half's figures in order, naming the half on stderr."""
        for number, figures in enumerate(halves, 1):
            self.note(f"{cell} half {number}")
            self.print_figures(figures)
