# ============================================================================
# bench.py: model command bench, block runs against the transistors
# ============================================================================
"""Command bench `model`: block simulations, the model, and the transistor regulator.

Prints psrr_100k_delta_db, the model's own figures and the transistor figures they
are compared with, each labelled model, schematic or extracted. The transistor
regulator runs twice: closed (rail.sp, the row's figure) and with its amplifier
output held (rail_held.sp), which leaves the open-loop path through MP and the
cascoded diode alone. Any failed run exits 1.
"""

import csv
import json
import math
import os
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from tools.measure.wrdata import MeasureError
from tools.model import blocks, regulator
from tools.model.spice import ROOT, Runner

VREF = 0.7
ILOAD = "100u"
CLOAD = "100p"
CLOADS = ("0", "3p", "10p", "30p", "100p")
PSRR_HZ = 1e5
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A SPICE value with its scale suffix (100u, 3p, 1meg) as a float."""
    text = str(text).strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIX[suffix]
    return float(text)


def core_label(netlist):
    """extracted when the netlist carries Magic's extraction of celer_core, else schematic."""
    text = Path(netlist).read_text(errors="replace")
    if ".subckt celer_core " not in text:
        raise MeasureError(f"{netlist}: no celer_core in the netlist")
    return "extracted" if "celer_core, extracted" in text else "schematic"


def gain_instance(core_source=ROOT / "circuits" / "celer_core.spice"):
    """Name of the celer_gain instance inside celer_core, read from its schematic."""
    for line in Path(core_source).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "celer_gain":
            return words[0].lower()
    raise MeasureError(f"{core_source}: no celer_gain instance in celer_core")


def gain_nodes(netlist, level, instance):
    """Deck names of the gain stage's inner nodes x and vbx inside the core instance xcore.

    ngspice names a schematic's inner node xcore.INSTANCE.x; the extraction is flat
    and keeps the schematic's net names with / written as _, so there it is
    xcore.INSTANCE_x. A name the netlist lacks would leave the hold floating, so it
    is looked for first.
    """
    text = Path(netlist).read_text(errors="replace").lower()
    names = {}
    for net in ("x", "vbx"):
        if level == "extracted":
            inner = f"{instance}_{net}"
            found = re.search(rf"(^|\s){re.escape(inner)}(\s|$)", text, re.M)
        else:
            inner = f"{instance}.{net}"
            gain = re.search(r"^\.subckt celer_gain .*?^\.ends", text, re.M | re.S)
            found = gain and re.search(rf"(^|\s){re.escape(net)}(\s|$)", gain.group(0), re.M)
        if not found:
            raise MeasureError(f"{netlist}: no net {net} of the gain stage in the {level} core")
        names[f"{net}_node"] = f"xcore.{inner}"
    return names


# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

def simulate_blocks(runner, iload, vdd):
    """Divider, pass device, core and gain stage at one load, and the noise of divider and core."""
    divider_tables = runner.run("divider", "divider", {}, ["divider_op", "divider_noise"])
    divider = blocks.divider(divider_tables)
    divider_noise = divider_tables["divider_noise"]

    vout = VREF / divider.beta
    mp_current = iload + vout / divider.resistance
    sweep = runner.run("pass_sweep", "pass_sweep", {"sweep_start": 0.2, "sweep_stop": vdd}, ["pass_dc"])
    gate_voltage = blocks.pass_gate_voltage(sweep, mp_current)
    pass_tables = runner.run("pass", "pass", {"vgate": gate_voltage},
                             ["pass_op", "pass_gate", "pass_out", "pass_in"])
    pass_device = blocks.pass_device(pass_tables, gate_voltage)

    common = {"vref": VREF, "vout": vout, "track_current": pass_device.mt_current}
    nodes = gain_nodes(runner.netlist, core_label(runner.netlist), gain_instance())
    sweep = runner.run("core_sweep", "core_sweep",
                       dict(common, sweep_start=0.3, sweep_stop=1.3, sweep_step=0.01), ["core_dc"])
    ea_voltage = blocks.core_ea_voltage(sweep, gate_voltage)
    core_tables = runner.run("core", "core", dict(common, **nodes, ea_voltage=ea_voltage),
                             ["core_op", "core_fb", "core_out", "core_ea", "core_in", "core_track"])
    core = blocks.core(core_tables, ea_voltage)
    held = dict(common, **nodes, ea_voltage=ea_voltage, gate_voltage=core.gate_voltage,
                x_voltage=core.x_voltage, vbx_voltage=core.vbx_voltage)
    gain_tables = runner.run("gain", "gain", held, ["gain_op"] + list(blocks.GAIN_DRIVES.values()))
    gain = blocks.gain_stage(gain_tables, core.supply_current)
    core_noise = runner.run("core_noise", "core_noise", dict(common, ea_voltage=ea_voltage),
                            ["core_noise"])["core_noise"]
    return divider, pass_device, core, gain, divider_noise, core_noise


