# ------------------------------------------------------------------------------
# test_gmid.py : gm/ID sweep, extraction and lookup
# ------------------------------------------------------------------------------
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tools.gmid import GmidError, lookup, model_header
from tools.gmid.__main__ import main
from tools.gmid.extract import read_table, table_rows, write_table
from tools.gmid.kit import header_files
from tools.gmid.sweep import (check_log, parse_wrdata, read_point, run_deck, sweep_device,
                              write_deck, Point)

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
TABLES = Path(__file__).resolve().parent.parent / "tools" / "gmid" / "tables"

WIDTH_UM = 5.0


def rows_as_columns(rows):
    data = np.array(rows)
    names = ("l_um", "vds_v", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gm_gds", "ft_mhz",
             "cgg_ff_per_um", "vth_v")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------
def test_square_law_gm_id():
    values = read_point(CASES / "square_law.txt")
    table = rows_as_columns(table_rows(1.0, 0.6, values, WIDTH_UM))

    expected = 2 / (table["vgs_v"] - 0.4)
    assert np.allclose(table["gm_id_per_v"], expected, rtol=0.02)
    assert np.allclose(table["id_ua_per_um"], 1e-4 * (table["vgs_v"] - 0.4) ** 2 / WIDTH_UM * 1e6,
                       rtol=1e-6)
    assert np.allclose(table["cgg_ff_per_um"], 12.0 / WIDTH_UM, rtol=1e-6)
    assert np.allclose(table["ft_mhz"], 2e-4 * (table["vgs_v"] - 0.4) / (2 * math.pi * 12e-15) / 1e6,
                       rtol=1e-6)


def test_weak_inversion_gm_id():
    values = read_point(CASES / "weak_inversion.txt")
    table = rows_as_columns(table_rows(1.0, 0.6, values, WIDTH_UM))

    thermal_voltage = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert np.allclose(table["gm_id_per_v"], 1 / (1.4 * thermal_voltage), rtol=0.02)


def test_pfet_magnitudes():
    values = read_point(CASES / "pfet_square_law.txt")
    table = rows_as_columns(table_rows(1.0, 0.6, values, WIDTH_UM))

    assert np.all(table["vgs_v"] > 0)
    assert np.allclose(table["vth_v"], 0.4)
    assert np.allclose(table["gm_id_per_v"], 2 / (table["vgs_v"] - 0.4), rtol=0.02)


def test_slope_check_catches_factor_of_two():
    values = read_point(CASES / "square_law_half_gm.txt")
    with pytest.raises(GmidError, match=r"disagrees with d\(ln ID\)/dVGS"):
        table_rows(1.0, 0.6, values, WIDTH_UM)


# ------------------------------------------------------------------------------
# Broken ngspice output
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("missing.txt", "is missing"),
    ("empty.txt", "is empty"),
    ("header_only.txt", "no data rows"),
    ("garbled.txt", "line 6 holds a non-number"),
    ("short_row.txt", "line 6 has 7 fields, expected 9"),
    ("wrong_columns.txt", "8 columns in its header, expected 9"),
])
def test_broken_output_fails(name, message):
    with pytest.raises(GmidError, match=re.escape(message)):
        parse_wrdata(CASES / name)


def test_wrong_vgs_grid_fails():
    with pytest.raises(GmidError, match="expected VGS grid"):
        read_point(CASES / "square_law.txt", expected_vgs=np.arange(0.05, 1.85, 0.05))


def test_failed_log_fails():
    with pytest.raises(GmidError, match="could not find a valid modelname"):
        check_log(CASES / "ngspice_failed.log", 0)


def test_nonzero_exit_fails():
    with pytest.raises(GmidError, match="exited with status 1"):
        check_log(CASES / "ngspice_failed.log", 1)


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* unknown model\nvd d 0 0.6\nvg g 0 0.7\n"
                    "m1 d g 0 0 no_such_model l=1u w=5u\n"
                    ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(GmidError, match="ngspice (exited with status|reported a failure)"):
        run_deck(deck)


