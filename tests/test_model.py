# ============================================================================
# test_model.py: model equations, block figures and run checks
# ============================================================================

import math
import os
import stat
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest

from tools.measure.wrdata import MeasureError, read_table
from tools.model import bench, blocks, regulator, spice

CASES = Path(__file__).parent / "cases" / "model"


# ---------------------------------------------------------------------------
# A loop with one pole
# ---------------------------------------------------------------------------

# Every capacitance but C1 is zero, Cc is zero and nothing couples the supply
# into the amplifier, so T(s) = A/(1 + s/wp) with A = gm1*beta*gm2*gm_p/(g_ea*gm_a*(g_ds + g_div))
# and wp = g_ea/C1. Ma and Mc have no output conductance, so Mc passes Ma's
# current whatever vbx does and the diode is exactly gm_a.
SINGLE = regulator.Parameters(
    beta=0.5, g_div=1e-5, gm_p=2e-3, g_ds=1e-4, gm_t=0.0, c_gate_pass=0.0, c_gs=0.0, c_gd=0.0,
    c_dg=0.0, c_db=0.0, gm1=2e-5, g_ea=4e-8, c1=20e-12, cc=0.0, nodea_pole=1e7, c_core_out=0.0,
    g_ea_vin=0.0, c_ea_vin=0.0, track_gain=0.0, gm2=1.5e-3, gm_a=1e-3, g_da=0.0, gm_c=1e-3, g_dc=0.0,
    g_g=0.0, c_gate_core=0.0, c_gate_vin=0.0, c_x=0.0, c_xg=0.0, c_gx=0.0, c_xv=0.0, tau_b=1e-5,
    k_g=1.0, k_e=0.0, k_v=0.0)
SINGLE_GAIN = 2e-5 * 0.5 * 1.5e-3 * 2e-3 / (4e-8 * 1e-3 * 1.1e-4)
SINGLE_POLE_HZ = 4e-8 / (2 * math.pi * 20e-12)


def single_pole(gain, pole_hz):
    return lambda f: gain / (1 + 1j * f / pole_hz)


def agrees(system, reference, frequency):
    values = regulator.response(system, frequency)
    expected = np.array([reference(f) for f in frequency])
    return np.allclose(values, expected, rtol=1e-6, atol=0)


FREQUENCY = np.logspace(0, 8, 33)


def test_single_pole_loop_comes_back_exactly():
    loop = regulator.loop_gain(SINGLE, 0.0)
    assert agrees(loop, single_pole(SINGLE_GAIN, SINGLE_POLE_HZ), FREQUENCY)
    poles = control.poles(control.minreal(loop, verbose=False))
    assert len(poles) == 1
    assert -poles[0].real / (2 * math.pi) == pytest.approx(SINGLE_POLE_HZ, rel=1e-9)
    assert float(np.real(control.dcgain(loop))) == pytest.approx(SINGLE_GAIN, rel=1e-9)


def test_single_pole_loop_catches_pole_off_by_two():
    loop = regulator.loop_gain(SINGLE, 0.0)
    assert not agrees(loop, single_pole(SINGLE_GAIN, 2 * SINGLE_POLE_HZ), FREQUENCY)
    assert not agrees(loop, single_pole(SINGLE_GAIN, SINGLE_POLE_HZ / 2), FREQUENCY)
    doubled = regulator.loop_gain(replace(SINGLE, c1=2 * SINGLE.c1), 0.0)
    assert not agrees(doubled, single_pole(SINGLE_GAIN, SINGLE_POLE_HZ), FREQUENCY)


def test_single_pole_loop_catches_wrong_sign():
    loop = regulator.loop_gain(SINGLE, 0.0)
    assert not agrees(loop, single_pole(-SINGLE_GAIN, SINGLE_POLE_HZ), FREQUENCY)
    figures = regulator.loop_figures(loop)
    assert figures["dc_sign"] == 1
    flipped = regulator.loop_figures(regulator.loop_gain(replace(SINGLE, gm1=-SINGLE.gm1), 0.0))
    assert flipped["dc_sign"] == -1


