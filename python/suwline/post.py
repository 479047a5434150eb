"""Bench post-script steps"""

import os
import re
import subprocess
import sys
from pathlib import Path

from suwline.admittance import NUMBER

# Lines of an ngspice log that mark a failed run, even where ngspice exits with 0
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                           r"no such command|is not a valid|undefined parameter|unable to open|too (few|many) parameters")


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

    def netlist(self, argument):
        """The netlist that signoff judges, from the argument or $SIGNOFF_NETLIST."""
        netlist = argument or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            self.fail("give the netlist, or set SIGNOFF_NETLIST")
        return netlist

    def signoff_files(self, *variables):
        """The files that signoff names in these variables for a command bench, as absolute paths."""
        paths = []
        for variable in variables:
            value = os.environ.get(variable)
            if not value or not Path(value).is_file():
                self.fail(f"{variable} names no file ({value!r}); signoff sets it for a command bench")
            paths.append(Path(value).resolve())
        return paths

    def run_ngspice(self, folder, deck, cell):
        """Run ngspice on a deck in its folder with its log in ngspice.log; any error ends the bench."""
        self.note(f"running ngspice on {cell} in {folder}")
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            self.fail("ngspice is not on PATH")
        log = done.stdout + done.stderr
        (Path(folder) / "ngspice.log").write_text(log)
        if done.returncode != 0 or NGSPICE_ERROR.search(log):
            self.fail(f"ngspice failed on {cell} (exit code {done.returncode}); see {Path(folder) / 'ngspice.log'}")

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
