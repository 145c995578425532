# ============================================================================
# test_measure_loop.py: double injection and margin pickers
# ============================================================================

import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from tools.measure import loop
from tools.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases" / "loop"


def sweep(start=1.0, stop=1e10, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def two_pole(gain, pole1, pole2, sign=1.0):
    return lambda f: sign * gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def hand_margin(response):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > 1 else (low, middle)
    return 180.0 + math.degrees(cmath.phase(response(low))), low


# combination of the two injections

def test_return_ratio_of_ideal_voltage_loop():
    # an ideal voltage loop of gain 10: Tv = 10 and Ti infinite
    assert loop.return_ratio(10.0, 1e12) == pytest.approx(10.0, rel=1e-6)


def test_return_ratio_of_ideal_current_loop():
    assert loop.return_ratio(1e12, 7.0) == pytest.approx(7.0, rel=1e-6)


def test_return_ratio_symmetric_loading():
    # equal impedances on both sides: Tv = Ti = 2T+1
    true = 5.0
    assert loop.return_ratio(2 * true + 1, 2 * true + 1) == pytest.approx(true)


# margins of known responses

def test_two_pole_margin_matches_hand_value():
    response = two_pole(1000.0, 1e3, 1.59e6)
    frequency = sweep()
    crossings = loop.unity_crossings(frequency, [response(f) for f in frequency])
    expected, f_cross = hand_margin(response)
    assert len(crossings) == 1
    assert crossings[0][1] == pytest.approx(expected, abs=0.3)
    assert crossings[0][0] == pytest.approx(f_cross, rel=0.01)


def test_second_pole_off_by_two_is_caught():
    frequency = sweep()
    nominal = loop.unity_crossings(frequency, [two_pole(1000.0, 1e3, 1.59e6)(f) for f in frequency])
    shifted = loop.unity_crossings(frequency, [two_pole(1000.0, 1e3, 0.795e6)(f) for f in frequency])
    assert nominal[0][1] - shifted[0][1] > 5.0


def test_swapped_sign_is_caught():
    frequency = sweep()
    negative = loop.unity_crossings(frequency, [two_pole(1000.0, 1e3, 1.59e6, -1.0)(f) for f in frequency])
    expected, _ = hand_margin(two_pole(1000.0, 1e3, 1.59e6))
    assert negative[0][1] == pytest.approx(expected - 180.0, abs=0.3)


def test_worst_margin_picks_smallest_in_both_orders():
    assert loop.worst_margin([(1e6, 70.0), (5e7, 20.0)]) == (5e7, 20.0)
    assert loop.worst_margin([(1e6, 20.0), (5e7, 70.0)]) == (1e6, 20.0)


def test_every_crossing_is_found():
    # a resonance of Q 10 at 4 MHz lifts the loop above unity again past its first crossing
    def response(f):
        ratio = f / 4e6
        return 1000.0 / (1 + 1j * f / 1e3) / (1 - ratio ** 2 + 1j * ratio / 10.0)

    frequency = sweep()
    crossings = loop.unity_crossings(frequency, [response(f) for f in frequency])
    assert len(crossings) == 3
    assert loop.worst_margin(crossings) == min(crossings, key=lambda c: c[1])


def test_no_crossing_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="never crosses unity"):
        loop.worst_margin(loop.unity_crossings(frequency, [0.5 / (1 + 1j * f / 1e3) for f in frequency]))


def test_gain_margin_of_three_pole_loop():
    # three equal poles: phase -180 where f = p*sqrt(3), |T| = A/8
    def response(f):
        return 4.0 / (1 + 1j * f / 1e6) ** 3

    frequency = sweep()
    margin, bound = loop.gain_margin(frequency, [response(f) for f in frequency])
    assert not bound
    assert margin == pytest.approx(20 * math.log10(2.0), abs=0.1)


# reading the bench output

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such result file"):
        loop.figures(tmp_path / "loop.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency tv tv ti ti\n 1.0 1.0 0.0 1.0 nan\n 2.0 1.0 x 1.0 0.0\n")
    with pytest.raises(MeasureError):
        loop.figures(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency tv tv ti ti\n 1.0 1.0 0.0 1.0\n")
    with pytest.raises(MeasureError, match="columns"):
        loop.figures(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        loop.figures(path)


def test_transient_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nTransient op started\nTransient op finished successfully\n")
    with pytest.raises(MeasureError, match="Transient op"):
        loop.check_log(log)


# the probe and measures of the stability bench on a known loop

def test_probe_on_two_pole_deck_within_two_degrees(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / "two_pole_loop.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "two_pole_loop.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    result = loop.figures(tmp_path / "loop.dat")

    # hand value: A0 = 1000, poles at 1 kHz and 1/(1 Mohm * 0.1 pF)
    response = two_pole(1000.0, 1.0 / (2 * math.pi * 1e6 * 159.155e-12), 1.0 / (2 * math.pi * 1e6 * 0.1e-12))
    expected, f_cross = hand_margin(response)
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=2.0)
    assert result["unity_mhz"] * 1e6 == pytest.approx(f_cross, rel=0.02)