def test_single_pole_margin_and_crossing():
    figures = regulator.loop_figures(regulator.loop_gain(SINGLE, 0.0))
    unity = SINGLE_POLE_HZ * math.sqrt(SINGLE_GAIN ** 2 - 1)
    assert figures["unity_mhz"] * 1e6 == pytest.approx(unity, rel=0.01)
    expected = 180 - math.degrees(math.atan(unity / SINGLE_POLE_HZ))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(SINGLE_GAIN), abs=1e-6)


def test_single_pole_rejection_is_open_loop_path_over_one_plus_t():
    # the gate follows vin exactly, so MP passes only g_ds/(g_ds + g_div) of the ripple
    path = SINGLE.g_ds / (SINGLE.g_ds + SINGLE.g_div)
    loop = single_pole(SINGLE_GAIN, SINGLE_POLE_HZ)
    expected = [-20 * math.log10(abs(path / (1 + loop(f)))) for f in FREQUENCY]
    assert regulator.rejection_db(SINGLE, 0.0, FREQUENCY) == pytest.approx(expected, abs=1e-6)


def test_held_loop_leaves_the_open_loop_path():
    # ea held: the plain diode follows vin, so only MP's gds passes, g_ds/(g_ds + g_div)
    path = SINGLE.g_ds / (SINGLE.g_ds + SINGLE.g_div)
    assert regulator.rejection_db(SINGLE, 0.0, [1.0, 1e5], held=True) == pytest.approx(
        [-20 * math.log10(path)] * 2, abs=1e-9)


def test_load_capacitor_adds_output_pole():
    loop = regulator.loop_gain(replace(SINGLE, g_div=1e-5), 100e-12)
    output_pole = (SINGLE.g_ds + SINGLE.g_div) / (2 * math.pi * 100e-12)
    reference = lambda f: single_pole(SINGLE_GAIN, SINGLE_POLE_HZ)(f) / (1 + 1j * f / output_pole)
    assert agrees(loop, reference, FREQUENCY)


def test_noise_gain_is_inverse_beta_inside_the_loop():
    gain = regulator.response(regulator.noise_gain(SINGLE, 0.0), [1.0])[0]
    loop = single_pole(SINGLE_GAIN, SINGLE_POLE_HZ)(1.0)
    assert gain == pytest.approx(-(1 / SINGLE.beta) * loop / (1 + loop), rel=1e-6)


def test_output_offset():
    assert regulator.output_offset(SINGLE, 2e-9, 0.7) == pytest.approx((0.7 + 1e-4) / 0.5)
    assert regulator.output_offset(SINGLE, -2e-9, 0.7) == pytest.approx((0.7 - 1e-4) / 0.5)


# ---------------------------------------------------------------------------
# Worst-case pickers
# ---------------------------------------------------------------------------

def test_worst_lowest_in_both_orders():
    assert regulator.worst({"100u": 22.4, "5m": 35.1}) == ("100u", 22.4)
    assert regulator.worst({"5m": 35.1, "100u": 22.4}) == ("100u", 22.4)