def simulate_rail(runner, iload, cload):
    """Transistor rejection against frequency at one load, closed and with ea held, and output noise."""
    tables = runner.run("rail", "rail", {"iload": iload, "cload": cload}, ["rail", "rail_noise"])
    held = runner.run("rail_held", "rail_held", {"iload": iload, "cload": cload}, ["rail_held"])["rail_held"]
    frequency = np.array(tables["rail"]["frequency"])
    if list(held["frequency"]) != list(frequency):
        raise MeasureError("the closed and held regulator sweeps differ")
    noise = (np.array(tables["rail_noise"]["frequency"]), np.array(tables["rail_noise"]["onoise_spectrum"]))
    return (frequency, -20 * np.log10(np.abs(np.array(tables["rail"]["gain"]))),
            -20 * np.log10(np.abs(np.array(held["gain"]))), noise)


def band_rms(frequency, density, band=regulator.NOISE_BAND):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise MeasureError("the noise sweep does not cover the band")
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def interpolate_db(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the transistor sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def noise_densities(divider_noise, core_noise):
    frequency = np.array(core_noise["frequency"])
    if list(divider_noise["frequency"]) != list(core_noise["frequency"]):
        raise MeasureError("the divider and core noise sweeps differ")
    return frequency, np.array(core_noise["inoise_spectrum"]), np.array(divider_noise["onoise_spectrum"])


def evaluate(folder, iload_text, cload_text, vdd, runner):
    iload, cload = spice_number(iload_text), spice_number(cload_text)
    divider, pass_device, core, gain, divider_noise, core_noise = simulate_blocks(runner, iload, vdd)
    parameters = regulator.Parameters.from_blocks(divider, pass_device, core, gain)
    level = core_label(runner.netlist)

    # model
    frequency, transistor_db, transistor_held_db, (rail_noise_frequency, rail_noise) = simulate_rail(
        runner, iload_text, cload_text)
    model_db = regulator.rejection_db(parameters, cload, frequency)
    model_held_db = regulator.rejection_db(parameters, cload, frequency, held=True)
    loop = regulator.loop_figures(regulator.loop_gain(parameters, cload))
    noise_frequency, amplifier, divider_density = noise_densities(divider_noise, core_noise)
    density, noise_rms = regulator.output_noise(parameters, cload, noise_frequency, amplifier, divider_density)
    vout = regulator.output_offset(parameters, core.offset_current, VREF)

    margins = {}
    for name in CLOADS:
        margins[name] = regulator.loop_figures(regulator.loop_gain(parameters, spice_number(name)))

    model_100k = float(regulator.rejection_db(parameters, cload, [PSRR_HZ])[0])
    transistor_100k = interpolate_db(frequency, transistor_db, PSRR_HZ)
    figures = {
        "psrr_100k_delta_db": abs(model_100k - transistor_100k),
        "model_psrr_100k_db": model_100k,
        f"{level}_psrr_100k_db": transistor_100k,
        "model_psrr_dc_db": float(regulator.rejection_db(parameters, cload, [10.0])[0]),
        f"{level}_psrr_dc_db": interpolate_db(frequency, transistor_db, 10.0),
        "model_psrr_1m_db": float(regulator.rejection_db(parameters, cload, [1e6])[0]),
        f"{level}_psrr_1m_db": interpolate_db(frequency, transistor_db, 1e6),
        "model_held_psrr_100k_db": float(regulator.rejection_db(parameters, cload, [PSRR_HZ], True)[0]),
        f"{level}_held_psrr_100k_db": interpolate_db(frequency, transistor_held_db, PSRR_HZ),
        "model_held_psrr_dc_db": float(regulator.rejection_db(parameters, cload, [10.0], held=True)[0]),
        f"{level}_held_psrr_dc_db": interpolate_db(frequency, transistor_held_db, 10.0),
        "model_loop_dc_db": loop["dc_gain_db"],
        "model_loop_100k_db": loop["loop_100k_db"],
        "model_unity_mhz": loop["unity_mhz"],
        "model_phase_margin_deg": loop["phase_margin_deg"],
        "model_noise_uv_rms": noise_rms * 1e6,
        f"{level}_noise_uv_rms": band_rms(rail_noise_frequency, rail_noise) * 1e6,
        "model_noise_100k_nv_rthz": float(np.interp(5, np.log10(noise_frequency), density)) * 1e9,
        f"{level}_noise_100k_nv_rthz": float(np.interp(5, np.log10(rail_noise_frequency), rail_noise)) * 1e9,
        "model_vout_error_mv": (vout - VREF / divider.beta) * 1e3,
    }
    worst_cload, worst_margin = regulator.worst({name: item["phase_margin_deg"] for name, item in margins.items()})
    figures["model_worst_margin_deg"] = worst_margin

    # records beside the run, read by the long records of model.mk
    folder = Path(folder)
    with open(folder / "rejection.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "model_db", f"{level}_db", "model_held_db", f"{level}_held_db"])
        for f, m, t, mh, th in zip(frequency, model_db, transistor_db, model_held_db, transistor_held_db):
            writer.writerow([f"{f:.6g}", f"{m:.4f}", f"{t:.4f}", f"{mh:.4f}", f"{th:.4f}"])
    with open(folder / "loop.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cload", "model_loop_dc_db", "model_loop_100k_db", "model_unity_mhz", "model_phase_margin_deg"])
        for name, item in margins.items():
            writer.writerow([name, f"{item['dc_gain_db']:.3f}", f"{item['loop_100k_db']:.3f}",
                             f"{item['unity_mhz']:.4g}", f"{item['phase_margin_deg']:.2f}"])
    with open(folder / "noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "model_output_v_rthz", f"{level}_output_v_rthz"])
        if list(rail_noise_frequency) != list(noise_frequency):
            raise MeasureError("the block and regulator noise sweeps differ")
        for f, d, r in zip(noise_frequency, density, rail_noise):
            writer.writerow([f"{f:.6g}", f"{d:.5g}", f"{r:.5g}"])
    record = {"level": level, "corner": os.environ.get("SIGNOFF_CORNER", ""), "iload": iload_text,
              "cload": cload_text, "figures": figures,
              "worst_margin_cload": worst_cload,
              "blocks": {"divider": asdict(divider), "pass": asdict(pass_device), "core": asdict(core),
                         "gain": asdict(gain)}}
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    return level, figures, record, parameters


def main():
    try:
        runner = Runner.from_environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
        iload = os.environ.get("SIGNOFF_ILOAD", ILOAD)
        cload = os.environ.get("SIGNOFF_CLOAD", CLOAD)
        level, figures, record, parameters = evaluate(runner.folder, iload, cload, vdd, runner)
    except (MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    core = record["blocks"]["core"]
    gain = record["blocks"]["gain"]
    passing = record["blocks"]["pass"]
    print(f"# model: block runs at {os.environ.get('SIGNOFF_CORNER', '?')}, {iload}A, {cload}F; "
          f"core {level}, divider, pass device and bias as schematics")
    diode = regulator.diode_conductance(parameters)
    print(f"# model: gm1 {core['gm1'] * 1e6:.3g} uS, C1 {core['c1'] * 1e12:.3g} pF, "
          f"gm2/y_d {gain['gm2'] / diode:.3g}, Cc {core['cc'] * 1e12:.3g} pF")
    print(f"# model: g_ds/gm_p {passing['g_ds'] / passing['gm_p']:.3g} (MP), "
          f"g_da/gm_a {gain['g_da'] / gain['gm_a']:.3g} (Ma), y_d/(gm_a + g_da) "
          f"{diode / (gain['gm_a'] + gain['g_da']):.3g}, gate per supply {regulator.gate_follow(parameters):.4g}")
    print(f"# model: vbx from the gate {gain['k_g']:.3g}, pole {1 / (2 * math.pi * gain['tau_b']) / 1e3:.3g} kHz")
    print(f"# {level}: transistor runs of celer_rail, closed and with ea held (held); "
          "model: the Python model from the block runs")
    print("# psrr_100k_delta_db: |model - " + level + "| at 100 kHz")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
