# ============================================================================
# regulator.py: loop gain, rejection and noise of Celer-Rail
# ============================================================================
"""Node equations of the regulator at vout, ea and the pass gate.

Sums of currents leaving each node, with the supply ripple v_in as the input:

  vout  Y_o v_o + (gm_p - s c_gd) v_g                  = (gm_p + g_ds + s c_db) v_in
  ea    -(gm1 beta + Y_c) v_o - Y_e v_e - h_t gm_t v_g = -(y_ei + h_t gm_t) v_in
  gate  -s c_dg v_o + gm2 v_e + Y_g v_g                = (gm_a + s (c_gv + c_gs)) v_in

  Y_o = g_ds + g_div + s (C_L + c_db + c_gd + c_core_out)
  Y_e = g_ea + s C1,  Y_c = s Cc p / (s + p),  Y_g = gm_a + s (c_gate_core + c_gate_pass)

MP's capacitances are those its block run measures between held ports: c_gd moves
drain current with the gate, c_dg gate current with the drain, c_db drain current
with the supply.

The ea row is multiplied through by (s + p), so every entry is a polynomial in s.
The loop is opened at the gate wire, as the stability bench does: MP's and MT's
controlled sources take the injected gate voltage, every capacitance stays on the
core's side, and T = -v_gate/v_injected.
"""

import math
from dataclasses import dataclass

import control
import numpy as np
from numpy.polynomial import Polynomial

from tools.measure import loop as loop_measure
from tools.measure.wrdata import MeasureError

S = Polynomial([0.0, 1.0])
ONE = Polynomial([1.0])
GATE_WIRE_F = 10e-15
NOISE_BAND = (10.0, 1e5)


@dataclass
class Parameters:
    """Small-signal figures of one operating point (one load)."""
    beta: float
    g_div: float
    gm_p: float
    g_ds: float
    gm_t: float
    c_gate_pass: float
    c_gs: float
    c_gd: float
    c_dg: float
    c_db: float
    gm1: float
    g_ea: float
    c1: float
    gm2: float
    gm_a: float
    c_gate_core: float
    c_gate_vin: float
    cc: float
    nodea_pole: float
    c_core_out: float
    g_ea_vin: float
    c_ea_vin: float
    track_gain: float

    @classmethod
    def from_blocks(cls, divider, pass_device, core):
        return cls(
            beta=divider.beta, g_div=1 / divider.resistance,
            gm_p=pass_device.gm_p, g_ds=pass_device.g_ds, gm_t=pass_device.gm_t,
            c_gate_pass=pass_device.c_gate, c_gs=pass_device.c_gs, c_gd=pass_device.c_gd,
            c_dg=pass_device.c_dg, c_db=pass_device.c_db,
            gm1=core.gm1, g_ea=core.g_ea, c1=core.c1, gm2=core.gm2, gm_a=core.gm_a,
            c_gate_core=core.c_gate + GATE_WIRE_F, c_gate_vin=core.c_gate_vin, cc=core.cc,
            nodea_pole=core.nodea_pole, c_core_out=core.c_out,
            g_ea_vin=core.g_ea_vin, c_ea_vin=core.c_ea_vin, track_gain=core.track_gain,
        )


# ---------------------------------------------------------------------------
# Node equations
# ---------------------------------------------------------------------------

def _matrices(p, cload):
    """Left-hand matrix rows (vout, ea, gate) split into the parts driven by v_gate.

    Returns (core, gate_drive, supply): the full closed-loop matrix is core with
    gate_drive added to its gate column, and supply is the right-hand side per v_in.
    """
    lead = S + p.nodea_pole
    y_out = p.g_ds + p.g_div + S * (cload + p.c_db + p.c_gd + p.c_core_out)
    y_cc = S * p.cc * p.nodea_pole
    y_ea = (p.g_ea + S * p.c1) * lead
    y_gate = p.gm_a + S * (p.c_gate_core + p.c_gate_pass)

    core = [
        [y_out, 0 * ONE, -S * p.c_gd],
        [-(p.gm1 * p.beta * lead + y_cc), -y_ea, 0 * ONE],
        [-S * p.c_dg, p.gm2 * ONE, y_gate],
    ]
    gate_drive = [p.gm_p * ONE, -p.track_gain * p.gm_t * lead, 0 * ONE]
    supply = [
        p.gm_p + p.g_ds + S * p.c_db,
        -((p.g_ea_vin + S * p.c_ea_vin) + p.track_gain * p.gm_t) * lead,
        p.gm_a + S * (p.c_gate_vin + p.c_gs),
    ]
    return core, gate_drive, supply


