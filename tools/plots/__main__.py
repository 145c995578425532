# ============================================================================
# __main__.py: datasheet plots from single-bench runs
# ============================================================================
"""Runs the benches behind the datasheet's curves at tt and draws them."""

import argparse
import cmath
import csv
import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tools.measure import loop as loop_measure
from tools.measure.wrdata import MeasureError, read_table

CONFIG = "signoff/celer_rail.toml"
IMAGES = Path("doc/images")
SIZE = (6.0, 3.6)


def run(bench, out, points=()):
    """One bench at tt through signoff; return the folder of its single run."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", str(out)]
    for point in points:
        command += ["--at", point]
    result = subprocess.run(command, capture_output=True, text=True)
    folders = [path.parent for path in (out / "spec" / bench).glob("*/run.log")]
    if len(folders) != 1:
        raise MeasureError(f"{bench}: expected one run folder, found {len(folders)}\n"
                           f"{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return folders[0]


def save(figure, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {IMAGES / name}")


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def loop_gain(work):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for iload, cload in (("0", "100p"), ("100u", "100p"), ("5m", "100p"), ("100u", "0")):
        folder = run("stability", work / f"stability_{iload}_{cload}", [f"iload={iload}", f"cload={cload}"])
        table = read_table(folder / "loop.dat", complex_vectors=True)
        frequency = table["frequency"]
        loop = [loop_measure.return_ratio(tv, ti) for tv, ti in zip(table["tv"], table["ti"])]
        label = f"{iload}A, {cload}F"
        gain_axis.semilogx(frequency, [20 * math.log10(abs(value)) for value in loop], label=label)
        phase_axis.semilogx(frequency, [math.degrees(cmath.phase(value)) for value in loop], label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("|T| (dB)")
    gain_axis.set_ylim(-40, 80)
    gain_axis.legend(fontsize=8)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Loop gain at the gate wire, tt (extracted core)")
    save(figure, "loop_gain.png")


def load_step(work):
    table = read_table(run("load_step", work / "load_step") / "tran.dat")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([t * 1e6 for t in table["time"]], table["v(vout)"])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Load step 100 uA to 5 mA and back, 100 pF, tt (extracted core)")
    save(figure, "load_step.png")


def start_and_wake(work):
    startup = read_table(run("startup", work / "startup", ["iload=0"]) / "tran.dat")
    wakeup = read_table(run("wakeup", work / "wakeup", ["iload=0"]) / "tran.dat")
    figure, (start_axis, wake_axis) = plt.subplots(2, 1, figsize=(6.0, 5.0))
    start_axis.plot([t * 1e6 for t in startup["time"]], startup["v(vout)"])
    start_axis.set_ylabel("vout (V)")
    start_axis.set_title("Start-up on a 10 us ramp, no load, tt (extracted core)")
    wake_axis.plot([t * 1e6 for t in wakeup["time"]], wakeup["v(vout)"], label="vout")
    wake_axis.plot([t * 1e6 for t in wakeup["time"]], wakeup["v(ready)"], label="ready")
    wake_axis.set_xlabel("time (us)")
    wake_axis.set_ylabel("V")
    wake_axis.legend(fontsize=8)
    wake_axis.set_title("Wake-up from enable at 10 us, no load, tt (extracted core)")
    save(figure, "start_and_wake.png")


def rejection(csv_path):
    """Rejection against frequency at 100 uA, 100 pF: model and transistors."""
    if not csv_path.is_file():
        raise MeasureError(f"{csv_path}: no such file (make model-records writes it)")
    with csv_path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise MeasureError(f"{csv_path}: no rows")
    figure, axis = plt.subplots(figsize=SIZE)
    frequency = [float(row["frequency_hz"]) for row in rows]
    for column, label in (("model_db", "model"), ("extracted_db", "transistors (extracted core)")):
        axis.semilogx(frequency, [float(row[column]) for row in rows], label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.set_title("Supply rejection at 100 uA, 100 pF, tt")
    axis.legend(fontsize=8)
    save(figure, "psrr.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.plots")
    parser.add_argument("--work", default="build/plots")
    parser.add_argument("--psrr-csv", default="build/model/tables/psrr_100u_tt.csv")
    args = parser.parse_args(argv)
    work = Path(args.work)
    try:
        rejection(Path(args.psrr_csv))
        loop_gain(work)
        load_step(work)
        start_and_wake(work)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
