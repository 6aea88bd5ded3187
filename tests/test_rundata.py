"""Known-answer tests of the run readers behind the datasheet's plots."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import rundata  # noqa: E402


def test_figures_known_answer():
    figures = rundata.read_figures(CASES / "rundata_run.log",
                                   ["tz_hg_dbohm", "current_10pct_ua", "peak_error_20ua_pct"])
    print(figures)
    assert figures == {"tz_hg_dbohm": pytest.approx(74.99783), "current_10pct_ua": pytest.approx(104.381),
                       "peak_error_20ua_pct": pytest.approx(0.852565)}


def test_figure_without_value_fails():
    with pytest.raises(rundata.RunDataError, match="not a number"):
        rundata.read_figures(CASES / "rundata_run_no_value.log", ["in_rms_na"])


def test_missing_figure_fails():
    with pytest.raises(rundata.RunDataError, match="prints no offset_mv"):
        rundata.read_figures(CASES / "rundata_run.log", ["tz_hg_dbohm", "offset_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(rundata.RunDataError, match="no run log"):
        rundata.read_figures(tmp_path / "run.log", ["offset_mv"])


def test_table_known_answer():
    table = rundata.read_table(CASES / "rundata_linearity.dat",
                               ["current_a", "peak_v", "ideal_v", "peak_error_pct"])
    print(table)
    assert table["current_a"] == pytest.approx([1e-6, 20e-6, 100e-6])
    assert table["peak_error_pct"] == pytest.approx([1.05155, 0.852565, -8.88639])


@pytest.mark.parametrize("case, columns, rows, message", [
    ("rundata_short_row.dat", ["frequency", "tz_dbohm"], 2, "1 fields, not 2"),
    ("rundata_not_a_number.dat", ["time", "out_v"], 2, "not finite"),
    ("rundata_wrong_columns.dat", ["frequency", "onoise_density"], 2, "has columns"),
    ("rundata_linearity.dat", ["current_a", "peak_v", "ideal_v", "peak_error_pct"], 10, "fewer than 10"),
])
def test_garbled_table_fails(case, columns, rows, message):
    print(f"reading {case}")
    with pytest.raises(rundata.RunDataError, match=message):
        rundata.read_table(CASES / case, columns, min_rows=rows)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(rundata.RunDataError, match="no data file"):
        rundata.read_table(tmp_path / "ac_hg.dat", ["frequency", "tz_dbohm"])
    (tmp_path / "ac_hg.dat").write_text("\n")
    with pytest.raises(rundata.RunDataError, match="is empty"):
        rundata.read_table(tmp_path / "ac_hg.dat", ["frequency", "tz_dbohm"])


def test_extraction_is_recognised(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench wave_ac\n* rx_core, extracted by Magic\n")
    assert rundata.is_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench wave_ac\n* rx_core\n")
    assert not rundata.is_extracted(tmp_path)
    with pytest.raises(rundata.RunDataError, match="no netlist"):
        rundata.is_extracted(tmp_path / "missing")