def test_worst_highest_in_both_orders():
    assert regulator.worst({"0": 1.5, "1m": 3.0}, lowest=False) == ("1m", 3.0)
    assert regulator.worst({"1m": 3.0, "0": 1.5}, lowest=False) == ("1m", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        regulator.worst({})


def test_crossing_in_both_directions():
    scale = [1.0, 1.1, 1.2]
    assert blocks.crossing(scale, [4e-4, 1.2e-4, 2e-5], 1.6e-4) == pytest.approx(1.0 + 0.1 * 2.4 / 2.8)
    assert blocks.crossing(scale, [2e-5, 1.2e-4, 4e-4], 1.6e-4) == pytest.approx(1.1 + 0.1 * 0.4 / 2.8)
    with pytest.raises(MeasureError):
        blocks.crossing(scale, [2e-5, 1.2e-4, 4e-4], 1e-3)


def test_pass_gate_voltage_from_case():
    table = read_table(CASES / "pass_dc.dat")
    assert blocks.pass_gate_voltage({"pass_dc": table}, 1.2e-4) == pytest.approx(1.1)


# ---------------------------------------------------------------------------
# Block figures with known answers
# ---------------------------------------------------------------------------

def ac_table(**responses):
    frequency = [blocks.LOW_HZ, blocks.SPOT_HZ, blocks.CC_HZ]
    table = {"frequency": frequency}
    for name, function in responses.items():
        table[name] = [function(2j * math.pi * f) for f in frequency]
    return table


def test_cc_path_comes_back_exactly():
    cc, pole = 3.9e-12, 2e7
    path = lambda s: -s * cc * pole / (s + pole)
    tables = {
        "core_op": {"vin": [1.8], "gate_voltage": [1.1], "ea_current": [3e-9], "supply_current": [9e-5],
                    "x_voltage": [1.66], "vbx_voltage": [0.88]},
        "core_fb": ac_table(ea_current=lambda s: -2.2e-5 + 0 * s),
        "core_out": ac_table(ea_current=path, out_current=lambda s: -s * 4e-12),
        "core_ea": ac_table(ea_current=lambda s: -(3e-8 + s * 17e-12)),
        "core_in": ac_table(ea_current=lambda s: 2e-10 + s * 0.5e-12),
        "core_track": ac_table(ea_current=lambda s: 1e-4 + 0 * s),
    }
    core = blocks.core(tables, 0.58)
    assert core.cc == pytest.approx(cc, rel=1e-9)
    assert core.nodea_pole == pytest.approx(pole, rel=1e-9)
    assert core.gm1 == pytest.approx(2.2e-5)
    assert core.c1 == pytest.approx(17e-12)
    assert core.c_out == pytest.approx(4e-12)
    assert core.c_ea_vin == pytest.approx(0.5e-12)
    assert (core.gate_voltage, core.x_voltage, core.vbx_voltage) == pytest.approx((1.1, 1.66, 0.88))

    # the Cc current with the other sign is a broken run, never a negative Cc
    tables["core_out"] = ac_table(ea_current=lambda s: -path(s), out_current=lambda s: -s * 4e-12)
    with pytest.raises(MeasureError):
        blocks.core(tables, 0.58)


def test_pass_device_figures_and_sign():
    tables = {
        "pass_op": {"vin": [1.8], "mp_current": [1.14e-4], "mt_current": [1.4e-6]},
        "pass_gate": ac_table(out_current=lambda s: -1.76e-3 + s * 0.28e-12,
                              gate_current=lambda s: -s * 1.1e-12, track_current=lambda s: -2.2e-5 + 0 * s),
        "pass_out": ac_table(out_current=lambda s: -(1e-4 + s * 0.43e-12), gate_current=lambda s: s * 0.3e-12),
        "pass_in": ac_table(out_current=lambda s: 1.86e-3 + s * 0.15e-12, gate_current=lambda s: s * 1e-12),
    }
    device = blocks.pass_device(tables, 1.1)
    assert (device.gm_p, device.g_ds, device.gm_t) == pytest.approx((1.76e-3, 1e-4, 2.2e-5))
    assert (device.c_gate, device.c_gs, device.c_gd, device.c_dg, device.c_db) == pytest.approx(
        (1.1e-12, 1e-12, 0.28e-12, 0.3e-12, 0.15e-12))
    tables["pass_gate"]["out_current"] = [-value for value in tables["pass_gate"]["out_current"]]
    with pytest.raises(MeasureError):
        blocks.pass_device(tables, 1.1)


def test_missing_frequency_point_fails():
    table = {"frequency": [10.0, 20.0], "ea_current": [1j, 2j]}
    with pytest.raises(MeasureError):
        blocks.at_frequency(table, "ea_current", blocks.SPOT_HZ)
    with pytest.raises(MeasureError):
        blocks.at_frequency(table, "gate_voltage", 10.0)


# ---------------------------------------------------------------------------
# Cascoded diode: Ma under Mc, vbx filtered from the gate
# ---------------------------------------------------------------------------

# The loop is off (gm1 = 0 and nothing feeds ea), so the gain stage alone sets
# the gate against the supply. Ma's gds is a tenth of its gm, Mc is ideal
# (g_dc = 0), and vbx is quiet (k_g = 0) unless a test lets it follow the gate.
CASCODE = replace(SINGLE, gm1=0.0, gm_a=1e-3, g_da=1e-4, gm_c=1e-3, g_dc=0.0, k_g=0.0, tau_b=1e-5)


def gate_per_supply(p, frequency):
    return regulator.response(regulator.supply_gain(p, 0.0, node="gate"), frequency)


def test_cascoded_diode_conductance():
    # x takes gm_a/(g_da + gm_c) of the gate, and Mc passes gm_c of that
    assert regulator.diode_conductance(CASCODE) == pytest.approx(1e-3 * 1e-3 / 1.1e-3, rel=1e-12)
    assert regulator.diode_conductance(replace(CASCODE, g_da=0.0)) == pytest.approx(1e-3, rel=1e-12)
    # with Mc's own gds: g_dc + (gm_c + g_dc)(gm_a - g_dc)/(g_da + gm_c + g_dc)
    leaky = replace(CASCODE, g_dc=5e-5)
    assert regulator.diode_conductance(leaky) == pytest.approx(5e-5 + 1.05e-3 * 0.95e-3 / 1.15e-3, rel=1e-12)


def test_cascoded_diode_sets_the_loop_gain():
    # vbx quiet at every frequency: the DC loop gain divides by the cascoded diode, not by gm_a
    p = replace(SINGLE, g_da=1e-4, k_g=0.0)
    expected = SINGLE_GAIN * SINGLE.gm_a / (1e-3 * 1e-3 / 1.1e-3)
    assert float(np.real(control.dcgain(regulator.loop_gain(p, 0.0)))) == pytest.approx(expected, rel=1e-9)


def test_gate_follows_supply_by_one_plus_gds_over_gm():
    # x quiet, so Ma's source-drain voltage carries the ripple: g/v = 1 + g_da/gm_a
    assert gate_per_supply(CASCODE, [1.0, 1e5]) == pytest.approx([1.1, 1.1], rel=1e-9)
    assert regulator.gate_follow(CASCODE) == pytest.approx(1.1, rel=1e-12)
    # Mc's gds and the gate's other conductance enter as the formula says
    other = replace(CASCODE, g_dc=5e-5, g_g=2e-5)
    follow = 1.1e-3 / (0.95e-3 + 1.15e-3 * 7e-5 / 1.05e-3)
    assert regulator.gate_follow(other) == pytest.approx(follow, rel=1e-12)
    assert gate_per_supply(other, [1.0])[0] == pytest.approx(follow, rel=1e-9)


def test_vbx_filter_pole():
    # vbx follows the gate below 1/tau_b: g/v = (gm_a + g_da)(1 + s tau)/(gm_a (1 + s tau) + g_da),
    # 1 at DC, 1 + g_da/gm_a above, with its pole at (1 + g_da/gm_a)/tau and its zero at 1/tau
    p = replace(CASCODE, k_g=1.0)
    tau = p.tau_b
    expected = lambda f: 1.1e-3 * (1 + 2j * math.pi * f * tau) / (1e-3 * (1 + 2j * math.pi * f * tau) + 1e-4)
    assert gate_per_supply(p, FREQUENCY) == pytest.approx([expected(f) for f in FREQUENCY], rel=1e-9)
    system = control.minreal(regulator.supply_gain(p, 0.0, node="gate"), verbose=False)
    assert sorted(-control.poles(system).real) == pytest.approx([1.1 / tau], rel=1e-9)
    assert sorted(-control.zeros(system).real) == pytest.approx([1 / tau], rel=1e-9)
    doubled = replace(p, tau_b=2 * tau)
    assert gate_per_supply(doubled, [1e4])[0] != pytest.approx(expected(1e4), rel=1e-3)


def test_matched_gds_cancels_pass_device_ripple():
    # g_da/gm_a = g_ds/gm_p: the gate's extra ripple cancels MP's gds current
    p = replace(CASCODE, gm_p=2e-3, g_ds=2e-4)
    assert np.abs(regulator.response(regulator.supply_gain(p, 0.0), FREQUENCY)) == pytest.approx(
        np.zeros(len(FREQUENCY)), abs=1e-9)
    # a sign swap in the x row would double MP's ripple instead
    assert regulator.gate_follow(p) > 1
    # with vbx following the gate at DC, the diode is plain and MP's gds passes ripple again
    following = replace(p, k_g=1.0)
    dc = regulator.response(regulator.supply_gain(following, 0.0), [1e-3])[0]
    assert dc == pytest.approx(2e-4 / (2e-4 + 1e-5), rel=1e-6)


def gain_tables(gm2=9e-4, gm_a=7e-4, g_da=5e-5, gm_c=6e-4, g_dc=3e-5, g_g=4e-6, c_gate=1e-12, c_gv=0.5e-12,
                c_x=0.4e-12, c_xg=0.2e-12, c_gx=0.05e-12, c_xv=0.1e-12, g_b=4e-7, c_b=5e-12,
                k_g=0.99, k_e=-0.05, k_v=-0.03):
    """gain.sp tables of a known gain stage; each holds i(source) = -y."""
    y = {
        "v": {"g": lambda s: -s * c_gv, "x": lambda s: -(gm_a + g_da) - s * c_xv, "b": lambda s: -k_v * g_b},
        "e": {"g": lambda s: gm2 + 0 * s, "x": lambda s: 0 * s, "b": lambda s: -k_e * g_b},
        "g": {"g": lambda s: g_dc + g_g + s * c_gate, "x": lambda s: gm_a - g_dc - s * c_xg,
              "b": lambda s: -k_g * g_b},
        "x": {"g": lambda s: -(gm_c + g_dc) - s * c_gx, "x": lambda s: g_da + gm_c + g_dc + s * c_x,
              "b": lambda s: 0 * s},
        "b": {"g": lambda s: gm_c + 0 * s, "x": lambda s: -gm_c + 0 * s, "b": lambda s: g_b + s * c_b},
    }
    tables = {"gain_op": {"vin": [1.8], "gate_current": [1e-10], "x_current": [-2e-10], "vbx_current": [0.0]}}
    for drive, table in blocks.GAIN_DRIVES.items():
        tables[table] = ac_table(**{blocks.GAIN_NODES[node]: (lambda s, f=y[drive][node]: -f(s))
                                    for node in ("g", "x", "b")})
    return tables


def test_gain_stage_figures_come_back_exactly():
    gain = blocks.gain_stage(gain_tables(), 6e-5)
    assert (gain.gm2, gain.gm_a, gain.g_da, gain.gm_c, gain.g_dc, gain.g_g) == pytest.approx(
        (9e-4, 7e-4, 5e-5, 6e-4, 3e-5, 4e-6), rel=1e-9)
    assert (gain.c_gate, gain.c_gate_vin, gain.c_x, gain.c_xg, gain.c_gx, gain.c_xv) == pytest.approx(
        (1e-12, 0.5e-12, 0.4e-12, 0.2e-12, 0.05e-12, 0.1e-12), rel=1e-9)
    assert (gain.g_b, gain.tau_b) == pytest.approx((4e-7, 5e-12 / 4e-7), rel=1e-9)
    assert (gain.k_g, gain.k_e, gain.k_v) == pytest.approx((0.99, -0.05, -0.03), rel=1e-9)


def test_gain_stage_sign_swap_and_moved_operating_point_fail():
    swapped = gain_tables()
    swapped["gain_vbx"]["x_current"] = [-value for value in swapped["gain_vbx"]["x_current"]]
    with pytest.raises(MeasureError):
        blocks.gain_stage(swapped, 6e-5)
    moved = gain_tables()
    moved["gain_op"]["x_current"] = [1e-6]
    with pytest.raises(MeasureError):
        blocks.gain_stage(moved, 6e-5)


def test_gain_instance_and_inner_nodes(tmp_path):
    assert bench.gain_instance() == "xgain"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt celer_gain vin vss in gate nb pd\nxma1 x gate vin vin p\nxmc gate vbx x x p\n"
                       ".ends celer_gain\n.subckt celer_core vin\n.ends\n")
    assert bench.gain_nodes(netlist, "schematic", "xgain") == {
        "x_node": "xcore.xgain.x", "vbx_node": "xcore.xgain.vbx"}
    netlist.write_text("* celer_core, extracted\n.subckt celer_core vin\nX0 xgain_x gate vin vin p\n"
                       "X1 gate xgain_vbx xgain_x xgain_x p\n.ends\n")
    assert bench.gain_nodes(netlist, "extracted", "xgain") == {
        "x_node": "xcore.xgain_x", "vbx_node": "xcore.xgain_vbx"}
    netlist.write_text("* celer_core, extracted\n.subckt celer_core vin\nX0 xgain_x gate vin vin p\n.ends\n")
    with pytest.raises(MeasureError):
        bench.gain_nodes(netlist, "extracted", "xgain")


