# ============================================================================
# blocks.py: block figures of the model from ngspice tables
# ============================================================================
"""Small-signal figures of the divider, pass device, amplifier and gain stage.

Each figure is read from one block simulation at one spot frequency. Conductances
and transconductances are read at LOW_HZ, capacitances at SPOT_HZ, and the Cc path
at CC_HZ, where its nodea pole shows. The gain stage's device figures (Ma, Mc and
the vbx filter) are read with its nodes held at the core's operating point, so no
size of celer_gain enters the model.
"""

import math
from dataclasses import dataclass, fields

from tools.measure.wrdata import MeasureError

LOW_HZ = 100.0
SPOT_HZ = 1e5
CC_HZ = 1e6


# ---------------------------------------------------------------------------
# Table access
# ---------------------------------------------------------------------------

def at_frequency(table, name, frequency):
    """The value of one vector at a frequency the sweep holds exactly (within 0.1 %)."""
    scale = table.get("frequency")
    if scale is None or name not in table:
        raise MeasureError(f"the table lacks frequency or {name}")
    for index, value in enumerate(scale):
        if abs(value - frequency) <= 1e-3 * frequency:
            return table[name][index]
    raise MeasureError(f"{frequency:g} Hz is not a point of the sweep of {name}")


def single(table, name):
    """The one value of an operating-point table."""
    if name not in table or len(table[name]) != 1:
        raise MeasureError(f"the operating point lacks {name}")
    return table[name][0]


def crossing(scale, values, target):
    """Scale value where a monotonic vector passes target, interpolated linearly."""
    if len(scale) != len(values) or len(scale) < 2:
        raise MeasureError("a sweep needs at least two points")
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            share = (target - low) / (high - low)
            return scale[index] + share * (scale[index + 1] - scale[index])
    raise MeasureError(f"the sweep never reaches {target:.6g} ({min(values):.6g} to {max(values):.6g})")


def omega(frequency):
    return 2 * math.pi * frequency


def positive(name, value):
    """A figure whose sign the circuit fixes; the other sign means a broken run."""
    if not value > 0 or not math.isfinite(value):
        raise MeasureError(f"{name} = {value:.4g} where a positive value was expected")
    return value


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

@dataclass
class Divider:
    beta: float
    resistance: float


def divider(tables):
    op = tables["divider_op"]
    return Divider(beta=positive("beta", single(op, "ratio")),
                   resistance=positive("divider resistance", single(op, "resistance")))


# ---------------------------------------------------------------------------
# Pass device and its copy
# ---------------------------------------------------------------------------

@dataclass
class Pass:
    gate_voltage: float
    mp_current: float
    mt_current: float
    gm_p: float
    g_ds: float
    gm_t: float
    c_gate: float
    c_gs: float
    c_gd: float
    c_dg: float
    c_db: float


def swept_input(sweep, name, column, target):
    """Swept input of a DC sweep at which column reaches target."""
    table = sweep[name]
    scale = next(iter(table))
    return crossing(table[scale], table[column], target)


def pass_gate_voltage(sweep, current):
    """Gate voltage at which MP carries current, from the DC sweep."""
    return swept_input(sweep, "pass_dc", "mp_current", current)


