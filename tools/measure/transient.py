# ============================================================================
# transient.py: figures of the transient benches
# ============================================================================
"""Settling, undershoot, overshoot, line steps, start-up, ringing and average current from transient tables."""

import os
import sys
from pathlib import Path

from tools.measure.wrdata import MeasureError, check_log, read_table

# load step bench timing (seconds), shared with benches/load_step.sp
STEP_UP = 2e-6
STEP_DOWN = 43e-6
STEP_END = 84e-6
EDGE = 1e-6

# line step bench timing (seconds), shared with benches/line_step.sp
LINE_UP = 10e-6
LINE_DOWN = 40e-6
LINE_END = 70e-6

# lowest rest level (V) of the push gate of benches/assist_probe.inc that counts as found
ASSIST_PROBE_MIN = 0.1

# enable edge of the wake-up bench, shared with benches/wakeup.sp
WAKE_EN = 10e-6

# power-down and second enable of the long wake-up bench, shared with benches/wakeup_long.sp
PD_AT = 100e-6
WAKE_AGAIN = 1100e-6

# supply's fall in the restart bench, shared with benches/restart.sp
RESTART_DOWN = 5e-6

# small-step bench timing, shared with benches/ringing.sp
RING_STEP = 1e-6
RING_END = 4e-6


def _window(time, values, start, stop):
    # a small tolerance keeps sample points that sit on the window edges
    edge = 1e-6 * (stop - start)
    picked = [(t, v) for t, v in zip(time, values) if start - edge <= t <= stop + edge]
    if len(picked) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s")
    return picked


def peak(time, values, start, stop):
    """Largest value over [start, stop]."""
    return max(v for _, v in _window(time, values, start, stop))


def mean(time, values, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    picked = _window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(picked, picked[1:]))
    span = picked[-1][0] - picked[0][0]
    return area / span


def first_crossing(time, values, level, start=0.0):
    """First time after start at which values rise through level."""
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t1 < start:
            continue
        if v0 < level <= v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"never rises through {level:g}")


def settle_time(time, values, start, stop, band, final_span):
    """Time from start until values stay within band (relative) of their final value.

    The final value is the mean over the last final_span seconds before stop, and
    that whole span must lie inside the band, or the signal has not settled.
    """
    final = mean(time, values, stop - final_span, stop)
    tail = _window(time, values, stop - final_span, stop)
    if any(abs(v - final) > band * abs(final) for _, v in tail):
        raise MeasureError(f"not settled by {stop:g} s")
    picked = _window(time, values, start, stop)
    last_outside = start
    for t, v in picked:
        if abs(v - final) > band * abs(final):
            last_outside = t
    return last_outside - start


def undershoot(time, values, before, start, stop):
    """Drop below the value held at time before, over [start, stop]."""
    level = mean(time, values, before - 0.2e-6, before)
    return level - min(v for _, v in _window(time, values, start, stop))


def overshoot(time, values, start, stop, final_span):
    """Peak over [start, stop] above the mean of the last final_span seconds before stop."""
    final = mean(time, values, stop - final_span, stop)
    return peak(time, values, start, stop) - final


def deviation(time, values, before, start, stop):
    """Largest distance, either sign, from the value held at time before, over [start, stop]."""
    level = mean(time, values, before - 0.2e-6, before)
    return max(abs(v - level) for _, v in _window(time, values, start, stop))


def ringing_ratio(time, values, step, stop):
    """Peak-to-peak in the last quarter of the window over the peak excursion after the step.

    A damped loop settles to near zero; a loop that rings on gives a ratio near one.
    """
    before = mean(time, values, step - 0.2e-6, step)
    early = _window(time, values, step, stop)
    excursion = max(abs(v - before) for _, v in early)
    if excursion == 0:
        raise MeasureError("the step moved nothing")
    late = [v for _, v in _window(time, values, stop - (stop - step) / 4, stop)]
    return (max(late) - min(late)) / excursion


# bench entry points

