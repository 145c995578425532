# ============================================================================
# regulator.py: loop gain, rejection and noise of Celer-Rail
# ============================================================================
"""Node equations of the regulator at vout, ea, the pass gate, x and vbx.

Sums of currents leaving each node, with the supply ripple v_in as the input:

  vout  Y_o v_o + (gm_p - s c_gd) v_g                                   = (gm_p + g_ds + s c_db) v_in
  ea    -(gm1 beta + Y_c) v_o - Y_e v_e - h_t gm_t v_g                 = -(y_ei + h_t gm_t) v_in
  gate  -s c_dg v_o + gm2 v_e + Y_g v_g - (gm_c + g_dc + s c_gx) v_x + gm_c v_b
                                                                        = s (c_gv + c_gs) v_in
  x     (gm_a - g_dc - s c_xg) v_g + Y_x v_x - gm_c v_b                 = (gm_a + g_da + s c_xv) v_in
  vbx   -k_g v_g - k_e v_e + (1 + s tau_b) v_b                          = k_v v_in

  Y_o = g_ds + g_div + s (C_L + c_db + c_gd + c_core_out)
  Y_e = g_ea + s C1,  Y_c = s Cc p / (s + p)
  Y_g = g_dc + g_g + s (c_gate_core + c_gate_pass),  Y_x = g_da + gm_c + g_dc + s c_x

The gain stage is the diode Ma (vin to x, gate on the pass gate) under its
cascode Mc (x to the gate, gate on vbx), with i_a = gm_a (v_in - v_g) + g_da (v_in - v_x)
and i_c = gm_c (v_x - v_b) + g_dc (v_x - v_g). g_da is Ma's output conductance,
referred to x, and g_g the rest of the gate's conductance (M13 and the shift
string). vbx is the gate shifted by the string and filtered: DC gain k_g from
the gate, k_e and k_v from the amplifier output and the supply, and one pole at
1/tau_b. Above that pole x is quiet, Ma's source-drain voltage carries the
ripple as MP's does, and the gate moves by about (1 + g_da/gm_a) v_in.

MP's capacitances are those its block run measures between held ports: c_gd moves
drain current with the gate, c_dg gate current with the drain, c_db drain current
with the supply. c_xg and c_gx are the same pair between x and the gate.

The ea row is multiplied through by (s + p), so every entry is a polynomial in s.
The loop is opened at the gate wire, as the stability bench does: MP's and MT's
controlled sources take the injected gate voltage, every capacitance and the
whole gain stage stay on the core's side, and T = -v_gate/v_injected.
"""

import math
from dataclasses import dataclass
from itertools import permutations

import control
import numpy as np
from numpy.polynomial import Polynomial

from tools.measure import loop as loop_measure
from tools.measure.wrdata import MeasureError

S = Polynomial([0.0, 1.0])
ONE = Polynomial([1.0])
ZERO = 0 * ONE
GATE_WIRE_F = 10e-15
NOISE_BAND = (10.0, 1e5)
NODES = ("vout", "ea", "gate", "x", "vbx")
EA = NODES.index("ea")
GATE = NODES.index("gate")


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
    cc: float
    nodea_pole: float
    c_core_out: float
    g_ea_vin: float
    c_ea_vin: float
    track_gain: float
    gm2: float
    gm_a: float
    g_da: float
    gm_c: float
    g_dc: float
    g_g: float
    c_gate_core: float
    c_gate_vin: float
    c_x: float
    c_xg: float
    c_gx: float
    c_xv: float
    tau_b: float
    k_g: float
    k_e: float
    k_v: float

    @classmethod
    def from_blocks(cls, divider, pass_device, core, gain):
        return cls(
            beta=divider.beta, g_div=1 / divider.resistance,
            gm_p=pass_device.gm_p, g_ds=pass_device.g_ds, gm_t=pass_device.gm_t,
            c_gate_pass=pass_device.c_gate, c_gs=pass_device.c_gs, c_gd=pass_device.c_gd,
            c_dg=pass_device.c_dg, c_db=pass_device.c_db,
            gm1=core.gm1, g_ea=core.g_ea, c1=core.c1, cc=core.cc,
            nodea_pole=core.nodea_pole, c_core_out=core.c_out,
            g_ea_vin=core.g_ea_vin, c_ea_vin=core.c_ea_vin, track_gain=core.track_gain,
            gm2=gain.gm2, gm_a=gain.gm_a, g_da=gain.g_da, gm_c=gain.gm_c, g_dc=gain.g_dc, g_g=gain.g_g,
            c_gate_core=gain.c_gate + GATE_WIRE_F, c_gate_vin=gain.c_gate_vin,
            c_x=gain.c_x, c_xg=gain.c_xg, c_gx=gain.c_gx, c_xv=gain.c_xv,
            tau_b=gain.tau_b, k_g=gain.k_g, k_e=gain.k_e, k_v=gain.k_v,
        )


# ---------------------------------------------------------------------------
# Gain stage alone
# ---------------------------------------------------------------------------

def diode_conductance(p):
    """Conductance of the cascoded diode at the gate with vbx quiet (above 1/tau_b).

    x settles where Ma's and Mc's currents agree, so of the gate's voltage
    (gm_a - g_dc)/Y_x reaches x, and Mc passes (gm_c + g_dc) of that; the plain
    diode's gm_a + g_da is cut by about g_da (1 + gm_a/gm_c).
    """
    y_x = p.g_da + p.gm_c + p.g_dc
    return p.g_dc + (p.gm_c + p.g_dc) * (p.gm_a - p.g_dc) / y_x


