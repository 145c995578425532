# ============================================================================
# wrdata.py: reader for ngspice wrdata tables
# ============================================================================
"""Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import os
import sys
from pathlib import Path


class MeasureError(RuntimeError):
    """A bench result that cannot be read or judged."""


def read_table(path, complex_vectors=False):
    """Return {name: list} from a wrdata file; complex vectors come as complex numbers.

    The first column is the scale (time or frequency). With complex_vectors, every other
    column pair is (real, imaginary) of one vector, as ngspice writes them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file (did the simulation run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: empty result file")
    names = lines[0]
    try:
        float(names[0])
        raise MeasureError(f"{path}: no vector names in the first line (set wr_vecnames)")
    except ValueError:
        pass

    if complex_vectors:
        if names[1::2] != names[2::2]:
            raise MeasureError(f"{path}: the header does not pair real and imaginary columns")
        names = names[:1] + names[1::2]
    width = 1 + 2 * (len(names) - 1) if complex_vectors else len(names)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where {width} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    table = {names[0]: [row[0] for row in rows]}
    for index, name in enumerate(names[1:]):
        if complex_vectors:
            table[name] = [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows]
        else:
            table[name] = [row[1 + index] for row in rows]
    return table


def check_log(path):
    """Fail on a run log that shows an error or an operating point found by transient."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulation log")
    text = path.read_text(errors="replace")
    for marker in ("Transient op started", "Transient op failed", "Error", "Timestep too small"):
        if marker in text:
            raise MeasureError(f"{path}: the log holds '{marker}'")
    return text


def main():
    """Post-step for decks that print their own figures: fail on a bad log."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
    except MeasureError as error:
        print(f"log check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
