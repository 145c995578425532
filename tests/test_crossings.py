# ============================================================================
# test_crossings.py: reporting of the crossing-corner runs
# ============================================================================

import subprocess

from tools.crossings import __main__ as runner


class Finished:
    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


def fake_signoff(outcomes):
    def run(command, capture_output, text):
        bench = command[5]
        return Finished(*outcomes[bench])
    return run


def test_every_bench_runs_and_a_miss_fails(tmp_path, monkeypatch, capsys):
    outcomes = {bench: (0, f"row {bench}_row, met on the schematic: 1 (at most 2)\n") for bench, _ in runner.RUNS}
    outcomes["stability"] = (1, "row phase_margin, missed on the schematic: 29 deg (at least 50)\n")
    monkeypatch.setattr(subprocess, "run", fake_signoff(outcomes))
    assert runner.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "stability: FAILED, signoff sim exit 1" in printed
    assert "missed on the schematic: 29 deg" in printed
    assert f"1 of {len(runner.RUNS)} benches failed" in printed
    assert (tmp_path / "summary.txt").read_text().strip() == printed.strip()
    assert all((tmp_path / f"{bench}.log").is_file() for bench, _ in runner.RUNS)


def test_a_crash_with_no_row_is_reported_failed(tmp_path, monkeypatch, capsys):
    outcomes = {bench: (0, "row x, met on the schematic\n") for bench, _ in runner.RUNS}
    outcomes["psrr"] = (2, "SIGNOFF ERROR: there is no bench psrr\n")
    monkeypatch.setattr(subprocess, "run", fake_signoff(outcomes))
    assert runner.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "psrr: FAILED, signoff sim exit 2" in printed
    assert "SIGNOFF ERROR: there is no bench psrr" in printed


def test_missing_signoff_fails(tmp_path, monkeypatch, capsys):
    def missing(command, capture_output, text):
        raise FileNotFoundError("signoff")
    monkeypatch.setattr(subprocess, "run", missing)
    assert runner.main(["--out", str(tmp_path)]) == 1
    assert f"{len(runner.RUNS)} of {len(runner.RUNS)} benches failed" in capsys.readouterr().out


def test_all_met_passes(tmp_path, monkeypatch):
    outcomes = {bench: (0, "row x, met on the schematic\n") for bench, _ in runner.RUNS}
    monkeypatch.setattr(subprocess, "run", fake_signoff(outcomes))
    assert runner.main(["--out", str(tmp_path)]) == 0
