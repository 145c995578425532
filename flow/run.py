# ============================================================================
# run.py: celer_ctrl through ORFS, worst slack and violations
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "celer_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# counts the flow leaves at its end, by metrics file
VIOLATION_METRICS = {
    "5_2_route.json": [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins",
    ],
    "6_report.json": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
    ],
}
# largest gap allowed between the flow's own worst slack and the corner report
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is no number") from None
    # OpenSTA gives about 1e30 where no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{where}: {text} means no constrained path")
    return value


def read_corner_slack(path, corners=CORNERS):
    """Setup and hold slack in ns of each corner, from the report of corner_slack.tcl."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"{path}:{number}: unreadable line '{line}'")
        corner, check, text = fields
        if (corner, check) in found:
            raise FlowError(f"{path}:{number}: {corner} {check} given twice")
        found[(corner, check)] = _number(text, f"{path}:{number}")
    slack = {}
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise FlowError(f"{path}: no {check} slack at corner {corner}")
        slack[corner] = {"setup": found[(corner, "setup")], "hold": found[(corner, "hold")]}
    return slack


def worst(slack, check):
    """Lowest slack of one check over every corner, with the corner it came from."""
    if not slack:
        raise FlowError("no corners to pick from")
    corner = min(slack, key=lambda name: slack[name][check])
    return slack[corner][check], corner


def read_metrics(path, keys):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable JSON ({error})") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no metric {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path}: {key} = {value!r} is no number")
        values[key] = value
    return values


def count_drc(path):
    """Items in a KLayout DRC report database."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: unreadable ({error})") from None
    database = tree.getroot()
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database with items")
    return len(database.findall("items/item"))


def read_derates(path):
    """Early and late derates that the flow's final SDC still carries."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    derates = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"set_timing_derate\s+-(early|late)\s+(\S+)", line.strip())
        if match:
            derates[match[1]] = _number(match[2], str(path))
    for side, value in DERATE.items():
        if side not in derates:
            raise FlowError(f"{path}: no {side} derate")
        if abs(derates[side] - value) > 1e-6:
            raise FlowError(f"{path}: {side} derate {derates[side]} instead of {value}")
    return derates


# ---------------------------------------------------------------------------
# Figures from a finished run
# ---------------------------------------------------------------------------
def figures(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    reports, logs, results = work / "reports" / tail, work / "logs" / tail, work / "results" / tail

    read_derates(results / "6_final.sdc")
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")

    # The flow's own worst slack spans every corner, so it must match the pick.
    final = read_metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    for name, value in (("setup", setup), ("hold", hold)):
        own = final[f"finish__timing__{name}__ws"]
        if abs(own - value) > AGREEMENT_NS:
            raise FlowError(f"worst {name} slack {value} ns disagrees with the flow's {own} ns")

    counts = {}
    for file, keys in VIOLATION_METRICS.items():
        counts.update(read_metrics(logs / file, keys))
    counts["klayout_drc"] = count_drc(reports / "6_drc.lyrdb")
    return {
        "slack": slack,
        "setup": setup,
        "setup_corner": setup_corner,
        "hold": hold,
        "hold_corner": hold_corner,
        "counts": counts,
        "violations": int(sum(counts.values())),
    }


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------
def drc_deck(work):
    """Run-time copy of the platform's KLayout deck, cut to one thread."""
    deck = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text, replaced = re.subn(r"^threads\(\d+\)$", "threads(1)", deck.read_text(), flags=re.M)
    if replaced != 1:
        raise FlowError(f"{deck}: expected one threads() line, found {replaced}")
    copy = work / "drc_one_thread.lydrc"
    copy.write_text(text)
    return copy


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if not (ROOT / "logic" / f"{DESIGN}.sv").is_file():
        raise FlowError(f"logic/{DESIGN}.sv is missing")

    # Every run starts empty, because make would keep stale stages.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    make = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
    ]
    steps = [
        ("finish", make + ["finish"]),
        ("drc", make + [f"KLAYOUT_DRC_FILE={drc_deck(work)}", "drc"]),
    ]
    log_path = work / "flow.log"
    with log_path.open("w") as log:
        for step, command in steps:
            log.write(f"---- {' '.join(command)}\n")
            log.flush()
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise FlowError(f"make {step} exited with {done.returncode}, see {log_path}")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    try:
        run_flow(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, values in found["slack"].items():
        print(f"# {corner:5s} setup {values['setup']:9.4f} ns  hold {values['hold']:9.4f} ns")
    for name, count in found["counts"].items():
        print(f"# {name} {count}")
    print(f"# worst setup at {found['setup_corner']}, worst hold at {found['hold_corner']}")
    print(f"setup_slack_ns = {found['setup']:.4f}")
    print(f"hold_slack_ns = {found['hold']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
