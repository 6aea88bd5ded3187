# Channel model tests

from pathlib import Path

import numpy as np
import pytest

from model.blocks import (C_PD, R_PD, Channel, Converter, InputStage, LargeSignal, LowGainBranch, Rail, SinglePole,
                          StaticCurve, Tee, cascade_noise, cascade_offset, current_at_error, integrated_noise,
                          upper_corner)
from model.characterise import mismatch_header
from model.netlist import NetlistError, read_netlist
from model.operating_point import MOS_KEYS, CorePoint, probe_deck, read_listing
from model.spice import Runner, SimulationError, check_log, read_figures, read_table


def open_branch(**changes):
    values = dict(r_mid=150.0, r_src=100.0, g_switch=0.0, c_switch=0.0, c_mid=0.0, c_src=0.0)
    values.update(changes)
    return LowGainBranch(**values)


def plain_stage(**changes):
    # gm 20 mS, Rout 1 kOhm, Rf 2.5 kOhm
    values = dict(gm1=10e-3, gm2=8e-3, gm3=2e-3, gds1=0.4e-3, g_out=0.6e-3, r_f=2.5e3, r_g=600.0, c_g3=0.0,
                  c_t=0.0, c_m=0.0, c_in=0.0, c_out=0.0, rail=Rail(0.0, 0.0), branch=open_branch())
    values.update(changes)
    return InputStage(**values)


def plain_channel(stage=None):
    return Channel(stage or plain_stage(),
                   Converter(coupling=0.9, tau_high=1.0, tau_low=1.0, feedthrough=0.0),
                   SinglePole(3.0, 1e14), SinglePole(0.85, 1e14))


# input stage
def test_vcf_expression_known_answer():
    # (1 - gm Rf) / (gm + 1/Rout) with gm Rf = 50
    stage = plain_stage()
    assert stage.transimpedance_dc() == pytest.approx(-49 / 0.021, rel=1e-9)
    assert stage.transimpedance(1e3) == pytest.approx(49 / 0.021, rel=1e-6)


def test_rail_degenerates_gm1_known_answer():
    # gm1 / (1 + (gm1 + gds1) R) with (gm1 + gds1) R = 1.1, then Mn2 and Mn3 as they are
    stage = plain_stage(rail=Rail(100.0, 0.0), gds1=1e-3)
    assert stage.gm1_dc() == pytest.approx(10e-3 / 2.1, rel=1e-9)
    assert stage.gm_dc() == pytest.approx(10e-3 / 2.1 + 10e-3, rel=1e-9)
    assert stage.r_out_dc() == pytest.approx(1 / (1e-3 / 2.1 + 0.6e-3), rel=1e-9)


def test_rail_impedance_falls_above_its_pole():
    # at the pole of 100 ohm and 20 pF, Z = 100 / (1 + j) and the share left is 1 / (1.55 - 0.55j)
    stage = plain_stage(rail=Rail(100.0, 20e-12), gds1=1e-3)
    pole = 1 / (2 * np.pi * 100.0 * 20e-12)
    assert stage.rail.impedance(pole) == pytest.approx(50 - 50j, rel=1e-9)
    assert stage.degeneration(pole) == pytest.approx(1 / (1.55 - 0.55j), rel=1e-9)
    assert abs(stage.degeneration(1e12)) == pytest.approx(1.0, abs=1e-4)


def test_stage_follows_its_node_equations():
    # solve pd, iin and tia directly for a stage with every capacitance and the rail
    stage = plain_stage(c_in=0.3e-12, c_out=0.3e-12, c_m=10e-15, c_t=30e-15, c_g3=10e-15,
                        rail=Rail(100.0, 20e-12))
    for frequency in (1e6, 300e6, 2e9):
        s = 2j * np.pi * frequency
        gm = stage.gm1 * stage.degeneration(frequency) + stage.gm2 + stage.gm3 / (1 + s * 600.0 * 10e-15) - s * 30e-15
        g_out = stage.gds1 * stage.degeneration(frequency) + stage.g_out + s * 0.3e-12
        feedback = 1 / 2.5e3 + s * 10e-15
        matrix = np.array([[s * C_PD + 1 / R_PD, -1 / R_PD, 0],
                           [-1 / R_PD, 1 / R_PD + s * 0.3e-12 + feedback, -feedback],
                           [0, gm - feedback, g_out + feedback]])
        # one ampere drawn out of pd, as light does
        tia = np.linalg.solve(matrix, [-1.0, 0, 0])[2]
        assert stage.transimpedance(frequency) == pytest.approx(tia, rel=1e-9)