# ------------------------------------------------------------------------------
# Kit lookup
# ------------------------------------------------------------------------------
def test_unknown_kit_fails():
    with pytest.raises(GmidError, match="PDK kit 'nokit' not found"):
        model_header("tt", kit="nokit")


def test_unknown_kit_fails_on_command_line(tmp_path, capsys):
    assert main(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "PDK kit 'nokit' not found" in capsys.readouterr().err


def test_missing_model_file_fails(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(Path(header_files("tt")[0]).parents[1], combined,
                    ignore=shutil.ignore_patterns("*.spice"), dirs_exist_ok=True)
    (combined / "continuous" / "parameters_fet_tt.spice").write_text("* stub\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(GmidError, match=r"missing model file\(s\) for corner tt: .*parameters_res_nom"):
        model_header("tt")


def test_header_matches_corner():
    header = model_header("ss_cold")
    assert "continuous/parameters_fet_ss.spice" in header
    assert "rescap/res_high__cap_high__lin.spice" in header
    assert ".lib" not in header
    assert header.rstrip().endswith(".temp -40")


# ------------------------------------------------------------------------------
# Real ngspice run
# ------------------------------------------------------------------------------
def test_short_ngspice_sweep(tmp_path):
    points = sweep_device("nfet_01v8", "tt", tmp_path, lengths=(1.0,), vds_values=(0.6,),
                          vgs_start=0.3, vgs_stop=1.0, vgs_step=0.1)
    values = points[Point(1.0, 0.6)]
    table = rows_as_columns(table_rows(1.0, 0.6, values, WIDTH_UM, "nfet_01v8 tt"))

    gm_id = table["gm_id_per_v"]
    assert len(gm_id) == 8
    assert np.all((gm_id > 1) & (gm_id < 40))
    assert gm_id[0] > 15
    assert np.all(np.diff(gm_id) < 0)
    assert "set num_threads=1" in (tmp_path / "sweep.sp").read_text()


# ------------------------------------------------------------------------------
# Table lookup
# ------------------------------------------------------------------------------
def test_lookup_on_synthetic_table(tmp_path):
    values = read_point(CASES / "square_law.txt")
    write_table(tmp_path / "nfet_01v8_tt.csv", "nfet_01v8", "tt",
                table_rows(1.0, 0.6, values, WIDTH_UM))

    point = lookup("nfet_01v8", "tt", 1.0, 0.6, 10.0, table_dir=tmp_path)
    assert point["vgs_v"] == pytest.approx(0.6, abs=0.01)
    assert point["id_ua_per_um"] == pytest.approx(1e-4 * 0.2 ** 2 / WIDTH_UM * 1e6, rel=0.1)


def test_lookup_on_committed_table():
    table = read_table(TABLES / "nfet_01v8_tt.csv")
    point = lookup("nfet_01v8", "tt", 1.0, 0.6, 15.0)

    curve = (table["l_um"] == 1.0) & (table["vds_v"] == 0.6)
    assert table["vgs_v"][curve].min() < point["vgs_v"] < table["vgs_v"][curve].max()
    assert 0.1 < point["id_ua_per_um"] < 10
    assert point["gm_gds"] > 10
    assert point["ft_mhz"] > 0


def test_lookup_out_of_range_fails():
    with pytest.raises(GmidError, match="outside"):
        lookup("nfet_01v8", "tt", 1.0, 0.6, 80.0)
    with pytest.raises(GmidError, match="no curve at L 0.3 um"):
        lookup("nfet_01v8", "tt", 0.3, 0.6, 15.0)


def test_committed_tables_are_small_and_marked():
    tables = sorted(TABLES.glob("*.csv"))
    assert len(tables) == 12
    for table in tables:
        assert table.stat().st_size < 60_000
        assert table.read_text().startswith("# generated by tools/gmid")
