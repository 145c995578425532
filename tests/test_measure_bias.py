# ============================================================================
# test_measure_bias.py: start-up time of the bias alone
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from tools.measure import bias
from tools.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases" / "bias"


def grid(stop, step=10e-9):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def ramp(time, end, final=1.8):
    return [final * min(1.0, t / end) for t in time]


# known answers

def test_exponential_after_the_ramp():
    # 90 % of a first-order rise with tau 2 us, started when the supply settles at 10 us
    tau, end = 2e-6, 10e-6
    time = grid(60e-6)
    values = [0.0 if t < end else 0.05 * (1 - math.exp(-(t - end) / tau)) for t in time]
    start, final = bias.bias_start(time, ramp(time, end), values)
    assert start == pytest.approx(tau * math.log(10), rel=0.01)
    assert final == pytest.approx(0.05, rel=1e-3)


def test_bias_up_before_the_supply_settles_gives_zero():
    end = 1e-3
    time = grid(end + 60e-6, 1e-6)
    values = [min(0.05, 0.05 * t / 0.5e-3) for t in time]
    start, _ = bias.bias_start(time, ramp(time, end), values)
    assert start == 0.0


def test_time_is_counted_from_the_supply_not_from_zero():
    # the same rise 3 us after t = 0 and 3 us after a 20 us ramp
    time = grid(80e-6)
    for end in (1e-9, 20e-6):
        values = [0.0 if t < end + 3e-6 else 0.05 for t in time]
        start, _ = bias.bias_start(time, ramp(time, end), values)
        assert start == pytest.approx(3e-6, abs=20e-9)


@pytest.mark.parametrize("first, second", [(2e-6, 6e-6), (6e-6, 2e-6)])
def test_a_dip_after_the_start_is_timed_from_its_recovery(first, second):
    # two dips below 90 %, lengths in both orders: the later recovery counts
    time = grid(60e-6)
    dips = [(5e-6, 5e-6 + first), (20e-6, 20e-6 + second)]
    values = [0.02 if any(a <= t < b for a, b in dips) else 0.05 for t in time]
    start, _ = bias.bias_start(time, [1.8] * len(time), values)
    assert start == pytest.approx(20e-6 + second, abs=20e-9)


# runs that must fail

def test_bias_that_never_starts_fails():
    time = grid(60e-6)
    with pytest.raises(MeasureError, match="never started"):
        bias.bias_start(time, [1.8] * len(time), [1e-6] * len(time))


def test_bias_that_has_not_settled_fails():
    time = grid(60e-6)
    values = [0.05 + 0.01 * math.sin(2 * math.pi * 1e6 * t) for t in time]
    with pytest.raises(MeasureError, match="not settled"):
        bias.bias_start(time, [1.8] * len(time), values)


def test_run_too_short_after_the_ramp_fails():
    time = grid(12e-6)
    with pytest.raises(MeasureError, match="after the supply settles"):
        bias.bias_start(time, ramp(time, 10e-6), [0.05] * len(time))


def test_dead_supply_fails():
    time = grid(20e-6)
    with pytest.raises(MeasureError, match="supply ends"):
        bias.bias_start(time, [0.0] * len(time), [0.05] * len(time))


# bench entry point on written runs

def test_live_case():
    figures = bias.measure(CASES / "live")
    assert figures["bias_start_us"] == pytest.approx(2.5, rel=1e-6)
    assert figures["bias_final_mv"] == pytest.approx(50.0, rel=1e-6)


def test_dead_case_fails():
    with pytest.raises(MeasureError, match="never started"):
        bias.measure(CASES / "dead")


def test_error_in_the_log_fails():
    with pytest.raises(MeasureError, match="Error"):
        bias.measure(CASES / "failed")


def test_missing_log_fails(tmp_path):
    shutil.copy(CASES / "live" / "tran.dat", tmp_path)
    with pytest.raises(MeasureError, match="no simulation log"):
        bias.measure(tmp_path)


def test_missing_column_fails(tmp_path):
    shutil.copy(CASES / "live" / "run.log", tmp_path)
    text = (CASES / "live" / "tran.dat").read_text().replace("bias", "other")
    (tmp_path / "tran.dat").write_text(text)
    with pytest.raises(MeasureError, match="no column bias"):
        bias.measure(tmp_path)


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "live" / "run.log", tmp_path)
    (tmp_path / "tran.dat").write_text("time v(sup) bias\n0 1.8 0.0\n1e-6 1.8 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        bias.measure(tmp_path)


def test_main_exit_status(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "live"))
    assert bias.main() == 0
    assert "bias_start_us = 2.5" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "dead"))
    assert bias.main() == 1
    assert "never started" in capsys.readouterr().err
