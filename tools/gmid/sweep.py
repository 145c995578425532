# ------------------------------------------------------------------------------
# sweep.py : ngspice DC sweeps of single kit devices
# ------------------------------------------------------------------------------
import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import GmidError, model_header


# ------------------------------------------------------------------------------
# Sweep grid
# ------------------------------------------------------------------------------
DEVICES = {
    "nfet_01v8":     {"model": "sky130_fd_pr__nfet_01v8",     "polarity": +1},
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": +1},
    "pfet_01v8":     {"model": "sky130_fd_pr__pfet_01v8",     "polarity": -1},
}

WIDTH_UM   = 5.0
LENGTHS_UM = (0.15, 0.18, 0.5, 1.0, 2.0, 4.0)
VDS_V      = (0.25, 0.6)
VGS_START  = 0.05
VGS_STOP   = 1.8
VGS_STEP   = 0.05

# Saved operating-point values, in output column order after the sweep voltage
DEVICE_VALUES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth")
COLUMNS = ("vg",) + DEVICE_VALUES

MAX_JOBS = 4

FAILURE_MARKS = (
    "error",
    "no such model",
    "could not find",
    "can't find model",
    "unknown subckt",
    "unknown model",
    "singular matrix",
    "timestep too small",
    "gmin stepping failed",
    "source stepping failed",
    "iteration limit reached",
    "fatal",
)


@dataclass(frozen=True)
class Point:
    length_um: float
    vds_v: float

    @property
    def tag(self):
        return f"l{self.length_um:g}_vds{self.vds_v:g}".replace(".", "p")


def vgs_grid(start=VGS_START, stop=VGS_STOP, step=VGS_STEP):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def diffusion(width_um):
    """Drain and source area and perimeter of a single-finger device."""
    area = 0.29 * width_um
    perimeter = 2 * (width_um + 0.29)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------
def device_vector(index, model, value):
    return f"@m.xd{index}.m{model}[{value}]"


def output_name(point):
    return f"sweep_{point.tag}.txt"


def write_deck(run_dir, device, corner, points, kit="sky130A", root=None,
               vgs_start=VGS_START, vgs_stop=VGS_STOP, vgs_step=VGS_STEP):
    if device not in DEVICES:
        raise GmidError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")
    model = DEVICES[device]["model"]
    sign = DEVICES[device]["polarity"]
    junction = diffusion(WIDTH_UM)

    lines = [f"* gm/ID sweep of {model}, corner {corner}"]
    lines.append(model_header(corner, kit, root))
    lines.append("vg g 0 0")

    for index, point in enumerate(points):
        lines.append(f"vd{index} d{index} 0 {sign * point.vds_v:g}")
        lines.append(
            f"xd{index} d{index} g 0 0 {model} l={point.length_um:g} w={WIDTH_UM:g} nf=1 "
            f"ad={junction['ad']:.4g} as={junction['as']:.4g} "
            f"pd={junction['pd']:.4g} ps={junction['ps']:.4g}")

    saved = []
    writes = []
    for index, point in enumerate(points):
        vectors = [device_vector(index, model, value) for value in DEVICE_VALUES]
        saved += vectors
        writes.append(f"wrdata {output_name(point)} " + " ".join(vectors))

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(saved),
        f"dc vg {sign * vgs_start:g} {sign * vgs_stop:g} {sign * vgs_step:g}",
        *writes,
        ".endc",
        ".end",
    ]

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("sweep_*.txt"):
        stale.unlink()
    deck = run_dir / "sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ------------------------------------------------------------------------------
# ngspice run and log check
# ------------------------------------------------------------------------------
def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise GmidError("ngspice not found on PATH")
    return path


def check_log(log_path, returncode):
    log_path = Path(log_path)
    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-10:])
        raise GmidError(f"ngspice exited with status {returncode} (log {log_path}):\n{tail}")
    # The title line echoes the deck's first line, which may hold any words
    failures = [line.strip() for line in text.splitlines()
                if not line.startswith("Circuit:")
                and any(mark in line.lower() for mark in FAILURE_MARKS)]
    if failures:
        raise GmidError(f"ngspice reported a failure in {log_path}:\n" + "\n".join(failures[:8]))


def run_deck(deck, timeout=600):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run([ngspice_path(), "-b", deck.name], cwd=deck.parent,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise GmidError(f"ngspice timed out after {timeout} s on {deck}")
    check_log(log, result.returncode)
    return log


# ------------------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------------------
def parse_wrdata(path, columns=len(COLUMNS)):
    """Read one wrdata file (single scale, vector names) into a 2-D array."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice output file {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"ngspice output file {path} is empty")

    header = lines[0].split()
    if len(header) != columns:
        raise GmidError(f"ngspice output file {path} has {len(header)} columns in its header, "
                        f"expected {columns}")
    if not lines[1:]:
        raise GmidError(f"ngspice output file {path} has a header and no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise GmidError(f"ngspice output file {path} line {number} has {len(fields)} "
                            f"fields, expected {columns}: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"ngspice output file {path} line {number} holds a non-number: "
                            f"{line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"ngspice output file {path} line {number} holds a non-finite value: "
                            f"{line.strip()!r}")
        rows.append(values)
    return np.array(rows)


def read_point(path, expected_vgs=None):
    """Magnitudes of one device's sweep, keyed by COLUMNS.

    BSIM4 reports id as a positive channel current for either polarity, so a zero or
    negative value marks a broken bias rather than a pfet.
    """
    data = parse_wrdata(path)
    values = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    values["vg"] = np.abs(values["vg"])
    values["vth"] = np.abs(values["vth"])

    if expected_vgs is not None:
        if len(values["vg"]) != len(expected_vgs) or not np.allclose(values["vg"], expected_vgs,
                                                                      atol=1e-6):
            raise GmidError(f"ngspice output file {path} does not hold the expected VGS grid "
                            f"({len(values['vg'])} rows, expected {len(expected_vgs)})")
    if np.any(values["id"] <= 0):
        bad = values["vg"][values["id"] <= 0]
        raise GmidError(f"ngspice output file {path} has zero or reversed drain current "
                        f"at VGS {', '.join(f'{v:g}' for v in bad)}")
    return values


# ------------------------------------------------------------------------------
# One device at one corner
# ------------------------------------------------------------------------------
def sweep_device(device, corner, run_dir, lengths=LENGTHS_UM, vds_values=VDS_V,
                 kit="sky130A", root=None, vgs_start=VGS_START, vgs_stop=VGS_STOP,
                 vgs_step=VGS_STEP):
    points = [Point(length, vds) for length in lengths for vds in vds_values]
    deck = write_deck(run_dir, device, corner, points, kit, root, vgs_start, vgs_stop, vgs_step)
    run_deck(deck)

    expected = vgs_grid(vgs_start, vgs_stop, vgs_step)
    return {point: read_point(Path(run_dir) / output_name(point), expected)
            for point in points}


def sweep_all(jobs, out_dir, devices, corners, kit="sky130A", root=None):
    """Run every device and corner with at most `jobs` ngspice processes at once."""
    jobs = max(1, min(int(jobs), MAX_JOBS))
    tasks = [(device, corner) for device in devices for corner in corners]
    run_root = Path(out_dir) / "run"

    def task(item):
        device, corner = item
        return item, sweep_device(device, corner, run_root / f"{device}_{corner}", kit=kit,
                                  root=root)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(task, tasks))