def gate_follow(p):
    """Gate voltage per volt of supply with the M13 current and vbx held (above 1/tau_b).

    About 1 + g_da/gm_a: Ma's source-drain voltage carries the ripple as MP's does.
    """
    y_x = p.g_da + p.gm_c + p.g_dc
    y_gate = p.g_dc + p.g_g
    return (p.gm_a + p.g_da) / (p.gm_a - p.g_dc + y_x * y_gate / (p.gm_c + p.g_dc))


# ---------------------------------------------------------------------------
# Node equations
# ---------------------------------------------------------------------------

def _matrices(p, cload):
    """Left-hand matrix rows (vout, ea, gate, x, vbx) split into the parts driven by v_gate.

    Returns (core, gate_drive, supply): the full closed-loop matrix is core with
    gate_drive added to its gate column, and supply is the right-hand side per v_in.
    """
    lead = S + p.nodea_pole
    y_out = p.g_ds + p.g_div + S * (cload + p.c_db + p.c_gd + p.c_core_out)
    y_cc = S * p.cc * p.nodea_pole
    y_ea = (p.g_ea + S * p.c1) * lead
    y_gate = p.g_dc + p.g_g + S * (p.c_gate_core + p.c_gate_pass)
    y_x = p.g_da + p.gm_c + p.g_dc + S * p.c_x

    # columns: vout, ea, gate, x, vbx
    core = [
        # vout: MP's gate and drain
        [y_out, ZERO, -S * p.c_gd, ZERO, ZERO],
        # ea: feedback and Cc
        [-(p.gm1 * p.beta * lead + y_cc), -y_ea, ZERO, ZERO, ZERO],
        # gate: M13, the gate's own admittance, Mc's current from x and vbx
        [-S * p.c_dg, p.gm2 * ONE, y_gate, -(p.gm_c + p.g_dc + S * p.c_gx), p.gm_c * ONE],
        # x: Ma's current from the gate, x's own admittance, Mc's from vbx
        [ZERO, ZERO, p.gm_a - p.g_dc - S * p.c_xg, y_x, -p.gm_c * ONE],
        # vbx: the shifted gate and the load-tracked shift through the filter
        [ZERO, -p.k_e * ONE, -p.k_g * ONE, ZERO, 1 + S * p.tau_b],
    ]
    gate_drive = [p.gm_p * ONE, -p.track_gain * p.gm_t * lead, ZERO, ZERO, ZERO]
    supply = [
        p.gm_p + p.g_ds + S * p.c_db,
        -((p.g_ea_vin + S * p.c_ea_vin) + p.track_gain * p.gm_t) * lead,
        S * (p.c_gate_vin + p.c_gs),
        p.gm_a + p.g_da + S * p.c_xv,
        p.k_v * ONE,
    ]
    return core, gate_drive, supply


def _determinant(rows):
    """Leibniz sum over permutations; five nodes give 120 products of polynomials."""
    size = len(rows)
    total = ZERO
    for order in permutations(range(size)):
        inversions = sum(1 for i in range(size) for j in range(i + 1, size) if order[i] > order[j])
        term = ONE
        for row, column in enumerate(order):
            entry = rows[row][column]
            if not entry.coef.any():
                break
            term = term * entry
        else:
            total = total - term if inversions % 2 else total + term
    return total


def _replace_column(rows, column, values):
    return [[values[r] if k == column else rows[r][k] for k in range(len(rows))] for r in range(len(rows))]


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
    return _tf(-_determinant(_replace_column(core, GATE, rhs)), _determinant(core))


def _closed(p, cload, held=False):
    """Closed-loop matrix and supply column; held replaces the ea row by v_e = 0 (the loop held)."""
    core, gate_drive, supply = _matrices(p, cload)
    size = len(core)
    closed = [[core[r][k] + (gate_drive[r] if k == GATE else ZERO) for k in range(size)] for r in range(size)]
    if held:
        closed[EA] = [ONE if k == EA else ZERO for k in range(size)]
        supply = [ZERO if r == EA else supply[r] for r in range(size)]
    return closed, supply


def supply_gain(p, cload, node="vout", held=False):
    """v_node/v_in of the closed loop (v_out/v_in unless another node is named).

    held holds the amplifier output, as 1 F from ea to vss does in rail_held.sp, so
    what is left is the open-loop path through MP and the gain stage.
    """
    closed, supply = _closed(p, cload, held)
    return _tf(_determinant(_replace_column(closed, NODES.index(node), supply)), _determinant(closed))


def noise_gain(p, cload):
    """v_out per volt of noise in series with the amplifier's feedback input."""
    closed, _ = _closed(p, cload)
    lead = S + p.nodea_pole
    drive = [ZERO, p.gm1 * lead, ZERO, ZERO, ZERO]
    return _tf(_determinant(_replace_column(closed, 0, drive)), _determinant(closed))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def response(system, frequency):
    """Complex frequency response at the given frequencies in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(system(2j * math.pi * frequency), dtype=complex)


def rejection_db(p, cload, frequency, held=False):
    """Supply rejection in dB, -20 log |v_out/v_in|, of the closed loop or with ea held."""
    return -20 * np.log10(np.abs(response(supply_gain(p, cload, held=held), frequency)))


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
