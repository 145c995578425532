# ============================================================================
# test_typical.py: missed rows against failed benches of make typical
# ============================================================================

import shutil
from pathlib import Path

import pytest

from tools import typical

CASES = Path(__file__).parent / "cases" / "typical"


def capture(folder, bench, case, status):
    shutil.copy(CASES / f"{case}.txt", folder / f"{bench}.txt")
    (folder / f"{bench}.status").write_text(f"{status}\n")
    return str(folder / f"{bench}.txt")


def test_missed_rows_are_listed_and_pass(tmp_path, capsys):
    files = [capture(tmp_path, "psrr", "psrr", 1), capture(tmp_path, "wakeup_long", "wakeup_long", 0)]
    assert typical.main(["typical", *files]) == 0
    out = capsys.readouterr().out
    assert "rows missed: 4" in out
    assert "psrr: psrr_100k, missed on the schematic: 19.40246 dB" in out
    assert "psrr_dc_5m" not in out
    assert "benches failed: 0 of 2" in out


@pytest.mark.parametrize("bench", ["ringing", "quiescent"])
def test_failed_bench_fails_beside_a_missed_row(tmp_path, capsys, bench):
    files = [capture(tmp_path, bench, bench, 1), capture(tmp_path, "psrr", "psrr", 1)]
    assert typical.main(["typical", *files]) == 1
    out = capsys.readouterr().out
    assert f"{bench}: failed:" in out
    assert "benches failed: 1 of 2" in out
    assert "rows missed: 4" in out


def test_run_lines_and_rows_are_sorted():
    text = (CASES / "ringing.txt").read_text()
    figures, missed, problems = typical.read_run("ringing", text, 1)
    assert figures == [] and missed == []
    assert any("exited with 1" in problem for problem in problems)
    assert any(problem.startswith("row ringing_0pf, not measured") for problem in problems)
    assert "no figures" in problems


@pytest.mark.parametrize("case", ["garbled", "empty"])
def test_garbled_or_empty_output_fails(tmp_path, case):
    assert typical.main(["typical", capture(tmp_path, "psrr", case, 1)]) == 1


def test_unexpected_exit_status_fails(tmp_path):
    assert typical.main(["typical", capture(tmp_path, "wakeup_long", "wakeup_long", 2)]) == 1


def test_missing_status_fails(tmp_path):
    shutil.copy(CASES / "psrr.txt", tmp_path / "psrr.txt")
    assert typical.main(["typical", str(tmp_path / "psrr.txt")]) == 1


def test_figure_that_is_not_a_number_fails():
    text = "psrr tt: psrr_100k_db=nan, psrr_1m_db=7.8\nNot a sign-off. Schematic of celer_core\n"
    _, _, problems = typical.read_run("psrr", text, 0)
    assert problems and "psrr_100k_db=nan" in problems[0]


def test_mismatch_summary_is_read_as_figures():
    text = ("psrr tt: psrr_100k_db=35.124, psrr_1m_db=22.325\n"
            "psrr tt mismatch: psrr_100k_db=32.154..35.307(sigma 2.23), psrr_1m_db=21.325..23.307(sigma 1.4)\n"
            "row psrr_100k_mismatch, met on the schematic: 32.154 dB (at least 30) at tt sample 1; 2 values\n"
            "Not a sign-off. Schematic of celer_core\n")
    figures, missed, problems = typical.read_run("psrr", text, 0)
    assert len(figures) == 2 and missed == [] and problems == []
