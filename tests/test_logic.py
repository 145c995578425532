# ============================================================================
# test_logic.py: readers of the celer_ctrl testbench and co-simulation
# ============================================================================

from pathlib import Path

import pytest

from tools.logic import bench, cosim

CASES = Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Testbench output
# ---------------------------------------------------------------------------

def test_clean_run_reads_its_counters():
    counters = bench.parse_output(read("tb_clean.log"))
    assert counters == {"clock_edges": 5920, "ready_rises": 67, "checks": 177324,
                        "check_failures": 0, "unknown_outputs": 0}


def test_planted_fault_run_reads_its_mismatches():
    counters = bench.parse_output(read("tb_fault.log"))
    assert counters["check_failures"] == 71001
    assert counters["unknown_outputs"] == 0


def test_unknown_outputs_are_read_apart_from_failures():
    text = read("tb_clean.log").replace("unknown_outputs 0", "unknown_outputs 7")
    counters = bench.parse_output(text)
    assert (counters["check_failures"], counters["unknown_outputs"]) == (0, 7)


@pytest.mark.parametrize("name", ["tb_truncated.log", "tb_garbled.log"])
def test_truncated_or_garbled_output_fails(name):
    with pytest.raises(bench.BenchError):
        bench.parse_output(read(name))


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_output("")


def test_missing_counter_fails():
    text = read("tb_clean.log").replace("unknown_outputs 0\n", "")
    with pytest.raises(bench.BenchError, match="unknown_outputs"):
        bench.parse_output(text)


def test_repeated_counter_fails():
    text = read("tb_clean.log").replace("check_failures 0", "check_failures 0\ncheck_failures 3")
    with pytest.raises(bench.BenchError, match="check_failures"):
        bench.parse_output(text)


def test_time_limit_fails():
    with pytest.raises(bench.BenchError, match="time limit"):
        bench.parse_output("time limit reached\n" + read("tb_clean.log"))


def test_too_few_checks_fails():
    text = read("tb_clean.log").replace("checks 177324", "checks 12")
    with pytest.raises(bench.BenchError, match="checks"):
        bench.parse_output(text)


def test_ready_never_rising_fails():
    text = read("tb_clean.log").replace("ready_rises 67", "ready_rises 0")
    with pytest.raises(bench.BenchError, match="ready"):
        bench.parse_output(text)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--out", str(tmp_path / "run")]) != 0


# ---------------------------------------------------------------------------
# Co-simulation deck
# ---------------------------------------------------------------------------

def test_cosim_run_reads_and_passes():
    values = cosim.parse_measures(read("cosim_clean.log"))
    assert values["ready_rise"] == pytest.approx(68.505e-6)
    assert values["pd_fall"] == pytest.approx(5.31e-6)
    assert cosim.judge(values) == []


def test_expected_edges_follow_the_clock():
    # wake at 5.31 us, first edge at 5.5 us, ready on the 64th edge
    assert cosim.first_edge_after(5.31) == pytest.approx(5.5)
    assert cosim.first_edge_after(0.2) == pytest.approx(0.5)
    expected = cosim.expected_times()
    assert expected["ready_rise"] == pytest.approx(68.5)
    assert expected["ready_again"] == pytest.approx(143.5)


@pytest.mark.parametrize("name, value", [
    ("ready_rise", 69.505e-6),       # one edge late
    ("ready_rise", 34.25e-6),        # half the count
    ("ready_again", 144.505e-6),
    ("pd_fall", 5.5e-6),             # released on the clock instead of at once
    ("ready_fall", 80.5e-6),
])
def test_cosim_wrong_edge_is_flagged(name, value):
    values = cosim.parse_measures(read("cosim_clean.log"))
    values[name] = value
    problems = cosim.judge(values)
    assert len(problems) == 1 and name in problems[0]


def test_cosim_swapped_levels_are_flagged():
    values = cosim.parse_measures(read("cosim_clean.log"))
    values["tap3_loaded"], values["tap4_loaded"] = values["tap4_loaded"], values["tap3_loaded"]
    assert len(cosim.judge(values)) == 2


def test_cosim_failed_measure_fails():
    with pytest.raises(cosim.CosimError, match="ready_rise"):
        cosim.parse_measures(read("cosim_failed_measure.log"))


def test_cosim_garbled_value_fails():
    text = read("cosim_clean.log").replace("5.310000e-06", "nan")
    with pytest.raises(cosim.CosimError, match="pd_fall"):
        cosim.parse_measures(text)
    text = read("cosim_clean.log").replace("5.310000e-06", "5.31e-06x")
    with pytest.raises(cosim.CosimError, match="pd_fall"):
        cosim.parse_measures(text)


def test_cosim_empty_output_fails():
    with pytest.raises(cosim.CosimError):
        cosim.parse_measures("")
