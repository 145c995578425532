# ============================================================================
# cosim.py: d_cosim check of celer_ctrl in ngspice
# ============================================================================
"""Runs logic/cosim_check.sp and holds its edges to the controller's timing."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = "logic/cosim_check.sp"

# ---------------------------------------------------------------------------
# Stimulus of the deck, in microseconds
# ---------------------------------------------------------------------------
READY_COUNT     = 64
FIRST_EDGE_US   = 0.5
PERIOD_US       = 1.0
VREF_OK_RISE_US = 5.30
EN_FALL_US      = 80.00
EN_RISE_US      = 80.20
INPUT_EDGE_US   = 0.01
VSUPPLY         = 1.8

# Bridge and gate delays in the run are a few nanoseconds
TOLERANCE_US = 0.03

MEASURES = ("pd_fall", "ready_rise", "ready_fall", "ready_again",
            "tap4_reset", "tap3_loaded", "tap4_loaded")


class CosimError(RuntimeError):
    """A co-simulation run that failed or printed no usable figures."""


def parse_measures(text, names=MEASURES):
    """Return {name: value} for each measure that ngspice printed exactly once."""
    values = {}
    for name in names:
        if re.search(rf"meas\S*\s+tran\s+{name}\b.*failed", text, re.IGNORECASE):
            raise CosimError(f"measure {name} failed")
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise CosimError(f"measure {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise CosimError(f"measure {name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise CosimError(f"measure {name} is not finite")
        values[name] = value
    return values


def first_edge_after(time_us):
    """Time of the first rising clock edge after time_us."""
    count = math.floor((time_us - FIRST_EDGE_US) / PERIOD_US) + 1
    return FIRST_EDGE_US + max(count, 0) * PERIOD_US


def expected_times():
    """Edge times in microseconds that the deck's stimulus calls for."""
    wake = VREF_OK_RISE_US + INPUT_EDGE_US
    rewake = EN_RISE_US + INPUT_EDGE_US
    return {
        "pd_fall":     VREF_OK_RISE_US + INPUT_EDGE_US / 2,
        "ready_rise":  first_edge_after(wake) + (READY_COUNT - 1) * PERIOD_US,
        "ready_fall":  EN_FALL_US + INPUT_EDGE_US / 2,
        "ready_again": first_edge_after(rewake) + (READY_COUNT - 1) * PERIOD_US,
    }


def judge(values):
    """Return a list of problems; empty when every edge and level is as expected."""
    problems = []
    for name, expected in expected_times().items():
        measured = values[name] * 1e6
        if abs(measured - expected) > TOLERANCE_US:
            problems.append(f"{name} at {measured:.3f} us, expected {expected:.3f} us")
    for name, level in (("tap4_reset", 1), ("tap3_loaded", 1), ("tap4_loaded", 0)):
        if abs(values[name] - level * VSUPPLY) > 0.1 * VSUPPLY:
            problems.append(f"{name} at {values[name]:.3f} V, expected {level * VSUPPLY:.1f} V")
    return problems


def main():
    try:
        run = subprocess.run(["ngspice", "-b", DECK], capture_output=True, text=True, cwd=ROOT)
        text = run.stdout + run.stderr
        if run.returncode != 0:
            raise CosimError(f"ngspice exited with {run.returncode}:\n{text[-2000:]}")
        if re.search(r"^\s*Error", text, re.MULTILINE):
            raise CosimError(f"ngspice reported an error:\n{text[-2000:]}")
        values = parse_measures(text)
    except (CosimError, OSError) as error:
        print(f"cosim check: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name:12s} {value:.6g}")
    problems = judge(values)
    for problem in problems:
        print(f"cosim check: {problem}", file=sys.stderr)
    print("cosim check " + ("failed" if problems else "passed"))
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
