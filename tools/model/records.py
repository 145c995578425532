# ============================================================================
# records.py: long model records gathered from signoff sim runs
# ============================================================================
"""Gathers the model bench's runs at several loads into tables under build/model.

    python3 -m tools.model.records RUNS OUT

RUNS is the --out folder of `signoff sim CONFIG model --at iload=...`. Every load in
LOADS must have a complete run; a missing one is written into the summary and the
command exits 1 after writing what it has.
"""

import csv
import json
import sys
from pathlib import Path

from tools.measure.wrdata import MeasureError
from tools.model.bench import spice_number
from tools.model.regulator import worst

LOADS = ("0", "100u", "1m", "5m")
PLOT_LOAD = "100u"


def load_name(text):
    """The entry of LOADS that a printed load stands for (signoff writes 0 as 0.0)."""
    for name in LOADS:
        if spice_number(name) == spice_number(text):
            return name
    return str(text)


def find_runs(runs):
    """{(corner, iload): folder} of every run that left model.json."""
    found = {}
    for record in sorted(Path(runs).rglob("model.json")):
        data = json.loads(record.read_text())
        # signoff names the folder CORNER_iload_LOAD, and corner names hold _ too (ss_cold)
        corner = data.get("corner") or record.parent.name.split("_iload")[0]
        found[(corner, load_name(data["iload"]))] = record.parent
    return found


def read_rejection(folder):
    with open(folder / "rejection.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise MeasureError(f"{folder}/rejection.csv: no data")
    return rows[0], rows[1:]


def gather(runs, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    found = find_runs(runs)
    corners = sorted({corner for corner, _ in found})
    missing = [(corner, load) for corner in corners or ["tt"] for load in LOADS if (corner, load) not in found]

    summary_rows = []
    loop_rows = []
    noise_columns = {}
    for (corner, load), folder in sorted(found.items()):
        data = json.loads((folder / "model.json").read_text())
        figures, level = data["figures"], data["level"]
        header, rows = read_rejection(folder)
        with open(out / f"rejection_{corner}_{load}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(rows)
        if load == PLOT_LOAD:
            with open(out / f"psrr_{load}_{corner}.csv", "w", newline="") as handle:
                handle.write(f"# model and {level} supply rejection at {load}A, {data['cload']}F, "
                             f"corner {corner}, written by tools.model.records\n")
                writer = csv.writer(handle)
                writer.writerow(header)
                writer.writerows(rows)
        summary_rows.append((corner, load, level, figures))
        with open(folder / "loop.csv", newline="") as handle:
            for row in list(csv.reader(handle))[1:]:
                loop_rows.append([corner, load] + row)
        with open(folder / "noise.csv", newline="") as handle:
            noise_columns[(corner, load)] = list(csv.reader(handle))[1:]

    with open(out / "loop.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "iload", "cload", "model_loop_dc_db", "model_loop_100k_db",
                         "model_unity_mhz", "model_phase_margin_deg"])
        writer.writerows(loop_rows)
    with open(out / "noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        keys = sorted(noise_columns)
        writer.writerow(["frequency_hz"] + [f"model_{corner}_{load}_v_rthz" for corner, load in keys])
        if keys:
            for index, row in enumerate(noise_columns[keys[0]]):
                writer.writerow([row[0]] + [noise_columns[key][index][1] for key in keys])

    lines = ["# Model records", "",
             "| corner | load | model psrr 100 kHz (dB) | transistor psrr 100 kHz (dB) | level | "
             "model margin at 100 pF (deg) | model noise 10 Hz-100 kHz (uV rms) | "
             "transistor noise 10 Hz-100 kHz (uV rms) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, load, level, figures in summary_rows:
        lines.append(f"| {corner} | {load} | {figures['model_psrr_100k_db']:.2f} | "
                     f"{figures[level + '_psrr_100k_db']:.2f} | {level} | "
                     f"{figures['model_phase_margin_deg']:.1f} | {figures['model_noise_uv_rms']:.0f} | "
                     f"{figures[level + '_noise_uv_rms']:.0f} |")
    if summary_rows:
        model_key, model_low = worst({f"{c} {l}": f["model_psrr_100k_db"] for c, l, _, f in summary_rows})
        level_key, level_low = worst({f"{c} {l}": f[v + "_psrr_100k_db"] for c, l, v, f in summary_rows})
        delta_key, delta_high = worst({f"{c} {l}": f["psrr_100k_delta_db"] for c, l, _, f in summary_rows},
                                      lowest=False)
        lines += ["", f"Lowest model rejection at 100 kHz: {model_low:.2f} dB ({model_key}).",
                  f"Lowest transistor rejection at 100 kHz: {level_low:.2f} dB ({level_key}).",
                  f"Largest model-transistor difference at 100 kHz: {delta_high:.2f} dB ({delta_key})."]
    for corner, load in missing:
        lines.append(f"MISSING: no complete model run at {corner}, {load}A")
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if summary_rows and not missing else 1


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tools.model.records RUNS OUT", file=sys.stderr)
        return 2
    try:
        return gather(argv[1], argv[2])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