def test_closed_switch_sets_rf_eff():
    # Rf 2.5 kOhm against 150 + 10 + 100 ohm
    stage = plain_stage(branch=open_branch(g_switch=0.1))
    assert stage.r_f_eff_dc() == pytest.approx(1 / (1 / 2.5e3 + 1 / 260.0), rel=1e-9)
    gm = 20e-3
    assert stage.transimpedance_dc() == pytest.approx((1 - gm * stage.r_f_eff_dc()) / (gm + 1e-3), rel=1e-9)


def test_tee_known_answer():
    # 50 fF to each end and 1 mS to ground, at the frequency where 50 fF reads 0.5 mS
    tee = Tee(c_mid=50e-15, c_src=50e-15, c_ground=0.0, g_ground=1e-3)
    frequency = 0.5e-3 / (2 * np.pi * 50e-15)
    bridge, mid, src = tee.admittances(frequency)
    assert bridge == pytest.approx(-1e-3 * (1 - 1j) / 8, rel=1e-9)
    assert mid == pytest.approx(src) and mid == pytest.approx(0.5j * 1e-3 / (1 + 1j), rel=1e-9)


@pytest.mark.parametrize("r_mid, r_src", [(150.0, 40.0), (40.0, 150.0)])
def test_branch_follows_its_series_resistors(r_mid, r_src):
    # the switch's pi behind both parts of Rf_lg, unequal both ways round, against inverting the matrices
    branch = open_branch(r_mid=r_mid, r_src=r_src, g_switch=2e-3, c_switch=30e-15, c_mid=80e-15, c_src=20e-15)
    frequency = 1e9
    s = 2j * np.pi * frequency
    bridge, mid, src = 2e-3 + s * 30e-15, s * 80e-15, s * 20e-15
    pi = np.array([[mid + bridge, -bridge], [-bridge, src + bridge]])
    seen = np.linalg.inv(np.linalg.inv(pi) + np.diag([r_mid, r_src]))
    got_bridge, got_tia, got_iin = branch.admittances(frequency)
    assert got_bridge == pytest.approx(-seen[0, 1], rel=1e-9)
    assert got_tia == pytest.approx(seen[0, 0] + seen[0, 1], rel=1e-9)
    assert got_iin == pytest.approx(seen[1, 1] + seen[1, 0], rel=1e-9)


def test_branch_without_resistors_is_its_pi():
    tee = Tee(c_mid=50e-15, c_src=40e-15, c_ground=10e-15, g_ground=1e-3)
    branch = open_branch(r_mid=0.0, r_src=0.0, c_switch=30e-15, tees=(tee,))
    bridge, mid, src = tee.admittances(1e9)
    assert branch.admittances(1e9) == pytest.approx((bridge + 2j * np.pi * 1e9 * 30e-15, mid, src), rel=1e-9)


def test_stage_filter_settles_to_one():
    # a 1 uA step with a 0.5 ns edge reads 1 uA once settled, and nothing before the edge
    stage = plain_stage(c_in=0.3e-12, c_out=0.3e-12, c_m=10e-15)
    time = np.arange(0.0, 40e-9, 10e-12)
    current = 1e-6 * np.clip((time - 5e-9) / 0.5e-9, 0, 1)
    response = stage.filter(current, 10e-12)
    assert np.max(np.abs(response[time < 5e-9])) < 1e-9
    assert response[-1] == pytest.approx(1e-6, rel=1e-4)


def test_cascade_known_answer():
    tz = plain_channel().transimpedance(1e3)
    assert tz.real == pytest.approx(49 / 0.021 * 0.9 * 3.0 * 0.85, rel=1e-3)
    assert abs(tz.imag) < 1e-3 * abs(tz.real)