# ---------------------------------------------------------------------------
# Logs, tables and runs that must fail
# ---------------------------------------------------------------------------

def test_good_log_passes():
    spice.check_ngspice_log(CASES / "good.log")


def test_error_log_fails():
    with pytest.raises(MeasureError):
        spice.check_ngspice_log(CASES / "error.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.check_ngspice_log(tmp_path / "run.log")


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled.dat", complex_vectors=spice.is_complex(CASES / "garbled.dat"))


def fake_ngspice(folder, body):
    """An ngspice stand-in on PATH that runs body in the deck's folder."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return str(tool.parent)


def runner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n.subckt celer_core a b\n.ends\n")
    return spice.Runner(tmp_path / "run", header, netlist)


@pytest.mark.parametrize("body", [
    "echo 'Note: Simulation executed from .control section'",
    "cp '{cases}/garbled.dat' divider_op.dat; echo done",
    "cat '{cases}/error.log'; cp '{cases}/pass_dc.dat' divider_op.dat",
    "echo 'No. of Data Rows : 1'; exit 1",
])
def test_failed_or_garbled_run_fails(tmp_path, monkeypatch, body):
    path = fake_ngspice(tmp_path, body.format(cases=CASES))
    monkeypatch.setenv("PATH", path + os.pathsep + os.environ["PATH"])
    with pytest.raises(MeasureError):
        runner(tmp_path).run("divider", "divider", {}, ["divider_op"])


def test_good_run_is_read(tmp_path, monkeypatch):
    path = fake_ngspice(tmp_path, f"cp '{CASES}/pass_dc.dat' divider_op.dat; cat '{CASES}/good.log'")
    monkeypatch.setenv("PATH", path + os.pathsep + os.environ["PATH"])
    tables = runner(tmp_path).run("divider", "divider", {}, ["divider_op"])
    assert tables["divider_op"]["mp_current"][1] == pytest.approx(1.2e-4)


def test_stale_table_is_never_read(tmp_path, monkeypatch):
    run = runner(tmp_path)
    path = fake_ngspice(tmp_path, f"cp '{CASES}/pass_dc.dat' divider_op.dat; cat '{CASES}/good.log'")
    monkeypatch.setenv("PATH", path + os.pathsep + os.environ["PATH"])
    run.run("divider", "divider", {}, ["divider_op"])
    (tmp_path / "bin" / "ngspice").write_text(f"#!/bin/sh\ncat '{CASES}/good.log'\n")
    with pytest.raises(MeasureError):
        run.run("divider", "divider", {}, ["divider_op"])


def test_missing_template_field_fails(tmp_path):
    with pytest.raises(MeasureError):
        runner(tmp_path).render("pass", tmp_path, {})


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not started by signoff" in capsys.readouterr().err


def test_spice_numbers():
    assert bench.spice_number("100u") == pytest.approx(1e-4)
    assert bench.spice_number("3p") == pytest.approx(3e-12)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("0") == 0.0
    with pytest.raises(ValueError):
        bench.spice_number("lots")


def test_core_label(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* celer_core, extracted by Magic\n.subckt celer_core vin\n.ends\n")
    assert bench.core_label(netlist) == "extracted"
    netlist.write_text(".subckt celer_core vin\n.ends\n")
    assert bench.core_label(netlist) == "schematic"
    netlist.write_text(".subckt celer_pass vin\n.ends\n")
    with pytest.raises(MeasureError):
        bench.core_label(netlist)
