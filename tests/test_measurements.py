"""Known-answer tests of the bench measurements in benches/meas."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Start-up settings of the sign-off's ngspice runs, so that the cases parse as the benches do
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
TROUBLE = re.compile(r"^\s*(error|warning)|failed!", re.I | re.M)

# 3 dB below the reference, as a power ratio
DROP = 10 ** 0.3


def one_pole():
    # 1 kOhm with a 100 MHz pole, read at 20 MHz (u = 0.2): |Z|^2 = 1e6 / (1 + u^2).
    # The edge is where 1 + u^2 = DROP (1 + 0.2^2).
    return {"tz_db": (60 - 10 * math.log10(1.04), 0.005),
            "bw": (100e6 * math.sqrt(DROP * 1.04 - 1), 0.2e6),
            "peaking_db": (0.0, 1e-9)}


def two_pole():
    # Poles at 100 and 300 MHz, u = f / 100 MHz: 1 / |Z|^2 = 1e-6 (1 + u^2)(1 + u^2 / 9).
    # The edge solves x^2 / 9 + 10 x / 9 + 1 - K = 0 for x = u^2, with K = DROP times the 20 MHz product.
    reference = (1 + 0.2 ** 2) * (1 + 0.2 ** 2 / 9)
    k = DROP * reference
    x = 4.5 * (-10 / 9 + math.sqrt(100 / 81 - 4 * (1 - k) / 9))
    return {"tz_db": (60 - 10 * math.log10(reference), 0.005),
            "bw": (100e6 * math.sqrt(x), 0.2e6),
            "peaking_db": (0.0, 1e-9)}


def peaked():
    # w0^2 / (s^2 + s w0 / Q + w0^2) with Q = 2 and f0 = 100 MHz, x = (f / f0)^2:
    # 1 / |H|^2 = (1 - x)^2 + x / Q^2, largest |H|^2 = Q^2 / (1 - 1 / (4 Q^2)).
    # The edge solves x^2 - (2 - 1 / Q^2) x + 1 - DROP R = 0, R being 1 / |H|^2 at 1 MHz.
    q = 2.0
    reference = (1 - 1e-4) ** 2 + 1e-4 / q ** 2
    top = q ** 2 / (1 - 1 / (4 * q ** 2))
    b = 2 - 1 / q ** 2
    x = (b + math.sqrt(b * b - 4 * (1 - DROP * reference))) / 2
    return {"tz_db": (-10 * math.log10(reference), 0.001),
            "bw": (100e6 * math.sqrt(x), 0.3e6),
            "peaking_db": (10 * math.log10(top * reference), 0.02)}


def bumps():
    # 1 + B10 + B100, each band-pass real at its centre with gain 1 (higher) or 0.5 (lower),
    # so the highest point is 1 + 1 = 6.02 dB. The other bump, the 3 GHz pole and the 1 MHz
    # reference move it by less than 0.01 dB, and the lower bump alone would give 3.52 dB.
    return {"peaking_db": (20 * math.log10(2), 0.03)}


def loop():
    # Return ratio of the -200 source: the 9k:1k divider gives 0.1, and 10k out against the
    # divider's 10k gives 0.5, so T = 10 / ((1 + s / w1)(1 + s / w2)), 1 MHz and 10 MHz
    # (10k || 10k with 3.18 pF). |T| = 1 where (1 + u)(1 + u / 100) = 100 for u = (f / 1 MHz)^2,
    # so u^2 + 101 u - 9900 = 0. A voltage injection alone would see 20 + 1 at DC.
    u = (-101 + math.sqrt(101 ** 2 + 4 * 9900)) / 2
    f = math.sqrt(u) * 1e6
    margin = 180 - math.degrees(math.atan(f / 1e6)) - math.degrees(math.atan(f / 10e6))
    return {"pm": (margin, 0.3), "funity": (f, 0.04e6)}


def noise():
    # Output noise of 2.5 kOhm with a 300 MHz pole at 300.15 K, 1 MHz to 1 GHz:
    # 4 k T R fp (atan(1000 / 300) - atan(1 / 300)) = 1.586e-8 V^2, so 126 uV rms.
    # Over |Z(20 MHz)| = 2500 / sqrt(1 + (20 / 300)^2) = 2494 Ohm this is 50.5 nA rms.
    return {"in_rms": (50.5e-9, 0.02 * 50.5e-9)}


def ringing():
    # Q of 1 at 1 GHz, so damping 0.5: a settled 1 V step overshoots by exp(-pi z / sqrt(1 - z^2)),
    # 16.30 % of the step, and the fall from the settled top dips below the 0.2 V base by as much.
    # Reading the peak against zero instead of the base would give 13.6 %.
    damping = 0.5
    share = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    return {"overshoot_pct": (100 * share, 0.02), "undershoot": (share, 0.2e-3)}


KNOWN = {
    # 0.2 V base and 1.0 V top: the 0.6 V level is crossed halfway up the 10-12 ns edge
    # (11 ns) and halfway down the 16-20 ns edge (18 ns)
    "halfwidth_trapezoid": {"peak": (0.8, 1e-6), "width": (7.0e-9, 0.01e-9)},
    # 1.0 V pulse crossing 0.5 V at 10.5 and 15.5 ns; the 0.8 V pulse would give 10.75 ns
    "halfwidth_high_first": {"peak": (1.0, 1e-6), "width": (5.0e-9, 0.01e-9)},
    # 1.0 V pulse crossing 0.5 V at 30.5 and 35.5 ns; the 0.8 V pulse would give 9.75 ns
    "halfwidth_low_first": {"peak": (1.0, 1e-6), "width": (5.0e-9, 0.01e-9)},
    "bandwidth_one_pole": one_pole(),
    "bandwidth_two_pole": two_pole(),
    "bandwidth_peaked": peaked(),
    "bandwidth_bumps_high_first": bumps(),
    "bandwidth_bumps_low_first": bumps(),
    "loopgain_two_pole": loop(),
    # 2 kOhm times 500 uA is 1.0 V; the peaks stand 1.10 V and 0.90 V above the 0.05 V base
    "peakerror_over": {"peak_error_pct": (10.0, 0.01)},
    "peakerror_under": {"peak_error_pct": (-10.0, 0.01)},
    "noisediv_rc": noise(),
    "noisediv_squared": noise(),
    # 1 us RC from a step at 1 us: exp(-t / tau) = 0.02 at tau ln 50 = 3.912 us, plus half
    # of the 1 ns edge
    "settle_rc": {"settle": (1e-6 * math.log(50) + 0.5e-9, 0.005e-6)},
    # e^-9 is far inside the band at 10 us
    "settle_inside": {"settle": (0.0, 1e-12)},
    # band 1.00 +- 0.02: the last excursion (1.03 at 6.5 us) falls back through 1.02 at
    # 6.5 + 0.5 (0.01 / 0.03) = 6.667 us, 5.667 us after the start; the 1.2 V one ended at 2.95 us
    "settle_big_first": {"settle": (6.5e-6 + 0.5e-6 / 3 - 1e-6, 0.002e-6)},
    # the last excursion (1.2 at 6.5 us) falls back through 1.02 at 6.5 + 0.5 (0.18 / 0.2) = 6.95 us
    "settle_small_first": {"settle": (5.95e-6, 0.002e-6)},
    # 1 us RC from a step at 1 us into 1 V +- 10 mV: exp(-t / tau) = 0.01 at tau ln 100 = 4.605 us,
    # plus half of the 1 ns edge; a 2 % band around the last point would give 3.912 us
    "band_rc": {"settle": (1e-6 * math.log(100) + 0.5e-9, 0.005e-6)},
    # 0.5 us RC into 1 V +- 2 mV: 0.5 us ln 500 = 3.107 us; the fall at 10 us lies after the window
    "band_two_steps": {"settle": (0.5e-6 * math.log(500) + 0.5e-9, 0.005e-6)},
    # at 12 us the step has long settled
    "band_inside": {"settle": (0.0, 1e-12)},
    "overshoot_second_order": ringing(),
    # a settled RC neither overshoots nor dips below its base
    "overshoot_none": {"overshoot_pct": (0.0, 1e-4), "undershoot": (0.0, 1e-6)},
    # level 1.0 V over the 0.1 V base, peaks 0.3 and 0.1 V above it, dips 0.3 and 0.1 V below the base
    "overshoot_high_first": {"overshoot_pct": (30.0, 1e-4), "undershoot": (0.3, 1e-6)},
    # as above in the other order, after a 0.5 V dip before the pulse that is no undershoot
    "overshoot_low_first": {"overshoot_pct": (30.0, 1e-4), "undershoot": (0.3, 1e-6)},
}

# Missing or garbled inputs, and the figures that must then be absent
FAILING = {
    "halfwidth_no_fall": ["width"],
    "halfwidth_no_signal": ["peak", "width"],
    "halfwidth_second_run": ["width"],
    "bandwidth_flat": ["bw"],
    "bandwidth_no_reference": ["tz_db", "bw", "peaking_db"],
    "loopgain_below_unity": ["pm", "funity"],
    "loopgain_no_node": ["pm", "funity"],
    "loopgain_no_sweep": ["pm", "funity"],
    "loopgain_second_run": ["pm", "funity"],
    "peakerror_no_tz": ["peak_error_pct"],
    "peakerror_zero_current": ["peak_error_pct"],
    "peakerror_second_run": ["peak_error_pct"],
    "noisediv_no_tz": ["in_rms"],
    "settle_after_run": ["settle"],
    "band_not_settled": ["settle"],
    "overshoot_no_signal": ["overshoot_pct", "undershoot"],
    "overshoot_no_level_time": ["overshoot_pct", "undershoot"],
    "overshoot_level_after_run": ["overshoot_pct", "undershoot"],
    "overshoot_falling_pulse": ["overshoot_pct", "undershoot"],
    "overshoot_second_run": ["overshoot_pct", "undershoot"],
}


def run_deck(folder, name, deck, timeout=60):
    """Run a deck as name.cir in folder with the sign-off's start-up settings; return its figures and its log."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    figures = {}
    for line in done.stdout.splitlines():
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures, log


