# Channel model tests

import numpy as np
import pytest

from model.blocks import (Channel, Converter, InputStage, LargeSignal, SinglePole, StaticCurve, cascade_noise,
                          cascade_offset, current_at_error, integrated_noise, upper_corner)
from model.characterise import mismatch_header
from model.spice import Runner, SimulationError, check_log, read_figures, read_table


def plain_stage(**changes):
    values = dict(gm=20e-3, gm_delay=0.0, r_out=1e3, r_f=2.5e3, c_f=0.0, c_m=0.0, c_in=0.0, c_out=0.0)
    values.update(changes)
    return InputStage(**values)


def plain_channel(stage=None):
    return Channel(stage or plain_stage(),
                   Converter(coupling=0.9, tau_high=1.0, tau_low=1.0, feedthrough=0.0),
                   SinglePole(3.0, 1e14), SinglePole(0.85, 1e14))


# cascade
def test_vcf_expression_known_answer():
    # (1 - gm Rf) / (gm + 1/Rout) with gm Rf = 50
    assert plain_stage().transimpedance_dc() == pytest.approx(-49 / 0.021, rel=1e-9)


def test_cascade_known_answer():
    tz = plain_channel().transimpedance(1e3)
    assert tz.real == pytest.approx(49 / 0.021 * 0.9 * 3.0 * 0.85, rel=1e-3)
    assert abs(tz.imag) < 1e-3 * abs(tz.real)


def test_stage_follows_its_expression_in_frequency():
    stage = plain_stage(c_in=0.3e-12, c_out=0.3e-12, c_f=30e-15, c_m=10e-15, gm_delay=5e-12)
    assert abs(stage.transimpedance(1e3)) == pytest.approx(abs(stage.transimpedance_dc()), rel=1e-6)
    assert abs(stage.transimpedance(5e9)) < 0.5 * abs(stage.transimpedance_dc())


def test_converter_feedthrough_scales_the_difference():
    converter = Converter(coupling=0.93, tau_high=1e-3, tau_low=280e-9, feedthrough=0.044)
    assert abs(converter.gain(1e9)) == pytest.approx(0.93 * (1 - 0.044), rel=1e-4)


def test_lowpass_fit_known_answer():
    tau, feedthrough = 280e-9, 0.044
    frequencies = [1e6, 20e6]
    ratios = [(1 + 2j * np.pi * f * feedthrough * tau) / (1 + 2j * np.pi * f * tau) for f in frequencies]
    assert Converter.fit_lowpass(frequencies, ratios) == pytest.approx((tau, feedthrough), rel=1e-6)


def test_single_pole_from_points():
    pole = SinglePole(3.2, 550e6)
    fitted = SinglePole.from_points(pole.gain(20e6), 300e6, pole.gain(300e6))
    assert fitted.gain_dc == pytest.approx(3.2, rel=1e-9)
    assert fitted.pole_hz == pytest.approx(550e6, rel=1e-9)


def test_single_pole_refuses_a_lead():
    with pytest.raises(ValueError):
        SinglePole.from_points(3.0 + 0j, 300e6, 3.0 + 0.5j)


def test_bandwidth_of_one_pole():
    # 3 dB below the 20 MHz level, itself 0.17 dB down on a 100 MHz pole
    channel = plain_channel()
    channel.followers = SinglePole(0.85, 100e6)
    assert channel.bandwidth() == pytest.approx(100e6 * np.sqrt(1 + 2 * 0.2 ** 2), rel=0.005)


# noise and offset
def test_noise_cascade_known_answer():
    frequency = np.linspace(1e6, 1e9, 1001)
    flat = np.ones_like(frequency)
    density = cascade_noise(frequency, 3e-9 * flat, 4e-9 * flat, 5e-9 * flat,
                            SinglePole(2.0, 1e15), SinglePole(1.0, 1e15))
    # core 3 nV through a gain of 2, gain stage 4 nV, followers 5 nV
    assert density[0] == pytest.approx(np.sqrt(36 + 16 + 25) * 1e-9, rel=1e-6)
    assert integrated_noise(frequency, density) == pytest.approx(np.sqrt(77e-18 * (1e9 - 1e6)), rel=1e-6)


def test_offset_cascade_known_answer():
    assert cascade_offset(6e-3, 2e-3, SinglePole(0.5, 1e9)) == pytest.approx(np.hypot(3e-3, 2e-3), rel=1e-9)


# worst picks
@pytest.mark.parametrize("first_depth, later_depth", [(0.6, 0.3), (0.3, 0.6)])
def test_upper_corner_takes_the_first_fall(first_depth, later_depth):
    # a short dip near 20 MHz and a lasting fall above 100 MHz, deeper one way and then the other
    frequency = np.logspace(7, 10, 301)
    magnitude = np.ones_like(frequency)
    magnitude[20:25] = first_depth
    magnitude[100:] = later_depth
    corner = upper_corner(frequency, magnitude)
    assert frequency[19] <= corner <= frequency[20]


