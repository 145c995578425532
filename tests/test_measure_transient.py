# ============================================================================
# test_measure_transient.py: settling, steps, start-up, ringing
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from tools.measure import transient
from tools.measure.wrdata import MeasureError


def grid(stop, step=1e-9):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def write(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# single measures on signals with a known answer

def test_mean_of_a_ramp():
    time = grid(1e-6)
    assert transient.mean(time, [t * 1e6 for t in time], 0.0, 1e-6) == pytest.approx(0.5, rel=1e-6)


def test_first_crossing_of_a_ramp():
    time = grid(2e-6)
    assert transient.first_crossing(time, [t / 2e-6 for t in time], 0.9) == pytest.approx(1.8e-6, rel=1e-4)


def test_settle_time_of_an_exponential():
    # 1.4 V final, 100 mV step decaying with tau 200 ns: inside 1 % (14 mV) after tau*ln(100/14)
    tau, start = 200e-9, 1e-6
    time = grid(8e-6)
    values = [1.4 if t < start else 1.4 - 0.1 * math.exp(-(t - start) / tau) for t in time]
    expected = tau * math.log(0.1 / 0.014)
    measured = transient.settle_time(time, values, start, 8e-6, 0.01, 1e-6)
    assert measured == pytest.approx(expected, rel=0.02)


def test_settle_time_not_settled_fails():
    time = grid(4e-6)
    values = [1.4 + 0.1 * math.sin(2 * math.pi * 1.3e6 * t) for t in time]
    with pytest.raises(MeasureError, match="not settled"):
        transient.settle_time(time, values, 0.0, 4e-6, 0.01, 1e-6)


def test_undershoot_sign_and_size():
    time = grid(4e-6)
    values = [1.4 - (0.25 if 2e-6 <= t <= 2.5e-6 else 0.0) for t in time]
    assert transient.undershoot(time, values, 2e-6 - 1e-9, 2e-6, 4e-6) == pytest.approx(0.25, rel=1e-6)


def test_overshoot_against_the_settled_end():
    time = grid(6e-6)
    values = [1.4 + (0.25 if 2e-6 <= t <= 2.5e-6 else 0.0) for t in time]
    assert transient.overshoot(time, values, 1e-6, 6e-6, 1e-6) == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_deviation_takes_either_sign(sign):
    time = grid(4e-6)
    values = [1.4 + sign * (0.03 if 2e-6 <= t <= 2.5e-6 else 0.0) for t in time]
    assert transient.deviation(time, values, 2e-6 - 1e-9, 2e-6, 4e-6) == pytest.approx(0.03, rel=1e-6)


def test_ringing_ratio_damped_and_sustained():
    step, stop = transient.RING_STEP, transient.RING_END
    time = grid(stop, 0.5e-9)

    def response(decay):
        return [1.4 if t < step else 1.4 - 0.01 * math.exp(-(t - step) / decay) * math.cos(2 * math.pi * 20e6 * (t - step))
                for t in time]

    damped = transient.ringing_ratio(time, response(100e-9), step, stop)
    sustained = transient.ringing_ratio(time, response(1.0), step, stop)
    assert damped < 0.01
    assert sustained > 1.5


# bench entry points on written tables

def load_step_table(path, settle_up, settle_down):
    time = grid(transient.STEP_END, 2e-9)

    def value(t):
        if t < transient.STEP_UP:
            return 1.4
        if t <= transient.STEP_DOWN:
            return 1.4 - 0.2 * math.exp(-(t - transient.STEP_UP) / settle_up)
        return 1.4 + 0.1 * math.exp(-(t - transient.STEP_DOWN) / settle_down)

    write(path / "tran.dat", ["time", "v(vout)"], [time, [value(t) for t in time]])


@pytest.mark.parametrize("up, down", [(100e-9, 400e-9), (400e-9, 100e-9)])
def test_load_step_takes_the_slower_edge_in_both_orders(tmp_path, up, down):
    load_step_table(tmp_path, up, down)
    figures = transient.load_step(tmp_path)
    slower = max(up * math.log(0.2 / 0.014), down * math.log(0.1 / 0.014))
    assert figures["settle_us"] == pytest.approx(slower * 1e6, rel=0.02)
    assert figures["undershoot_mv"] == pytest.approx(200.0, rel=0.01)
    # the first sample after the release lies one 2 ns step into the decay
    assert figures["overshoot_mv"] == pytest.approx(100.0 * math.exp(-2e-9 / down), rel=1e-3)


def test_load_step_overshoot_ignores_the_step_up(tmp_path):
    # a 300 mV spike on the 5 mA plateau and a 120 mV peak after the release
    time = grid(transient.STEP_END, 2e-9)

    def value(t):
        if transient.STEP_UP + 0.5e-6 <= t <= transient.STEP_UP + 0.6e-6:
            return 1.7
        if transient.STEP_DOWN + 0.5e-6 <= t <= transient.STEP_DOWN + 0.6e-6:
            return 1.52
        return 1.4

    write(tmp_path / "tran.dat", ["time", "v(vout)"], [time, [value(t) for t in time]])
    assert transient.load_step(tmp_path)["overshoot_mv"] == pytest.approx(120.0, rel=1e-6)


def test_startup_figures(tmp_path):
    time = grid(60e-6, 10e-9)
    vout = [min(1.4, 1.4 * t / 20e-6) for t in time]
    bias = [min(0.05, 0.05 * t / 5e-6) for t in time]
    write(tmp_path / "tran.dat", ["time", "v(vout)", "bias"], [time, vout, bias])
    figures = transient.startup(tmp_path)
    assert figures["startup_us"] == pytest.approx(18.0, rel=0.01)
    assert figures["bias_start_us"] == pytest.approx(4.5, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_startup_that_never_starts_fails(tmp_path):
    time = grid(60e-6, 10e-9)
    write(tmp_path / "tran.dat", ["time", "v(vout)", "bias"], [time, [0.3] * len(time), [0.05] * len(time)])
    with pytest.raises(MeasureError, match="never started"):
        transient.startup(tmp_path)


def test_quiescent_average(tmp_path):
    time = grid(50e-6, 10e-9)
    write(tmp_path / "tran.dat", ["time", "isup"], [time, [30e-6] * len(time)])
    assert transient.quiescent(tmp_path)["iq_ua"] == pytest.approx(30.0, rel=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such result file"):
        transient.quiescent(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "tran.dat").write_text("time isup\n0.0 1e-6\n1e-6 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        transient.quiescent(tmp_path)


def test_load_step_that_never_settles_keeps_undershoot(tmp_path):
    time = grid(transient.STEP_END, 2e-9)
    values = [1.4 if t < transient.STEP_UP else 1.4 - 0.2 + 0.05 * math.sin(2 * math.pi * 1.3e6 * t) for t in time]
    write(tmp_path / "tran.dat", ["time", "v(vout)"], [time, values])
    figures = transient.load_step(tmp_path)
    assert "settle_us" not in figures
    assert "not settled" in figures["missing"]
    assert figures["undershoot_mv"] == pytest.approx(250.0, rel=0.01)


# wake-up: output rises after enable with tau 3 us, ready at 40 us, 0.2 uA in power-down

def wake_table(path, ready_at=40e-6, ready_before=False, final=1.4):
    tau, enable = 3e-6, transient.WAKE_EN
    time = grid(100e-6, 20e-9)
    vout = [0.0 if t < enable else final * (1 - math.exp(-(t - enable) / tau)) for t in time]
    ready = [1.8 if (t >= enable + ready_at or (ready_before and t < 2e-6)) else 0.0 for t in time]
    isup = [0.2e-6 if t < enable else 40e-6 for t in time]
    write(path / "tran.dat", ["time", "v(vout)", "v(ready)", "isup"], [time, vout, ready, isup])


def test_wakeup_known_answer(tmp_path):
    wake_table(tmp_path)
    figures = transient.wakeup(tmp_path)
    expected = 3.0 * math.log(100)
    assert figures["wake_us"] == pytest.approx(expected, abs=0.05)
    assert figures["ready_us"] == pytest.approx(40.0, abs=0.05)
    assert figures["ready_margin_us"] == pytest.approx(40.0 - expected, abs=0.1)
    assert figures["iq_pd_ua"] == pytest.approx(0.2, rel=1e-6)


def test_wakeup_ready_before_the_output_gives_a_negative_margin(tmp_path):
    wake_table(tmp_path, ready_at=5e-6)
    assert transient.wakeup(tmp_path)["ready_margin_us"] < 0


def test_wakeup_ready_high_before_enable_fails(tmp_path):
    wake_table(tmp_path, ready_before=True)
    with pytest.raises(MeasureError, match="before enable"):
        transient.wakeup(tmp_path)


def test_wakeup_output_that_never_rises_fails(tmp_path):
    wake_table(tmp_path, final=0.2)
    with pytest.raises(MeasureError, match="never woke"):
        transient.wakeup(tmp_path)


# line step: the output moves with each input edge, the assist currents are written beside it

def line_table(path, rise_mv, fall_mv, push_ua=0.01, pull_ua=0.02, columns=("push", "pull", "dq"), dq=0.9):
    time = grid(transient.LINE_END, 5e-9)

    def vout(t):
        if transient.LINE_UP <= t < transient.LINE_UP + 2e-6:
            return 1.4 + rise_mv * 1e-3 * math.sin(math.pi * (t - transient.LINE_UP) / 2e-6)
        if transient.LINE_DOWN <= t < transient.LINE_DOWN + 2e-6:
            return 1.4 - fall_mv * 1e-3 * math.sin(math.pi * (t - transient.LINE_DOWN) / 2e-6)
        return 1.4

    push = [push_ua * 1e-6 if abs(t - 20e-6) < 0.1e-6 else 1e-12 for t in time]
    pull = [pull_ua * 1e-6 if abs(t - 50e-6) < 0.1e-6 else 1e-12 for t in time]
    chosen = {"push": push, "pull": pull, "dq": [dq] * len(time)}
    write(path / "tran.dat", ["time", "v(vout)", *columns], [time, [vout(t) for t in time], *(chosen[c] for c in columns)])


@pytest.mark.parametrize("rise, fall", [(30.0, 45.0), (45.0, 30.0)])
def test_line_step_takes_the_larger_edge_in_both_orders(tmp_path, rise, fall):
    line_table(tmp_path, rise, fall)
    figures = transient.line_step(tmp_path)
    assert figures["line_step_mv"] == pytest.approx(45.0, rel=1e-3)


def test_line_step_assist_peaks(tmp_path):
    line_table(tmp_path, 10.0, 10.0, push_ua=3.0, pull_ua=0.5)
    figures = transient.line_step(tmp_path)
    assert figures["push_peak_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["pull_peak_ua"] == pytest.approx(0.5, rel=1e-6)


def test_line_step_without_the_assist_columns_fails(tmp_path):
    line_table(tmp_path, 10.0, 10.0, columns=("push", "dq"))
    with pytest.raises(MeasureError, match="no column pull"):
        transient.line_step(tmp_path)


def test_line_step_with_the_assist_nodes_not_found_fails(tmp_path):
    # a node name that the netlist lacks is tied to ground in the deck, so the push gate reads 0 V
    line_table(tmp_path, 10.0, 10.0, dq=0.0)
    with pytest.raises(MeasureError, match="did not reach the assist"):
        transient.line_step(tmp_path)


def test_line_step_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such result file"):
        transient.line_step(tmp_path)


def test_line_step_garbled_table_fails(tmp_path):
    cases = Path(__file__).parent / "cases" / "transient"
    shutil.copy(cases / "line_step_garbled.dat", tmp_path / "tran.dat")
    with pytest.raises(MeasureError, match="not a number"):
        transient.line_step(tmp_path)


# long wake-up: first wake with a 10 % bump, 1 ms power-down, second wake with a 3 % bump 40 us in

def wake_long_table(path, ready_in_pd=False, first_final=1.4, push_pd_ua=0.0, push_wake_ua=0.0, dq=0.9):
    tau = 3e-6
    enable, down, again = transient.WAKE_EN, transient.PD_AT, transient.WAKE_AGAIN
    time = grid(1200e-6, 50e-9)

    def vout(t):
        if t < enable:
            return 0.0
        if t < down:
            bump = 0.14 if enable + 20e-6 <= t < enable + 21e-6 else 0.0
            return first_final * (1 - math.exp(-(t - enable) / tau)) + bump
        if t < again:
            return first_final * math.exp(-(t - down) / 50e-6)
        bump = 0.042 if again + 40e-6 <= t < again + 41e-6 else 0.0
        return 1.4 * (1 - math.exp(-(t - again) / tau)) + bump

    def ready(t):
        if enable + 64e-6 <= t < down + (1e-3 if ready_in_pd else 0.1e-6):
            return 1.8
        return 1.8 if t >= again + 64e-6 else 0.0

    def push(t):
        if abs(t - 600e-6) < 0.1e-6:
            return push_pd_ua * 1e-6
        return push_wake_ua * 1e-6 if abs(t - (again + 5e-6)) < 0.1e-6 else 1e-12

    pull = [2e-6 if abs(t - 50e-6) < 0.1e-6 else 1e-12 for t in time]
    write(path / "tran.dat", ["time", "v(vout)", "v(ready)", "push", "pull", "dq"],
          [time, [vout(t) for t in time], [ready(t) for t in time], [push(t) for t in time], pull, [dq] * len(time)])


def test_wakeup_long_measures_the_second_wake(tmp_path):
    wake_long_table(tmp_path)
    figures = transient.wakeup_long(tmp_path)
    assert figures["wake_overshoot_pct"] == pytest.approx(3.0, rel=0.01)
    assert figures["wake_us"] == pytest.approx(41.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(64.0, abs=0.1)
    assert figures["ready_margin_us"] == pytest.approx(64.0 - 41.0, abs=0.2)
    assert figures["vout_pd_end_v"] == pytest.approx(1.4 * math.exp(-1e-3 / 50e-6), abs=1e-6)


@pytest.mark.parametrize("in_pd, on_wake", [(0.5, 4.0), (4.0, 0.5)])
def test_wakeup_long_assist_peaks_by_window(tmp_path, in_pd, on_wake):
    # the pull's 2 uA at 50 us falls in the first wake, which neither window holds
    wake_long_table(tmp_path, push_pd_ua=in_pd, push_wake_ua=on_wake)
    figures = transient.wakeup_long(tmp_path)
    assert figures["push_pd_ua"] == pytest.approx(in_pd, rel=1e-6)
    assert figures["push_wake_ua"] == pytest.approx(on_wake, rel=1e-6)
    assert figures["pull_pd_ua"] < 1e-3 and figures["pull_wake_ua"] < 1e-3


def test_wakeup_long_with_the_assist_nodes_not_found_fails(tmp_path):
    wake_long_table(tmp_path, dq=0.0)
    with pytest.raises(MeasureError, match="did not reach the assist"):
        transient.wakeup_long(tmp_path)


def test_wakeup_long_ready_held_through_power_down_fails(tmp_path):
    wake_long_table(tmp_path, ready_in_pd=True)
    with pytest.raises(MeasureError, match="before enable"):
        transient.wakeup_long(tmp_path)


def test_wakeup_long_without_a_first_wake_fails(tmp_path):
    wake_long_table(tmp_path, first_final=0.3)
    with pytest.raises(MeasureError, match="first wake failed"):
        transient.wakeup_long(tmp_path)


# restart after a power-off

def restart_table(path, off=3e-6, dip=0.3, bump=0.07, before=1.4, supply_back=True):
    """Settled at 1.4 V, supply down over 1 us from RESTART_DOWN, off for off, 10 us ramp.

    The output falls to dip while the supply is off, rises linearly to 1.4 V over 20 us
    from the ramp's start, with a 1 us bump on top 25 us after it.
    """
    down = transient.RESTART_DOWN
    ramp = down + 1e-6 + off
    time = grid(ramp + 60e-6, 20e-9)

    def supply(t):
        if t <= down:
            return 1.8
        if t <= down + 1e-6:
            return 1.8 * (1 - (t - down) / 1e-6)
        if t <= ramp or not supply_back:
            return 0.0
        return min(1.8, 1.8 * (t - ramp) / 10e-6)

    def vout(t):
        if t <= down:
            return before
        if t <= ramp:
            return before + (dip - before) * min(1.0, (t - down) / 1e-6)
        rise = min(1.4, dip + (1.4 - dip) * (t - ramp) / 20e-6)
        return rise + (bump if ramp + 25e-6 <= t < ramp + 26e-6 else 0.0)

    write(path / "tran.dat", ["time", "v(vout)", "v(sup)"],
          [time, [vout(t) for t in time], [supply(t) for t in time]])
    return ramp


@pytest.mark.parametrize("off", [3e-6, 1e-3])
def test_restart_known_answer(tmp_path, off):
    restart_table(tmp_path, off=off)
    figures = transient.restart(tmp_path)
    # 1.26 V is reached when 0.3 + 1.1 * t / 20 us crosses it: t = 17.45 us
    assert figures["restart_us"] == pytest.approx(20.0 * (1.26 - 0.3) / 1.1, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(5.0, rel=0.01)
    assert figures["vout_off_v"] == pytest.approx(0.3, abs=1e-3)


def test_restart_above_the_level_at_the_ramp_counts_zero(tmp_path):
    restart_table(tmp_path, dip=1.3, bump=0.0)
    assert transient.restart(tmp_path)["restart_us"] == 0.0


def test_restart_without_a_settled_output_fails(tmp_path):
    restart_table(tmp_path, before=0.5)
    with pytest.raises(MeasureError, match="not regulating"):
        transient.restart(tmp_path)


def test_restart_with_the_supply_never_back_fails(tmp_path):
    restart_table(tmp_path, supply_back=False)
    with pytest.raises(MeasureError, match="never goes off and comes back"):
        transient.restart(tmp_path)


def test_restart_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such result file"):
        transient.restart(tmp_path)


def test_restart_garbled_table_fails(tmp_path):
    (tmp_path / "tran.dat").write_text("time v(vout) v(sup)\n0.0 1.4 1.8\n1e-6 1.4\n")
    with pytest.raises(MeasureError, match="columns"):
        transient.restart(tmp_path)
