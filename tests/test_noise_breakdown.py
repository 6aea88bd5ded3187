"""Known-answer tests of the noise budget grouping in scripts/noise_breakdown.py."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "noise_breakdown.py"
sys.path.insert(0, str(ROOT / "scripts"))

import noise_breakdown  # noqa: E402

# Over 1 kOhm every 1 uV rms is 1 nA. Each device's parts (id, 1overf, thermal) repeat its total and
# must not count again, and both parts of a resistor (body and head) add as powers, as do the
# devices of one line: Rf is 30 and 40 uV, so 50 nA. Taking the parts twice would read Rf as
# 70.7 nA, and adding rms values instead of powers would read it as 70 nA.
KNOWN = {
    "Rf": 50.0,
    "Mp1, Mn2, Mn3, Mp4": 50.0,
    "Rg": 40.0,
    "gain stage": 100.0,
    "followers": 20.0,
    "Rb and Rs": 25.0,
    "bias": 12.0,
    "low-gain switch and Rf_lg": 15.0,
    "fixture (20 ohm, gain pin)": 16.0,
    "other": 0.0,
}
KNOWN_TOTAL = math.sqrt(18250)

# listings that must give no table
FAILING = ["noise_breakdown_no_total", "noise_breakdown_garbled", "noise_breakdown_extracted",
           "noise_breakdown_squared", "noise_breakdown_missing"]


def run(name):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / f"{name}.txt")],
                          capture_output=True, text=True, timeout=60)
    print(done.stdout)
    return done


def test_known_answer():
    print("grouping noise_breakdown_known")
    lines, total, tz, parts = noise_breakdown.breakdown(CASES / "noise_breakdown_known.txt")
    assert tz == 1000.0
    for line, answer in KNOWN.items():
        print(f"  {line}: {lines[line]:.4f} nA (hand {answer})")
        assert abs(lines[line] - answer) < 0.01, f"{line} = {lines[line]}, not {answer}"
    assert abs(total - KNOWN_TOTAL) < 0.01
    assert abs(parts["xdut.xcore.xtia.xrf.rhead"] - 40.0) < 0.01


def test_known_answer_table():
    done = run("noise_breakdown_known")
    assert done.returncode == 0
    assert "| Rf | 50.0 | 55 | -9 %, within |" in done.stdout
    assert "| gain stage | 100.0 | 80 | +25 %, outside |" in done.stdout
    assert "| total, root-sum-square | 135.1 | 125 |" in done.stdout


@pytest.mark.parametrize("name", FAILING)
def test_bad_input_fails(name):
    done = run(name)
    assert done.returncode != 0, f"{name} gave a table"
    assert "Error:" in done.stdout
    assert "| Rf |" not in done.stdout