def test_upper_corner_needs_a_fall():
    with pytest.raises(ValueError):
        upper_corner(np.logspace(7, 10, 31), np.ones(31))


class ErrorCurve:
    """Stands in for the pulse model with a given peak error against current."""

    def __init__(self, error):
        self.error = error

    def peak_error(self, current):
        return self.error(current)


@pytest.mark.parametrize("positive_first", [True, False])
def test_error_current_is_the_lowest_of_both_signs(positive_first):
    # one sign reaches 10 % at 50 uA, the other at 200 uA
    early, late = (0.12, -0.12) if positive_first else (-0.12, 0.12)
    curve = ErrorCurve(lambda current: early * current / 60e-6 if current < 100e-6 else late * current / 240e-6)
    assert current_at_error(curve) == pytest.approx(50e-6, rel=1e-6)


def test_error_current_must_be_reached():
    with pytest.raises(ValueError):
        current_at_error(ErrorCurve(lambda current: -0.01))


def test_error_current_of_a_clipping_follower():
    # midp clips at 0.1 V, so the 10 % point falls at 0.1 / (1.2 * 0.9 * 2333 ohm)
    channel = plain_channel()
    steps = np.linspace(-2.0, 2.0, 4001)
    large_signal = LargeSignal(
        channel=channel,
        core_curve=StaticCurve(np.linspace(-1e-3, 1e-3, 2001), np.linspace(-1e-3, 1e-3, 2001) * 49 / 0.021),
        gain_stage_p=StaticCurve(steps, 1.5 * steps),
        gain_stage_n=StaticCurve(steps, -1.5 * steps),
        follower_p=StaticCurve(steps, 0.85 * np.minimum(steps, 0.1)),
        follower_n=StaticCurve(steps, 0.85 * steps))
    assert large_signal.peak_error(2e-6) == pytest.approx(0.0, abs=2e-3)
    assert current_at_error(large_signal) == pytest.approx(0.1 / (1.2 * 0.9 * 49 / 0.021), rel=0.01)


def test_static_curve_refuses_to_extrapolate():
    curve = StaticCurve(np.array([0.0, 1.0]), np.array([0.0, 2.0]))
    assert curve(np.array([0.5])) == pytest.approx([1.0])
    with pytest.raises(ValueError):
        curve(np.array([1.5]))


# simulation output
def test_figures_are_read():
    text = "Doing analysis\ngm_s = 0.0155\nc_in_f = 2.9e-13\n"
    assert read_figures(text, ["gm_s", "c_in_f"]) == {"gm_s": 0.0155, "c_in_f": 2.9e-13}


@pytest.mark.parametrize("text", ["gm_s = 0.0155\n", "gm_s = 0.0155\nc_in_f = abc\n", "gm_s = 0.0155\nc_in_f = nan\n",
                                  ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(SimulationError):
        read_figures(text, ["gm_s", "c_in_f"])


def test_table_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1e6 4e-9 1e6 5e-9\n 2e6 3e-9 2e6 6e-9\n")
    scale, [first, second] = read_table(path, 2)
    assert list(scale) == [1e6, 2e6] and list(first) == [4e-9, 3e-9] and list(second) == [5e-9, 6e-9]


@pytest.mark.parametrize("content", [None, "", " 1e6 4e-9\n", " 1e6 4e-9 1e6\n 2e6 3e-9 2e6\n",
                                     " 1e6 4e-9\n 2e6 x\n", " 2e6 4e-9\n 1e6 3e-9\n", " 1e6 nan\n 2e6 3e-9\n"])
def test_missing_or_garbled_tables_fail(tmp_path, content):
    path = tmp_path / "noise.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SimulationError):
        read_table(path, 1 if content != " 1e6 4e-9 1e6\n 2e6 3e-9 2e6\n" else 2)


@pytest.mark.parametrize("line", ["Error: no such vector onoise_spectrum",
                                  "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted"])
def test_ngspice_errors_fail(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: x\n{line}\n", "core")


def test_mismatch_needs_its_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.temp 27\n")
    assert ".param MC_MM_SWITCH=1" in mismatch_header(header)
    header.write_text(".temp 27\n")
    with pytest.raises(SimulationError):
        mismatch_header(header)


def test_runner_reads_a_deck_and_fails_on_a_bad_one(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "cells").mkdir()
    (root / "benches" / "fixture.inc").write_text("* fixture\n")
    (root / "cells" / "rx_channel.spice").write_text("* channel\n")
    runner = Runner(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", root)

    divider = ("Divider\n.include setup.inc\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 {lower}\n"
               ".control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n.end\n")
    assert runner.run_text("divider", divider, ["half"], {"lower": 1e3})["half"] == pytest.approx(0.9)

    broken = divider.replace("let half = v(b)", "let half = v(nowhere)")
    with pytest.raises(SimulationError):
        runner.run_text("broken", broken, ["half"], {"lower": 1e3})