def test_stage_bandwidth_falls_with_its_load():
    stage = plain_stage(c_in=0.3e-12, c_out=0.3e-12, c_m=10e-15)
    heavier = plain_stage(c_in=0.3e-12, c_out=0.6e-12, c_m=10e-15)
    assert abs(stage.transimpedance(1e3)) == pytest.approx(abs(stage.transimpedance_dc()), rel=1e-6)
    assert abs(stage.transimpedance(5e9)) < 0.5 * abs(stage.transimpedance_dc())
    assert 0.2e9 < heavier.bandwidth() < stage.bandwidth() < 5e9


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
    fitted = SinglePole.from_points(20e6, pole.gain(20e6), 300e6, pole.gain(300e6))
    assert fitted.gain_dc == pytest.approx(3.2, rel=1e-9)
    assert fitted.pole_hz == pytest.approx(550e6, rel=1e-9)


def test_single_pole_takes_the_magnitude():
    # a pole of 500 MHz with 0.3 ns of extra delay reads the same
    frequencies = (20e6, 300e6)
    gains = [3.2 / (1 + 1j * f / 500e6) * np.exp(-2j * np.pi * f * 0.3e-9) for f in frequencies]
    fitted = SinglePole.from_points(frequencies[0], gains[0], frequencies[1], gains[1])
    assert fitted.pole_hz == pytest.approx(500e6, rel=1e-9)


@pytest.mark.parametrize("low, high", [(3.0 + 0j, 3.0 + 0.5j), (3.0, 3.0), (3.0, -0.0)])
def test_single_pole_refuses_a_rise(low, high):
    with pytest.raises(ValueError):
        SinglePole.from_points(20e6, low, 300e6, high)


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


# operating point of the core
CASES = Path(__file__).resolve().parent / "cases" / "model"
RESISTANCES = {"xcore.x13": 2500.0, "xcore.x14": 150.0, "xcore.x15": 100.0, "xcore.x16": 600.0,
               "xcore.x17": 200.0, "xcore.x18": 200.0}


def core_netlist(*changes):
    text = (CASES / "core.spice").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return read_netlist((CASES / "deck.sp").read_text(), text)


def core_point(gain="hg", netlist=None, devices=None, resistances=None):
    return CorePoint(netlist or core_netlist(),
                     devices or read_listing(CASES / f"devices_{gain}.txt", MOS_KEYS),
                     RESISTANCES if resistances is None else resistances,
                     read_listing(CASES / "capacitors.txt", ["capacitance"]))


def test_stage_from_the_operating_point():
    stage = core_point().input_stage(coupling=0.9)
    assert (stage.gm1, stage.gm2, stage.gm3) == pytest.approx((4e-3, 5e-3, 3e-3), rel=1e-9)
    assert (stage.gds1, stage.g_out) == pytest.approx((0.4e-3, 0.6e-3), rel=1e-9)
    assert (stage.r_f, stage.r_g) == pytest.approx((2500.0, 600.0), rel=1e-9)

    # a finger drawn swapped keeps its 40 fF on the rail; the other way round c_m would read 46 fF
    assert stage.c_m == pytest.approx(7e-15, rel=1e-9)
    assert stage.c_in == pytest.approx(97e-15, rel=1e-9)
    assert stage.c_g3 == pytest.approx(6e-15, rel=1e-9)
    assert stage.c_t == pytest.approx(63e-15, rel=1e-9)

    # tia's own 12 fF and a tenth of Cc
    assert stage.c_out == pytest.approx(212e-15, rel=1e-9)
    assert stage.rail.r == pytest.approx(100.0, rel=1e-6)
    assert stage.rail.c == pytest.approx(20.084e-12, rel=1e-9)


def test_branch_from_the_operating_point():
    branch = core_point().input_stage(coupling=0.9).branch
    assert (branch.r_mid, branch.r_src, branch.c_switch) == pytest.approx((150.0, 100.0, 30e-15), rel=1e-9)
    assert branch.g_switch == pytest.approx(1e-12, rel=1e-9)
    gate, body = branch.tees
    assert (gate.c_mid, gate.c_src, gate.c_ground) == pytest.approx((20e-15, 20e-15, 15e-15), rel=1e-9)
    assert gate.g_ground == pytest.approx(2e-3 + 1e-9, rel=1e-9)
    assert (body.c_mid, body.c_src, body.c_ground) == pytest.approx((15e-15, 15e-15, 15e-15), rel=1e-9)
    assert (body.g_ground, body.g_src) == pytest.approx((1e-3, 1e-12), rel=1e-9)


def test_low_gain_from_the_operating_point():
    point = core_point("lg")
    stage = point.input_stage(coupling=0.9)
    assert point.feedback() == pytest.approx((2500.0, 250.0, 10.0), rel=1e-9)
    assert stage.rail.r == pytest.approx(1 / (0.01 + 0.1), rel=1e-6)
    assert stage.r_f_eff_dc() == pytest.approx(1 / (1 / 2500 + 1 / 260), rel=1e-3)