def load_step(folder):
    """Undershoot, overshoot and settling; settling is left out, with its reason, if either edge never settles."""
    table = read_table(folder / "tran.dat")
    time, vout = table["time"], table["v(vout)"]
    figures = {
        "undershoot_mv": undershoot(time, vout, STEP_UP, STEP_UP, STEP_DOWN) * 1e3,
        "overshoot_mv": overshoot(time, vout, STEP_DOWN, STEP_END, 1e-6) * 1e3,
    }
    try:
        settle_up = settle_time(time, vout, STEP_UP, STEP_DOWN, 0.01, 1e-6)
        settle_down = settle_time(time, vout, STEP_DOWN, STEP_END, 0.01, 1e-6)
    except MeasureError as error:
        figures["missing"] = f"settle_us: {error}"
    else:
        figures["settle_us"] = max(settle_up, settle_down) * 1e6
    return figures


def check_assist_probe(folder, table, index):
    """The columns of benches/assist_probe.inc, and its push gate found at sample index (a time at rest)."""
    for name in ("push", "pull", "dq"):
        if name not in table:
            raise MeasureError(f"{folder / 'tran.dat'}: no column {name}")
    # the push gate rests a threshold or two below vin; 0 V means that the deck found neither name of it
    if table["dq"][index] < ASSIST_PROBE_MIN:
        raise MeasureError(f"{folder / 'tran.dat'}: the assist's push gate reads {table['dq'][index]:.3g} V at rest, "
                           "so the deck did not reach the assist's nodes")


def line_step(folder):
    """Output deviation over both input edges, and the peak currents of the slew assist into ea."""
    table = read_table(folder / "tran.dat")
    time, vout = table["time"], table["v(vout)"]
    check_assist_probe(folder, table, 0)
    rise = deviation(time, vout, LINE_UP, LINE_UP, LINE_DOWN)
    fall = deviation(time, vout, LINE_DOWN, LINE_DOWN, LINE_END)
    # the first microsecond holds the start from the operating point, not the assist
    return {
        "line_step_mv": max(rise, fall) * 1e3,
        "push_peak_ua": peak(time, table["push"], 1e-6, LINE_END) * 1e6,
        "pull_peak_ua": peak(time, table["pull"], 1e-6, LINE_END) * 1e6,
    }


def startup(folder):
    table = read_table(folder / "tran.dat")
    time, vout, bias = table["time"], table["v(vout)"], table["bias"]
    stop = time[-1]
    final = mean(time, vout, stop - 5e-6, stop)
    bias_final = mean(time, bias, stop - 5e-6, stop)
    if final < 1.0:
        raise MeasureError(f"the output ends at {final:.3f} V: it never started")
    return {
        "startup_us": first_crossing(time, vout, 0.9 * final) * 1e6,
        "overshoot_pct": max(0.0, (max(vout) - final) / final * 100),
        "bias_start_us": first_crossing(time, bias, 0.9 * bias_final) * 1e6,
    }


def restart(folder):
    """Start-up figures of the ramp that follows a power-off of the settled regulator.

    The ramp starts at the last sample where the supply stands within 1 mV of 0 V.
    """
    table = read_table(folder / "tran.dat")
    time, vout, supply = table["time"], table["v(vout)"], table["v(sup)"]
    stop = time[-1]
    before = mean(time, vout, RESTART_DOWN - 1e-6, RESTART_DOWN)
    if before < 1.0:
        raise MeasureError(f"the output stands at {before:.3f} V before the power-off: it was not regulating")
    off = [k for k, v in enumerate(supply) if abs(v) <= 1e-3]
    if not off or off[-1] == len(time) - 1:
        raise MeasureError("the supply never goes off and comes back")
    ramp = time[off[-1]]
    final = mean(time, vout, stop - 5e-6, stop)
    if final < 1.0:
        raise MeasureError(f"the output ends at {final:.3f} V: it never started again")
    level = 0.9 * final
    at_ramp = vout[off[-1]]
    start = 0.0 if at_ramp >= level else first_crossing(time, vout, level, ramp) - ramp
    return {
        "restart_us": start * 1e6,
        "overshoot_pct": max(0.0, (peak(time, vout, ramp, stop) - final) / final * 100),
        "vout_off_v": at_ramp,
    }


