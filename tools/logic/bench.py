# ============================================================================
# bench.py: celer_ctrl testbench runs in Icarus
# ============================================================================
"""Compiles and runs the self-checking celer_ctrl testbench and prints its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("logic/celer_ctrl_tb.sv", "logic/celer_ctrl.sv")
TOP = "celer_ctrl_tb"

# The default count and the least one the RTL accepts
READY_COUNTS = (64, 3)

# Fewer checks than this means the sequence was cut short
MIN_CHECKS = 1000

FIELDS = ("clock_edges", "ready_rises", "checks", "check_failures", "unknown_outputs")


class BenchError(RuntimeError):
    """A testbench run that did not finish or whose output cannot be read."""


def parse_output(text):
    """Return the testbench's counters from its printed output.

    Every counter must appear exactly once as 'name N' and the run must have
    reached its end marker.
    """
    if "time limit reached" in text:
        raise BenchError("the testbench hit its simulated-time limit")
    if not any(line.strip() == "bench_done" for line in text.splitlines()):
        raise BenchError("the testbench did not reach its end")
    counters = {}
    for field in FIELDS:
        found = re.findall(rf"^{field}[ \t]+(\S+)[ \t]*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"'{field}' printed {len(found)} times, expected once")
        if not found[0].isdigit():
            raise BenchError(f"'{field}' is not a count: {found[0]!r}")
        counters[field] = int(found[0])
    if counters["checks"] < MIN_CHECKS:
        raise BenchError(f"only {counters['checks']} checks ran, expected at least {MIN_CHECKS}")
    if counters["ready_rises"] == 0:
        raise BenchError("ready never rose, so the wake-up count was not exercised")
    return counters


def run_once(folder, ready_count, root=None):
    """Compile and simulate at one READY_COUNT; return the counters."""
    root = root or ROOT
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"celer_ctrl_tb_{ready_count}.vvp"
    log = folder / f"celer_ctrl_tb_{ready_count}.log"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP,
                       f"-P{TOP}.READY_COUNT={ready_count}", "-o", str(image)]
    compile_command += [str(root / source) for source in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed at READY_COUNT {ready_count}:\n{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder)
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode} at READY_COUNT {ready_count}, "
                         f"see {log}")
    return parse_output(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")))
    args = parser.parse_args(argv)

    failures = 0
    unknown = 0
    try:
        for ready_count in READY_COUNTS:
            counters = run_once(args.out, ready_count)
            print(f"READY_COUNT {ready_count}: {counters['checks']} checks over "
                  f"{counters['clock_edges']} clock edges, ready rose {counters['ready_rises']} times, "
                  f"{counters['check_failures']} mismatches, {counters['unknown_outputs']} unknown "
                  f"output bits after reset")
            failures += counters["check_failures"]
            unknown += counters["unknown_outputs"]
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
