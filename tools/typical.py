# ============================================================================
# typical.py: missed rows and failed benches of make typical
# ============================================================================
"""Sorts captured `signoff sim` outputs (BENCH.txt beside BENCH.status) into missed rows and failed benches."""

import re
import sys
from pathlib import Path

# a run line: bench, corner, then sweep values or the mismatch summary, then figures or the reason it gave none
RUN = re.compile(r"^(?P<bench>\S+) (?P<corner>[a-z0-9_]+)(?P<at>(?: mismatch| sample \d+| \S+=\S+)*): (?P<tail>.*)$")
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"
FIGURE = re.compile(rf"^[A-Za-z_][A-Za-z0-9_]*=({NUMBER}|{NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\))$")
ROW = re.compile(r"^row (?P<name>\S+), (?P<verdict>met|missed|not measured)\b")
CLOSING = "Not a sign-off."


def read_run(bench, text, status):
    """Return (figure lines, missed rows, problems) of one captured run."""
    figures, missed, problems = [], [], []
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        return figures, missed, ["empty output"]
    if status not in (0, 1):
        problems.append(f"signoff exited with {status}")

    for line in lines:
        row = ROW.match(line)
        run = RUN.match(line)
        if row:
            if row["verdict"] == "missed":
                missed.append(line[len("row "):])
            elif row["verdict"] == "not measured":
                problems.append(line)
        elif line.startswith(CLOSING) or line.startswith("note:"):
            continue
        elif run and run["bench"] == bench:
            pairs = run["tail"].split(", ")
            if all(FIGURE.match(pair) for pair in pairs):
                figures.append(line)
            else:
                problems.append(line)
        else:
            problems.append(f"unread line: {line}")

    if not figures:
        problems.append("no figures")
    if not lines[-1].startswith(CLOSING):
        problems.append("output ends before signoff's closing line")
    return figures, missed, problems


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m tools.typical build/typical/BENCH.txt ...", file=sys.stderr)
        return 2

    failed = 0
    missed_all = []
    for name in argv[1:]:
        path = Path(name)
        bench = path.stem
        status_path = path.with_suffix(".status")
        try:
            text = path.read_text()
            status = int(status_path.read_text().strip())
        except (OSError, ValueError) as error:
            print(f"{bench}: failed: {error}")
            failed += 1
            continue
        figures, missed, problems = read_run(bench, text, status)
        missed_all += [f"{bench}: {row}" for row in missed]
        if problems:
            failed += 1
            for problem in problems:
                print(f"{bench}: failed: {problem}")

    print(f"---- rows missed: {len(missed_all)} ----")
    for row in missed_all:
        print(row)
    print(f"---- benches failed: {failed} of {len(argv) - 1} ----")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