def ringing(folder):
    table = read_table(folder / "tran.dat")
    return {"ringing_ratio": ringing_ratio(table["time"], table["v(vout)"], RING_STEP, RING_END)}


def quiescent(folder):
    table = read_table(folder / "tran.dat")
    time = table["time"]
    return {"iq_ua": mean(time, table["isup"], time[-1] - 10e-6, time[-1]) * 1e6}


def wake_figures(time, vout, ready, enable, quiet_from):
    """Enable to output within 1 %, enable to ready, and overshoot, for the enable edge at time enable.

    ready must be low from quiet_from up to the enable edge.
    """
    stop = time[-1]
    final = mean(time, vout, stop - 5e-6, stop)
    if final < 1.0:
        raise MeasureError(f"the output ends at {final:.3f} V: it never woke")
    high = max(ready)
    if high < 1.0:
        raise MeasureError("ready never rose")
    if peak(time, ready, quiet_from, enable) > 0.5 * high:
        raise MeasureError("ready was high before enable")
    wake = settle_time(time, vout, enable, stop, 0.01, 5e-6)
    ready_at = first_crossing(time, ready, 0.5 * high, enable) - enable
    top = peak(time, vout, enable, stop)
    return {
        "wake_us": wake * 1e6,
        "ready_us": ready_at * 1e6,
        "ready_margin_us": (ready_at - wake) * 1e6,
        "wake_overshoot_pct": max(0.0, (top - final) / final * 100),
    }


def wakeup(folder):
    """Wake-up figures from enable with the supply up, and the supply current in power-down."""
    table = read_table(folder / "tran.dat")
    time = table["time"]
    figures = wake_figures(time, table["v(vout)"], table["v(ready)"], WAKE_EN, 0.0)
    figures["iq_pd_ua"] = mean(time, table["isup"], WAKE_EN - 4e-6, WAKE_EN - 1e-6) * 1e6
    return figures


def wakeup_long(folder):
    """Wake-up figures of the second enable, after the settled regulator spent 1 ms powered down."""
    table = read_table(folder / "tran.dat")
    time, vout = table["time"], table["v(vout)"]
    before = mean(time, vout, PD_AT - 5e-6, PD_AT)
    if before < 1.0:
        raise MeasureError(f"the output stands at {before:.3f} V before power-down: the first wake failed")
    # ready must fall with enable, so it is checked low from 2 us into power-down
    figures = wake_figures(time, vout, table["v(ready)"], WAKE_AGAIN, PD_AT + 2e-6)
    figures["vout_pd_end_v"] = mean(time, vout, WAKE_AGAIN - 5e-6, WAKE_AGAIN)
    # the assist's currents into ea: in power-down, where the clamp holds ea, and from the second enable on
    rest = next(k for k, t in enumerate(time) if t >= PD_AT - 5e-6)
    check_assist_probe(folder, table, rest)
    for name in ("push", "pull"):
        figures[f"{name}_pd_ua"] = peak(time, table[name], PD_AT + 2e-6, WAKE_AGAIN) * 1e6
        figures[f"{name}_wake_ua"] = peak(time, table[name], WAKE_AGAIN, time[-1]) * 1e6
    return figures


BENCHES = {"wakeup": wakeup, "wakeup_long": wakeup_long, "load_step": load_step, "line_step": line_step, "startup": startup, "restart": restart, "ringing": ringing, "quiescent": quiescent}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tools.measure.transient {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
        result = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    # a figure that could not be measured is named on stderr and left out, so its row reads as not measured
    missing = result.pop("missing", None)
    if missing:
        print(f"{argv[1]}: not measured: {missing}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
