"""Known-answer tests of the device margin measurement."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "margins"
sys.path.insert(0, str(ROOT / "scripts"))

import device_margins  # noqa: E402


def run_folder(tmp_path, devices, log="run.log"):
    """Lay out a run folder as signoff sim leaves it, from the named case files."""
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / devices, tmp_path / "devices.txt")
    shutil.copy(CASES / log, tmp_path / "run.log")
    return tmp_path


def printed(capsys):
    text = capsys.readouterr().out
    print(text)
    return text


@pytest.mark.parametrize("devices", ["devices_least_first.txt", "devices_least_last.txt"])
def test_least_margin_known_answer(tmp_path, capsys, devices):
    status = device_margins.main([str(run_folder(tmp_path, devices))])
    text = printed(capsys)
    assert status == 0
    assert "margin_mv = 42.0" in text
    assert "swing_mv = 84.0" in text
    assert "least margin: m.xdut.xdrv.xm4.msky130_fd_pr__nfet_01v8 (sf_driver xm4, sink)" in text


def test_roles_and_exclusions(tmp_path):
    rows = {row["instance"].split(".")[2] + "." + row["instance"].split(".")[3]: row
            for row in device_margins.margins(run_folder(tmp_path, "devices_least_first.txt"))}

    # a finger drawn with drain and source swapped reads a negative vds
    assert rows["xcore.x0"]["device"] == "Mp1" and rows["xcore.x0"]["margin_mv"] == pytest.approx(424.7)
    assert rows["xcore.x3"]["device"] == "Mn3"
    assert rows["xcore.x4"]["device"] == "Mp4" and rows["xcore.x4"]["margin_mv"] == pytest.approx(519.0)
    assert rows["xdrv.xm3"]["margin_mv"] == pytest.approx(50.0)

    # switches, dummies and the start-up kick are listed, not counted
    assert not rows["xcore.x5"]["counted"] and rows["xcore.x5"]["device"] == "Msw, Mbs, Mbg, Mpg, Mng"
    assert not rows["xcore.x6"]["counted"] and rows["xcore.x6"]["device"] == "dummy"
    assert not rows["xgain.xm5"]["counted"]
    assert not rows["xbias.xm7"]["counted"]
    assert sum(row["counted"] for row in rows.values()) == 14


def test_pmos_with_swapped_terminals_is_least(tmp_path, capsys):
    status = device_margins.main([str(run_folder(tmp_path, "devices_pmos_least.txt"))])
    text = printed(capsys)
    assert status == 0
    assert "margin_mv = 7.0" in text
    assert "(rx_core Mp4, feedforward source)" in text


def test_table_written(tmp_path, capsys):
    folder = run_folder(tmp_path, "devices_least_last.txt")
    assert device_margins.main([str(folder)]) == 0
    lines = (folder / "margins.csv").read_text().splitlines()
    assert lines[0] == "instance,block,device,role,vds_v,vdsat_v,margin_mv,counted,reason"
    assert lines[1] == "m.xdut.xdrv.xm4.msky130_fd_pr__nfet_01v8,sf_driver,xm4,sink,0.3270,0.2850,42.0,yes,"
    assert len(lines) == 19


@pytest.mark.parametrize("devices, message", [
    ("devices_garbled.txt", "is not a number"),
    ("devices_no_vdsat.txt", "has no vdsat"),
    ("devices_unknown_role.txt", "no role for a core nfet with its gate on xdut.xcore.xtia_spare"),
    ("devices_not_in_netlist.txt", "no instance x99 in rx_core"),
    ("devices_unlisted_name.txt", "xm15 of beta_bias has no role"),
])
def test_bad_listing_fails(tmp_path, capsys, devices, message):
    status = device_margins.main([str(run_folder(tmp_path, devices))])
    text = printed(capsys)
    assert status == 1
    assert message in text
    assert "margin_mv =" not in text


def test_missing_listing_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "devices_least_first.txt")
    (folder / "devices.txt").unlink()
    assert device_margins.main([str(folder)]) == 1
    assert "no device listing" in printed(capsys)


def test_missing_netlist_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "devices_least_first.txt")
    (folder / "cells.spice").unlink()
    assert device_margins.main([str(folder)]) == 1
    assert "no netlist" in printed(capsys)


def test_unsettled_run_fails(tmp_path, capsys):
    status = device_margins.main([str(run_folder(tmp_path, "devices_least_first.txt", "run_unsettled.log"))])
    assert status == 1
    assert "levels still moved by 2.5 mV" in printed(capsys)


def test_run_without_drift_fails(tmp_path, capsys):
    status = device_margins.main([str(run_folder(tmp_path, "devices_least_first.txt", "run_no_drift.log"))])
    assert status == 1
    assert "prints no drift_mv" in printed(capsys)


def test_empty_listing_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "devices_least_first.txt")
    (folder / "devices.txt").write_text("\n")
    assert device_margins.main([str(folder)]) == 1
    assert "lists no device" in printed(capsys)


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert device_margins.main([]) == 1
    assert "SIGNOFF_DIR is not set" in printed(capsys)