def simulate(name, folder):
    """Run one case deck in folder; return its printed figures and its log."""
    deck = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), (CASES / f"{name}.cir").read_text())
    print(f"running {name}")
    return run_deck(folder, name, deck)


def test_every_case_is_judged():
    decks = sorted(path.stem for path in CASES.glob("*.cir"))
    assert decks == sorted([*KNOWN, *FAILING])


@pytest.mark.parametrize("name", KNOWN)
def test_known_answer(name, tmp_path):
    figures, log = simulate(name, tmp_path)
    for figure, (answer, tolerance) in KNOWN[name].items():
        assert figure in figures, f"{name}: {figure} was not printed\n{log}"
        print(f"  {figure} = {figures[figure]:.6g} (hand {answer:.6g} +- {tolerance:.2g})")
        assert abs(figures[figure] - answer) <= tolerance, f"{name}: {figure} = {figures[figure]}, not {answer}"
    assert not TROUBLE.search(log), f"{name}: the log is not clean\n{log}"


@pytest.mark.parametrize("name", FAILING)
def test_bad_input_fails(name, tmp_path):
    figures, log = simulate(name, tmp_path)
    for figure in FAILING[name]:
        assert figure not in figures, f"{name}: {figure} = {figures[figure]} from a bad input"
    assert re.search(r"^\s*error", log, re.I | re.M), f"{name}: no error in the log\n{log}"
