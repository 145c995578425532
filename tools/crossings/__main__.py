# ============================================================================
# __main__.py: shortest bench of each block at the crossings
# ============================================================================
"""Runs each block's shortest bench once at the crossing corners and lists signoff's verdicts."""

import argparse
import subprocess
import sys
from pathlib import Path

CONFIG = "tools/crossings/crossings.toml"
CORNERS = "ss_cold_rc_low,ss_cold_rc_low_1v65,ff_hot_rc_high"

# bench and its points; rows without points use their own
RUNS = [
    ("bias_start", []),
    ("regulation", []),
    ("stability", ["--at", "iload=0,100u,5m", "--at", "cload=0,100p"]),
    ("startup", []),
    ("psrr", []),
    ("line_step", []),
]


def run_bench(bench, points, base, out, jobs):
    """Run one bench; return (exit status, signoff's row lines or its last line)."""
    command = ["signoff", "sim", CONFIG, "-D", f"base={base}", bench, "--corner", CORNERS,
               "--samples", "0", "-j", str(jobs), "--out", str(out / bench), *points]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return 127, [f"cannot start signoff: {error}"]
    text = result.stdout + result.stderr
    (out / f"{bench}.log").write_text(" ".join(command) + "\n\n" + text)
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    if not rows:
        lines = [line for line in text.splitlines() if line.strip()]
        rows = [lines[-1] if lines else "no output"]
    return result.returncode, rows


def summary(results):
    lines = []
    for bench, status, rows in results:
        verdict = "every row met" if status == 0 else f"FAILED, signoff sim exit {status}"
        lines.append(f"{bench}: {verdict}")
        lines += [f"    {row}" for row in rows]
    failed = sum(1 for _, status, _ in results if status != 0)
    lines.append(f"{failed} of {len(results)} benches failed at {CORNERS}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.crossings")
    parser.add_argument("--base", default="signoff/celer_rail.toml", help="configuration the crossings extend")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", dest="jobs", type=int, default=2)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results = []
    for bench, points in RUNS:
        status, rows = run_bench(bench, points, args.base, out, args.jobs)
        results.append((bench, status, rows))

    text = summary(results)
    (out / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if all(status == 0 for _, status, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
