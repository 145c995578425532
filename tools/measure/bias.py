# ============================================================================
# bias.py: start-up time of the bias alone
# ============================================================================
"""Time from the supply reaching its final value until the bias current holds 90 %."""

import os
import sys
from pathlib import Path

from tools.measure.transient import mean
from tools.measure.wrdata import MeasureError, check_log, read_table

# The drop across the beta multiplier resistor is n*Ut*ln(4), 35 to 60 mV over
# the corners, and microvolts in the zero-current state.
STARTED_MIN = 0.01
FINAL_SPAN = 5e-6
SETTLED_BAND = 0.02
LEVEL = 0.9


def supply_settled(time, supply):
    """First time at which the supply reaches its final (last) value."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"the supply ends at {final:g} V")
    for t, v in zip(time, supply):
        if v >= final * (1 - 1e-6):
            return t
    raise MeasureError("the supply never reaches its final value")


def bias_start(time, supply, bias):
    """Return (start time after the supply settles, final bias drop).

    The start is the last rise of the bias through 90 % of its final value, so a
    bias that dips after a first start is timed from its recovery. A bias already
    above 90 % when the supply settles gives zero.
    """
    stop = time[-1]
    settled_at = supply_settled(time, supply)
    if stop - settled_at < 2 * FINAL_SPAN:
        raise MeasureError(f"the run ends {(stop - settled_at) * 1e6:.3g} us after the supply settles")

    final = mean(time, bias, stop - FINAL_SPAN, stop)
    if final < STARTED_MIN:
        raise MeasureError(f"the bias ends at {final * 1e3:.3g} mV across its resistor: it never started")
    tail = [v for t, v in zip(time, bias) if t >= stop - FINAL_SPAN]
    if any(abs(v - final) > SETTLED_BAND * final for v in tail):
        raise MeasureError(f"the bias has not settled by {stop * 1e6:.4g} us")

    level = LEVEL * final
    last_below = None
    for index, v in enumerate(bias):
        if v < level:
            last_below = index
    if last_below is None or time[last_below] < settled_at:
        return 0.0, final
    t0, t1 = time[last_below], time[last_below + 1]
    v0, v1 = bias[last_below], bias[last_below + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return max(0.0, crossing - settled_at), final


def measure(folder):
    folder = Path(folder)
    check_log(folder / "run.log")
    table = read_table(folder / "tran.dat")
    for name in ("v(sup)", "bias"):
        if name not in table:
            raise MeasureError(f"{folder / 'tran.dat'}: no column {name}")
    start, final = bias_start(table["time"], table["v(sup)"], table["bias"])
    return {"bias_start_us": start * 1e6, "bias_final_mv": final * 1e3}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"bias_start: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
