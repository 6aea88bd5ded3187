"""Corner tables of the characterisation benches from signoff sim output."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_table  # noqa: E402

OUTPUT = """signoff sim benches/characterisation.toml overload --corner tt
overload tt: peak_mv=741.62, recovery_ns=472.15
Not a sign-off. Schematic of gain_stage, sf_driver, beta_bias; runs in build/signoff
overload ss_cold: ngspice: Error: overload: the output is still outside the band at the end of the run; see run.log
"""


def table(tmp_path, corners, capsys):
    output = tmp_path / "overload.txt"
    output.write_text(OUTPUT)
    status = bench_table.main([str(output), "overload", "recovery_ns", "peak_mv", "--corners", corners])
    printed = capsys.readouterr().out
    print(printed)
    return status, printed


def test_every_figure_printed(tmp_path, capsys):
    status, printed = table(tmp_path, "tt", capsys)
    assert status == 0
    assert "| recovery_ns | 472.15 |" in printed


def test_corner_with_error_fails(tmp_path, capsys):
    status, printed = table(tmp_path, "tt ss_cold", capsys)
    assert status == 1
    assert "| recovery_ns | 472.15 | none |" in printed
    assert "Error: no figure for recovery_ns at ss_cold, peak_mv at ss_cold" in printed


def test_missing_output_fails(tmp_path, capsys):
    status = bench_table.main([str(tmp_path / "none.txt"), "overload", "recovery_ns", "--corners", "tt"])
    assert status == 1
    assert "Error: cannot read" in capsys.readouterr().out
