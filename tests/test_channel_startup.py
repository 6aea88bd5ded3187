"""Known-answer tests of the channel start-up bench, run on stand-in channels."""

import math
import re
from pathlib import Path

import pytest

from test_measurements import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/startup"
BENCH = ROOT / "benches/channel_startup.sp"

TROUBLE = re.compile(r"^\s*(error|warning)|failed!", re.I | re.M)
NAMES = ["ramp_1us_cm_us", "ramp_1us_diff_us", "ramp_10us_cm_us", "ramp_10us_diff_us", "startup_us"]

SUPPLY = 1.8
BAND = 5e-3


def lag(gain, tau, ramp):
    # gain times the supply through tau trails the ramp by gain 1.8 (tau / T) (1 - exp(-T / tau)) V
    # when it ends, and decays from there; 1.62 V comes a tenth of the ramp earlier
    trail = gain * SUPPLY * (tau / ramp) * (1 - math.exp(-ramp / tau))
    return 1e6 * (ramp * (1 - 1.62 / SUPPLY) + tau * math.log(trail / BAND))


def answers(common, difference):
    times = {
        "ramp_1us_cm_us": lag(*common, 1e-6),
        "ramp_1us_diff_us": lag(*difference, 1e-6),
        "ramp_10us_cm_us": lag(*common, 10e-6),
        "ramp_10us_diff_us": lag(*difference, 10e-6),
    }
    return times | {"startup_us": max(times.values())}


# gain and time constant of each stand-in's common mode and differential output
# The slowest is the 1 us ramp's common mode (3.23 us) in the first and the 10 us ramp's
# differential output (1.71 us) in the second.
KNOWN = {
    "fast_worst": answers((0.1, 1e-6), (0.5, 0.3e-6)),
    "slow_worst": answers((0.1, 0.5e-6), (1.0, 0.3e-6)),
}


def simulate(name, folder):
    """Run the bench on one stand-in channel; return its printed figures and its log."""
    deck = BENCH.read_text().replace("$ROOT/cells/rx_channel.spice", str(CASES / f"{name}.spice"))
    title, rest = deck.split("\n", 1)
    deck = re.sub(r"\$ROOT\b", str(ROOT), f"{title}\n.param vdd={SUPPLY}\n{rest}")
    print(f"running channel_startup on {name}")
    return run_deck(folder, "bench", deck, timeout=120)


def test_stand_ins_replace_the_channel():
    assert "$ROOT/cells/rx_channel.spice" in BENCH.read_text()


def test_worst_is_in_another_place_in_each_case():
    worst = [max(NAMES[:-1], key=KNOWN[name].get) for name in KNOWN]
    assert worst == ["ramp_1us_cm_us", "ramp_10us_diff_us"]


@pytest.mark.parametrize("name", KNOWN)
def test_known_answer(name, tmp_path):
    figures, log = simulate(name, tmp_path)
    for figure, answer in KNOWN[name].items():
        assert figure in figures, f"{name}: {figure} was not printed\n{log}"
        print(f"  {figure} = {figures[figure]:.4f} (hand {answer:.4f})")
        assert figures[figure] == pytest.approx(answer, abs=0.02), f"{name}: {figure} = {figures[figure]}, not {answer}"
    assert not TROUBLE.search(log), f"{name}: the log is not clean\n{log}"


def test_output_still_settling_fails(tmp_path):
    # a common mode with a 10 us time constant needs 58 us, past the window that ends 15 us after the ramp
    figures, log = simulate("not_settled", tmp_path)
    assert "startup_us" not in figures
    assert "ramp_1us_cm_us" not in figures
    assert re.search(r"^\s*error", log, re.I | re.M), f"no error in the log\n{log}"
