# ============================================================================
# test_measure_op_check.py: DC solution against dead-supply start
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from tools.measure import op_check
from tools.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases" / "op_check"


def write(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def settling(final, start, tau, stop=80e-6, step=20e-9):
    """Time and a trace that rises from start to final with time constant tau."""
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return time, [final + (start - final) * math.exp(-t / tau) for t in time]


def run_folder(folder, log="clean.log", dc=(1.4, 0.83), tran=(1.4, 0.83)):
    shutil.copy(CASES / log, folder / "run.log")
    write(folder / "op.dat", ["sup", "v(vout)", "v(x1.gate)"], [[1.8], [dc[0]], [dc[1]]])
    time, vout = settling(tran[0], 0.0, 4e-6)
    _, gate = settling(tran[1], 0.0, 3e-6)
    write(folder / "tran.dat", ["time", "v(vout)", "v(x1.gate)"], [time, vout, gate])
    return folder


# known answers

def test_one_operating_point_reads_near_zero(tmp_path):
    figures = op_check.op_check(run_folder(tmp_path))
    assert figures["op_delta_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["vout_op_v"] == pytest.approx(1.4)
    assert figures["vout_tran_v"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("tran, expected", [
    ((1.4007, 0.8302), 0.7),
    ((1.3998, 0.8295), 0.5),
    ((1.3993, 0.8303), 0.7),
])
def test_delta_takes_the_larger_node_in_either_order(tmp_path, tran, expected):
    figures = op_check.op_check(run_folder(tmp_path, tran=tran))
    assert figures["op_delta_mv"] == pytest.approx(expected, rel=1e-3)


def test_second_operating_point_is_caught(tmp_path):
    # the transient ends with the output dead and the pass gate at the input
    figures = op_check.op_check(run_folder(tmp_path, tran=(0.02, 1.8)))
    assert figures["op_delta_mv"] == pytest.approx(1380.0, rel=1e-3)


# failed DC solutions

@pytest.mark.parametrize("log, marker", [
    ("gmin_failed.log", "True gmin stepping failed"),
    ("transient_op.log", "Transient op started"),
    ("op_aborted.log", "Error"),
])
def test_failed_dc_solution_fails(tmp_path, log, marker):
    with pytest.raises(MeasureError, match=marker):
        op_check.op_check(run_folder(tmp_path, log=log))


def test_true_gmin_stepping_after_dynamic_failure_passes(tmp_path):
    text = (CASES / "true_gmin_completed.log").read_text()
    assert "Dynamic gmin stepping failed" in text
    op_check.check_dc_log(CASES / "true_gmin_completed.log")


def test_completed_gmin_stepping_passes(tmp_path):
    assert "Dynamic gmin stepping completed" in (CASES / "clean.log").read_text()
    op_check.op_check(run_folder(tmp_path))


# missing or garbled inputs

@pytest.mark.parametrize("name, message", [
    ("run.log", "no simulation log"),
    ("op.dat", "no such result file"),
    ("tran.dat", "no such result file"),
])
def test_missing_file_fails(tmp_path, name, message):
    (run_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasureError, match=message):
        op_check.op_check(tmp_path)


def test_garbled_dc_table_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "op.dat").write_text("sup v(vout) v(x1.gate)\n1.8 1.4OO 0.83\n")
    with pytest.raises(MeasureError, match="not a number"):
        op_check.op_check(tmp_path)


def test_dc_table_with_two_rows_fails(tmp_path):
    run_folder(tmp_path)
    write(tmp_path / "op.dat", ["sup", "v(vout)", "v(x1.gate)"], [[1.8, 1.8], [1.4, 1.4], [0.83, 0.83]])
    with pytest.raises(MeasureError, match="2 rows where 1"):
        op_check.op_check(tmp_path)


def test_missing_gate_column_fails(tmp_path):
    run_folder(tmp_path)
    time, vout = settling(1.4, 0.0, 4e-6)
    write(tmp_path / "tran.dat", ["time", "v(vout)"], [time, vout])
    with pytest.raises(MeasureError, match=r"no column v\(x1.gate\)"):
        op_check.op_check(tmp_path)


def test_unsettled_transient_fails(tmp_path):
    run_folder(tmp_path)
    time, gate = settling(0.83, 0.0, 3e-6)
    vout = [1.4 + 0.5e-3 * math.sin(2 * math.pi * 1e6 * t) for t in time]
    write(tmp_path / "tran.dat", ["time", "v(vout)", "v(x1.gate)"], [time, vout, gate])
    with pytest.raises(MeasureError, match="vout moves by 0.998 mV.*not settled"):
        op_check.op_check(tmp_path)


def test_short_transient_fails(tmp_path):
    run_folder(tmp_path)
    time, vout = settling(1.4, 0.0, 1e-6, stop=15e-6)
    write(tmp_path / "tran.dat", ["time", "v(vout)", "v(x1.gate)"], [time, vout, vout])
    with pytest.raises(MeasureError, match="too short"):
        op_check.op_check(tmp_path)


# entry point

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, tran=(1.4007, 0.83))))
    assert op_check.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["op_delta_mv"]) == pytest.approx(0.7, rel=1e-3)
    assert float(printed["vout_tran_v"]) == pytest.approx(1.4007, rel=1e-6)


def test_main_fails_on_a_bad_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log="gmin_failed.log")))
    assert op_check.main() == 1
    assert "gmin stepping failed" in capsys.readouterr().err
