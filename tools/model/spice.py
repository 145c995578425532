# ============================================================================
# spice.py: decks of the model's block simulations, run in ngspice
# ============================================================================
"""Fills the model's deck templates, runs ngspice on them and reads their tables."""

import os
import subprocess
from pathlib import Path
from string import Template

from tools.measure.wrdata import MeasureError, check_log, read_table

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class Runner:
    """Runs the model's decks in one folder, against one header and one netlist."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        """A runner in $SIGNOFF_DIR, as signoff starts a command bench."""
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not started by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    def render(self, template, folder, values):
        """Write benches/model/TEMPLATE.sp into FOLDER with its fields filled."""
        text = (DECKS / f"{template}.sp").read_text()
        fields = {"header": self.header, "netlist": self.netlist, "root": ROOT}
        fields.update({name: format_value(value) for name, value in values.items()})
        try:
            deck = Template(text).substitute(fields)
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{template}.sp: field {error} not given") from None
        path = folder / f"{template}.sp"
        path.write_text(deck)
        return path

    def run(self, template, tag, values, tables):
        """Run one deck in its own folder TAG and return {table: {vector: list}}.

        Each run gets a fresh folder, so a table left by an earlier run can never
        stand in for one that this run did not write.
        """
        folder = self.folder / tag
        if folder.exists():
            for stale in folder.iterdir():
                stale.unlink()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = self.render(template, folder, values)

        log = folder / "run.log"
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise MeasureError("ngspice is not installed") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
        check_ngspice_log(log)
        return {name: read_table(folder / f"{name}.dat", complex_vectors=is_complex(folder / f"{name}.dat"))
                for name in tables}


def is_complex(path):
    """An AC table pairs every vector's real and imaginary columns under one name."""
    header = Path(path).read_text().split("\n", 1)[0].split() if Path(path).is_file() else []
    return len(header) >= 3 and header[1::2] == header[2::2]


def check_ngspice_log(path):
    """The project's log check, and no analysis that stopped without its data."""
    text = check_log(path)
    for marker in ("doAnalyses", "simulation(s) aborted", "no such vector", "can't find",
                   "singular matrix", "Could not find"):
        if marker.lower() in text.lower():
            raise MeasureError(f"{path}: the log holds '{marker}'")
    return text


def format_value(value):
    """Numbers as ngspice reads them, everything else as text."""
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)