def pass_device(tables, gate_voltage):
    """MP and MT figures; c_gd is the drain current per gate voltage, c_dg the gate current
    per drain voltage, and c_db the drain current per supply voltage. These are BSIM
    transcapacitances, so c_gd and c_dg differ and c_db may come out negative at high load.
    """
    op, gate, out, supply = (tables[name] for name in ("pass_op", "pass_gate", "pass_out", "pass_in"))
    w = omega(SPOT_HZ)
    return Pass(
        gate_voltage=gate_voltage,
        mp_current=positive("MP current", single(op, "mp_current")),
        mt_current=positive("MT current", single(op, "mt_current")),
        gm_p=positive("gm_p", -at_frequency(gate, "out_current", LOW_HZ).real),
        g_ds=positive("g_ds", -at_frequency(out, "out_current", LOW_HZ).real),
        gm_t=positive("gm_t", -at_frequency(gate, "track_current", LOW_HZ).real),
        c_gate=positive("MP gate capacitance", -at_frequency(gate, "gate_current", SPOT_HZ).imag / w),
        c_gs=positive("MP gate-source capacitance", at_frequency(supply, "gate_current", SPOT_HZ).imag / w),
        c_gd=positive("MP gate-drain capacitance", at_frequency(gate, "out_current", SPOT_HZ).imag / w),
        c_dg=positive("MP drain-gate capacitance", at_frequency(out, "gate_current", SPOT_HZ).imag / w),
        c_db=at_frequency(supply, "out_current", SPOT_HZ).imag / w,
    )


# ---------------------------------------------------------------------------
# Amplifier and Cc
# ---------------------------------------------------------------------------

@dataclass
class Core:
    ea_voltage: float
    gate_voltage: float
    x_voltage: float
    vbx_voltage: float
    offset_current: float
    supply_current: float
    gm1: float
    g_ea: float
    c1: float
    cc: float
    nodea_pole: float
    c_out: float
    g_ea_vin: float
    c_ea_vin: float
    track_gain: float


def core_ea_voltage(sweep, gate_voltage):
    """Amplifier output at which the gain stage sets the pass gate to gate_voltage."""
    return swept_input(sweep, "core_dc", "gate_voltage", gate_voltage)


def core(tables, ea_voltage):
    """Amplifier figures with the pass gate free, and the operating point that gain.sp holds."""
    op = tables["core_op"]
    feedback, out, ea, supply, track = (
        tables[name] for name in ("core_fb", "core_out", "core_ea", "core_in", "core_track"))
    w = omega(SPOT_HZ)

    # Cc path: i_ea/v_out = -s*Cc*p/(s + p), so 1/y = -1/(s*Cc) - 1/(Cc*p)
    w_cc = omega(CC_HZ)
    inverse = 1 / at_frequency(out, "ea_current", CC_HZ)
    cc = positive("Cc", 1 / (w_cc * inverse.imag))
    nodea_pole = positive("nodea pole", -1 / (cc * inverse.real))

    return Core(
        ea_voltage=ea_voltage,
        gate_voltage=positive("gate voltage", single(op, "gate_voltage")),
        x_voltage=positive("x voltage", single(op, "x_voltage")),
        vbx_voltage=positive("vbx voltage", single(op, "vbx_voltage")),
        offset_current=single(op, "ea_current"),
        supply_current=positive("core supply current", single(op, "supply_current")),
        gm1=positive("gm1", -at_frequency(feedback, "ea_current", LOW_HZ).real),
        g_ea=positive("g_ea", -at_frequency(ea, "ea_current", LOW_HZ).real),
        c1=positive("C1", -at_frequency(ea, "ea_current", SPOT_HZ).imag / w),
        cc=cc,
        nodea_pole=nodea_pole,
        c_out=positive("core output capacitance", -at_frequency(out, "out_current", SPOT_HZ).imag / w),
        g_ea_vin=at_frequency(supply, "ea_current", LOW_HZ).real,
        c_ea_vin=at_frequency(supply, "ea_current", SPOT_HZ).imag / w,
        track_gain=at_frequency(track, "ea_current", LOW_HZ).real,
    )


# ---------------------------------------------------------------------------
# Gain stage: M13, the diode Ma, its cascode Mc and the filtered bias vbx
# ---------------------------------------------------------------------------

