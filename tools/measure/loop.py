# ============================================================================
# loop.py: loop gain by double injection, phase and gain margins
# ============================================================================
"""Loop gain from Middlebrook's double injection, and its margins over every unity crossing."""

import cmath
import math
import os
import sys
from pathlib import Path

from tools.measure.wrdata import MeasureError, check_log, read_table


def return_ratio(voltage_ratio, current_ratio):
    """Combine the voltage and current injection ratios into the loop's return ratio.

    voltage_ratio is -v(return side)/v(forward side) with the voltage source driven,
    current_ratio is -i(return side)/i(forward side) with the current source driven.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _unwrapped_phase(loop):
    phase = [math.degrees(cmath.phase(value)) for value in loop]
    out = [phase[0]]
    for value in phase[1:]:
        step = value - out[-1]
        step -= 360.0 * round(step / 360.0)
        out.append(out[-1] + step)
    return out


def _wrap(angle):
    """Angle in degrees folded into [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


def _interpolate(f0, f1, y0, y1, x0, x1, target):
    """Crossing of target by x between two points, interpolated on log frequency."""
    share = (target - x0) / (x1 - x0)
    frequency = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
    return frequency, y0 + share * (y1 - y0)


def unity_crossings(frequency, loop):
    """Every frequency where |T| passes through 1, with the phase margin there."""
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise MeasureError("loop gain needs at least two points of frequency and value")
    gain_db = [20 * math.log10(abs(value)) if value != 0 else -400.0 for value in loop]
    phase = _unwrapped_phase(loop)
    crossings = []
    for index in range(len(frequency) - 1):
        g0, g1 = gain_db[index], gain_db[index + 1]
        if (g0 > 0) != (g1 > 0):
            f_cross, phase_cross = _interpolate(frequency[index], frequency[index + 1],
                                                phase[index], phase[index + 1], g0, g1, 0.0)
            crossings.append((f_cross, _wrap(phase_cross + 180.0)))
    return crossings


def phase_crossings(frequency, loop):
    """Every frequency where the phase of T passes an odd multiple of 180 degrees, with |T| in dB."""
    gain_db = [20 * math.log10(abs(value)) if value != 0 else -400.0 for value in loop]
    phase = _unwrapped_phase(loop)
    crossings = []
    for index in range(len(frequency) - 1):
        p0, p1 = phase[index], phase[index + 1]
        low, high = sorted((p0, p1))
        turn = math.ceil((low - 180.0) / 360.0)
        while 180.0 + 360.0 * turn <= high:
            target = 180.0 + 360.0 * turn
            if p0 != p1:
                f_cross, gain_cross = _interpolate(frequency[index], frequency[index + 1],
                                                   gain_db[index], gain_db[index + 1], p0, p1, target)
                crossings.append((f_cross, gain_cross))
            turn += 1
    return crossings


def worst_margin(crossings):
    """Smallest phase margin over the unity crossings, with its frequency."""
    if not crossings:
        raise MeasureError("the loop gain never crosses unity in the swept range")
    return min(crossings, key=lambda crossing: crossing[1])


def gain_margin(frequency, loop):
    """Smallest gain margin in dB at a phase crossover where |T| is below 1.

    Where the phase never reaches -180 degrees with |T| below 1, the margin at the top of
    the sweep is returned, which is a lower bound, and the flag says so.
    """
    margins = [-gain for _, gain in phase_crossings(frequency, loop) if gain < 0]
    if margins:
        return min(margins), False
    return -20 * math.log10(abs(loop[-1])), True


def value_at(frequency, values, target):
    """Interpolate a complex response at one frequency (log-linear)."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target} Hz lies outside the swept range")
    for index in range(len(frequency) - 1):
        if frequency[index] <= target <= frequency[index + 1]:
            f0, f1 = frequency[index], frequency[index + 1]
            share = (math.log10(target) - math.log10(f0)) / (math.log10(f1) - math.log10(f0))
            return values[index] + share * (values[index + 1] - values[index])
    raise MeasureError(f"{target} Hz not found")


def figures(path):
    """Figures of one stability run from its wrdata file of tv and ti."""
    table = read_table(path, complex_vectors=True)
    frequency = table["frequency"]
    loop = [return_ratio(tv, ti) for tv, ti in zip(table["tv"], table["ti"])]
    crossings = unity_crossings(frequency, loop)
    f_worst, margin = worst_margin(crossings)
    gain, bound = gain_margin(frequency, loop)
    return {
        "phase_margin_deg": margin,
        "worst_crossing_mhz": f_worst / 1e6,
        "unity_mhz": crossings[0][0] / 1e6,
        "unity_crossings": len(crossings),
        "gain_margin_db": gain,
        "gain_margin_is_bound": bound,
        "loop_100k_db": 20 * math.log10(abs(value_at(frequency, loop, 1e5))),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
        result = figures(folder / "loop.dat")
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    if result["gain_margin_is_bound"]:
        print("# gain margin: no phase crossover below unity gain in the sweep; the value is the margin at its top")
    for name in ("phase_margin_deg", "worst_crossing_mhz", "unity_mhz", "unity_crossings",
                 "gain_margin_db", "loop_100k_db"):
        print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