def _determinant(rows):
    (a, b, c), (d, e, f), (g, h, i) = rows
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)


def _replace_column(rows, column, values):
    return [[values[r] if k == column else rows[r][k] for k in range(3)] for r in range(3)]


def _tf(numerator, denominator):
    """control transfer function from two numpy polynomials in s."""
    num = numerator.trim(tol=0).coef[::-1]
    den = denominator.trim(tol=0).coef[::-1]
    if not np.any(den):
        raise MeasureError("the node equations are singular")
    return control.tf(num, den)


def loop_gain(p, cload):
    """T(s) with the gate wire opened: -v_gate(core) per volt on the pass side."""
    core, gate_drive, _ = _matrices(p, cload)
    rhs = [-value for value in gate_drive]
    return _tf(-_determinant(_replace_column(core, 2, rhs)), _determinant(core))


def _closed(p, cload):
    core, gate_drive, supply = _matrices(p, cload)
    closed = [[core[r][k] + (gate_drive[r] if k == 2 else 0 * ONE) for k in range(3)] for r in range(3)]
    return closed, supply


def supply_gain(p, cload):
    """v_out/v_in of the closed loop."""
    closed, supply = _closed(p, cload)
    return _tf(_determinant(_replace_column(closed, 0, supply)), _determinant(closed))


def noise_gain(p, cload):
    """v_out per volt of noise in series with the amplifier's feedback input."""
    closed, _ = _closed(p, cload)
    lead = S + p.nodea_pole
    drive = [0 * ONE, p.gm1 * lead, 0 * ONE]
    return _tf(_determinant(_replace_column(closed, 0, drive)), _determinant(closed))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def response(system, frequency):
    """Complex frequency response at the given frequencies in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(system(2j * math.pi * frequency), dtype=complex)


def rejection_db(p, cload, frequency):
    """Supply rejection in dB, -20 log |v_out/v_in|."""
    return -20 * np.log10(np.abs(response(supply_gain(p, cload), frequency)))


def sweep(start=1.0, stop=1e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def loop_figures(system):
    """DC gain, unity crossing, worst phase margin and gain at 100 kHz of a loop gain."""
    frequency = sweep()
    values = response(system, frequency)
    crossings = loop_measure.unity_crossings(list(frequency), list(values))
    f_worst, margin = loop_measure.worst_margin(crossings)
    dc = float(np.real(control.dcgain(system)))
    return {
        "dc_gain_db": 20 * math.log10(abs(dc)),
        "dc_sign": 1 if dc > 0 else -1,
        "unity_mhz": crossings[0][0] / 1e6,
        "phase_margin_deg": margin,
        "worst_crossing_mhz": f_worst / 1e6,
        "loop_100k_db": 20 * math.log10(abs(response(system, [1e5])[0])),
    }


def output_noise(p, cload, frequency, amplifier_density, divider_density, band=NOISE_BAND):
    """Output noise density (V/rtHz) and its rms over band, from the two input densities."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(response(noise_gain(p, cload), frequency))
    density = gain * np.sqrt(np.asarray(amplifier_density) ** 2 + np.asarray(divider_density) ** 2)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise MeasureError("the noise sweep does not cover the band")
    rms = math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))
    return density, rms


def output_offset(p, offset_current, vref):
    """Systematic output error: the amplifier's imbalance at its operating point over gm1 and beta."""
    return (vref + offset_current / p.gm1) / p.beta


def worst(values, lowest=True):
    """(key, value) of the smallest (or largest) value of a dict."""
    if not values:
        raise MeasureError("nothing to pick a worst case from")
    pick = min if lowest else max
    key = pick(values, key=lambda name: values[name])
    return key, values[key]