# gain.sp holds the gate (g), x and vbx (b) and drives one of g, x, b, vin (v)
# and ea (e) at a time. y[node][drive] is the current the stage draws from the
# held node per volt of the drive; the table holds i(source), the current the
# stage pushes into the source, so y = -i. With Ma (vin to x, gate on g) and Mc
# (x to g, gate on b, bulk on x) carrying
#   i_a = gm_a (v - g) + g_da (v - x),   i_c = gm_c (x - b) + g_dc (x - g),
# the rows are, at LOW_HZ,
#   x:  y_xx = g_da + gm_c + g_dc   y_xg = gm_a - g_dc   y_xb = -gm_c   y_xv = -(gm_a + g_da)
#   g:  y_gx = -(gm_c + g_dc)       y_gg = g_dc + g_g    y_ge = gm2
#   b:  y_bb = G_b + s C_b          y_bg = -k_g G_b      y_be = -k_e G_b   y_bv = -k_v G_b
# so gm_c, g_dc, gm_a and g_da follow in turn from y_xb, y_gx, y_xg and y_xv, and
# vbx's row is a filter of DC gain k from each node with the pole 1/tau_b = G_b/C_b.
# The imaginary parts at SPOT_HZ give c_x (y_xx), c_xg (-y_xg), c_gx (-y_gx),
# c_xv (-y_xv), the gate's c_gate (y_gg) and c_gate_vin (-y_gv). k_g may be near 0
# (vbx pinned where the shift string runs out of room), so its sign is not checked.
GAIN_DRIVES = {"v": "gain_in", "e": "gain_ea", "g": "gain_gate", "x": "gain_x", "b": "gain_vbx"}
GAIN_NODES = {"g": "gate_current", "x": "x_current", "b": "vbx_current"}
HELD_SHARE = 0.01


@dataclass
class Gain:
    gm2: float
    gm_a: float
    g_da: float
    gm_c: float
    g_dc: float
    g_g: float
    c_gate: float
    c_gate_vin: float
    c_x: float
    c_xg: float
    c_gx: float
    c_xv: float
    g_b: float
    tau_b: float
    k_g: float
    k_e: float
    k_v: float


def admittance(tables, node, drive, frequency):
    """Current the gain stage draws from held node per volt on drive (g, x, b, v or e)."""
    return -at_frequency(tables[GAIN_DRIVES[drive]], GAIN_NODES[node], frequency)


def held_currents(tables, supply_current):
    """The holds must carry no DC current, or they moved the core's operating point."""
    op = tables["gain_op"]
    for name in GAIN_NODES.values():
        current = single(op, name)
        if not abs(current) <= HELD_SHARE * supply_current:
            raise MeasureError(f"the hold of gain.sp carries {name} = {current:.3g} A at DC; "
                               f"its voltage is not the core's operating point")


def gain_stage(tables, supply_current):
    held_currents(tables, supply_current)
    w = omega(SPOT_HZ)

    def y(node, drive):
        return admittance(tables, node, drive, LOW_HZ).real

    def c(node, drive):
        return admittance(tables, node, drive, SPOT_HZ).imag / w

    gm_c = positive("gm_c", -y("x", "b"))
    g_dc = positive("g_dc", -y("g", "x") - gm_c)
    gm_a = positive("gm_a", y("x", "g") + g_dc)
    g_da = positive("g_da", -y("x", "v") - gm_a)
    g_b = positive("vbx conductance", y("b", "b"))
    return Gain(
        gm2=positive("gm2", y("g", "e")),
        gm_a=gm_a,
        g_da=g_da,
        gm_c=gm_c,
        g_dc=g_dc,
        g_g=y("g", "g") - g_dc,
        c_gate=positive("core gate capacitance", c("g", "g")),
        c_gate_vin=positive("gate-vin capacitance", -c("g", "v")),
        c_x=positive("x capacitance", c("x", "x")),
        c_xg=-c("x", "g"),
        c_gx=-c("g", "x"),
        c_xv=-c("x", "v"),
        g_b=g_b,
        tau_b=positive("vbx filter time constant", c("b", "b") / g_b),
        k_g=-y("b", "g") / g_b,
        k_e=-y("b", "e") / g_b,
        k_v=-y("b", "v") / g_b,
    )


def describe(block):
    """name = value lines of one block's figures."""
    return [(field.name, getattr(block, field.name)) for field in fields(block)]