def test_mp1_on_vdd_has_no_rail():
    # the former drawing, with Mp1's source and well on vdd
    netlist = core_netlist(("X0 tia iin xtia_rail xtia_rail", "X0 tia iin vdd vdd"),
                           ("X1 xtia_rail iin tia xtia_rail", "X1 vdd iin tia vdd"))
    stage = core_point(netlist=netlist).input_stage(coupling=0.9)
    assert stage.rail == Rail(0.0, 0.0)
    assert stage.gm1_dc() == pytest.approx(4e-3, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (("X1 xtia_rail iin tia xtia_rail", "X1 vdd iin tia vdd"), "Mp1 has its source on rail, vdd"),
    (("X3 tia xtia_gate3 vss vss", "X3 tia xtia_spare vss vss"),
     "no role for a core nfet with its gate on xcore.xtia_spare"),
    (("X16 iin xtia_gate3 vss", "X16 iin xtia_gate4 vss"), "no Rg between iin and gate3"),
    (("X5 xtia_lgmid xtia_swgate xtia_lgsrc", "X5 xtia_lgmid xtia_swgate xtia_lgmid"),
     "no switch between lgmid and lgsrc"),
    (("X2 tia iin vss vss", "X2 tia iin vss vdd"), "has its body on vdd"),
])
def test_wrong_core_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        core_point(netlist=core_netlist(change)).input_stage(coupling=0.9)


def test_unlisted_device_fails(tmp_path):
    devices = read_listing(CASES / "devices_hg.txt", MOS_KEYS)
    del devices["m.xcore.x12.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(SimulationError, match="xcore.x12 .* is in the netlist but not in the listings"):
        core_point(devices=devices)
    with pytest.raises(SimulationError, match="xcore.x16 .* is in the netlist but not in the listings"):
        core_point(resistances={name: value for name, value in RESISTANCES.items() if name != "xcore.x16"})


def test_device_missing_from_the_netlist_fails():
    devices = read_listing(CASES / "devices_hg.txt", MOS_KEYS)
    devices["m.xcore.x99.msky130_fd_pr__nfet_01v8"] = devices["m.xcore.x12.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(NetlistError, match="no instance x99 in rx_core"):
        core_point(devices=devices)


@pytest.mark.parametrize("edit, message", [
    (("        cdg                -3e-14\n", ""), "has no cdg"),
    (("         gm                 0.002", "         gm             ?????????"), "gm is not a number"),
    (("         gm                 0.002", "         gm                   nan"), "gm is not finite"),
    (("         gm                 0.002", "         gm 0.002 0.003"), "cannot read"),
    (("m.xcore.x0.msky130_fd_pr__pfet_01v8_lvt:\n", ""), "values before any device"),
])
def test_garbled_listing_fails(tmp_path, edit, message):
    path = tmp_path / "devices_hg.txt"
    path.write_text((CASES / "devices_hg.txt").read_text().replace(*edit, 1))
    with pytest.raises(SimulationError, match=message):
        read_listing(path, MOS_KEYS)


def test_empty_or_missing_listing_fails(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        read_listing(tmp_path / "devices_hg.txt", MOS_KEYS)
    (tmp_path / "devices_hg.txt").write_text("\n")
    with pytest.raises(SimulationError, match="lists no device"):
        read_listing(tmp_path / "devices_hg.txt", MOS_KEYS)


def test_probe_deck_copies_every_resistor():
    deck, names = probe_deck(core_netlist())
    assert sorted(names.values()) == sorted(RESISTANCES)
    lines = deck.splitlines()
    for name, path in names.items():
        index = name.split("_")[1]
        assert f"i{index} 0 probe{index} dc 1u" in lines
        assert f'echo "{name} = $&{name}"' in lines
    index = next(name for name, path in names.items() if path == "xcore.x13").split("_")[1]
    assert f"x{index} probe{index} 0 0 sky130_fd_pr__res_high_po w=2 l=14.15" in lines
    index = next(name for name, path in names.items() if path == "xcore.x17").split("_")[1]
    assert f"x{index} probe{index} 0 0 sky130_fd_pr__res_high_po_5p73 l=2.3" in lines
