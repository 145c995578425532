# ============================================================================
# op_check.py: DC operating point against a dead-supply start
# ============================================================================
"""Compares the regulator's DC solution with the settled end of a start from 0 V."""

import os
import sys
from pathlib import Path

from tools.measure.wrdata import MeasureError, check_log, read_table

# end of the transient taken as settled (seconds) and the drift allowed there (volts)
FINAL_SPAN = 10e-6
SETTLE_BAND = 1e-4

# A DC solution reached only through source stepping, or not at all, may sit on
# another branch of the circuit's equations, so each of these lines fails the run.
# Dynamic gmin stepping that fails and hands over to true gmin stepping is routine
# on the extracted core and is judged by the agreement with the transient.
DC_FAILURES = (
    "True gmin stepping failed",
    "source stepping failed",
    "operating point could not be simulated",
    "DC solution failed",
)

NODES = ("v(vout)", "v(x1.gate)")


def check_dc_log(path):
    """Fail on the shared log markers and on any failed step towards the DC solution."""
    text = check_log(path)
    for marker in DC_FAILURES:
        if marker in text:
            raise MeasureError(f"{path}: the log holds '{marker}'")
    return text


def columns(path, rows=None):
    """The NODES columns of a wrdata table, optionally held to a row count."""
    table = read_table(path)
    missing = [name for name in NODES if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    count = len(table[NODES[0]])
    if rows is not None and count != rows:
        raise MeasureError(f"{path}: {count} rows where {rows} was expected")
    first = next(iter(table))
    return table[first], [table[name] for name in NODES]


def settled_value(time, values, name):
    """Last value of a trace that stays within SETTLE_BAND over its final FINAL_SPAN."""
    stop = time[-1]
    if stop < 2 * FINAL_SPAN:
        raise MeasureError(f"the transient ends at {stop:g} s, too short to judge settling")
    tail = [value for moment, value in zip(time, values) if moment >= stop - FINAL_SPAN]
    if len(tail) < 2:
        raise MeasureError(f"fewer than two samples of {name} in the last {FINAL_SPAN:g} s")
    spread = max(tail) - min(tail)
    if spread > SETTLE_BAND:
        raise MeasureError(f"{name} moves by {spread * 1e3:.3g} mV in the last {FINAL_SPAN:g} s: not settled")
    return tail[-1]


def op_check(folder):
    check_dc_log(folder / "run.log")
    _, (vout_dc, gate_dc) = columns(folder / "op.dat", rows=1)
    vout_op, gate_op = vout_dc[0], gate_dc[0]
    time, (vout, gate) = columns(folder / "tran.dat")
    vout_tran = settled_value(time, vout, "vout")
    gate_tran = settled_value(time, gate, "gate")
    delta = max(abs(vout_tran - vout_op), abs(gate_tran - gate_op))
    return {
        "op_delta_mv": delta * 1e3,
        "vout_op_v": vout_op,
        "vout_tran_v": vout_tran,
        "gate_op_v": gate_op,
        "gate_tran_v": gate_tran,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = op_check(folder)
    except MeasureError as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
