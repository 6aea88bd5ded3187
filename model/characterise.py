# Block parameters from simulation at one corner

from dataclasses import dataclass

import numpy as np

from .blocks import Channel, Converter, LargeSignal, SinglePole, StaticCurve, upper_corner
from .netlist import read_netlist
from .operating_point import MOS_KEYS, CorePoint, probe_deck, read_listing
from .spice import SimulationError

COPIES = 30

# levels must move less than this in the last microsecond before the devices are listed
SETTLED_MV = 1.0


@dataclass
class Corner:
    """Everything the model takes from one corner's block runs."""
    levels: dict
    high: Channel
    low: Channel
    large_signal: LargeSignal
    noise_frequency: np.ndarray
    core_noise: np.ndarray
    gain_stage_noise: np.ndarray
    follower_noise: np.ndarray
    gain_stage_sigma: float
    follower_sigma: float
    output_levels: tuple
    core_tz: dict
    core_bandwidth: float
    points: dict


def mismatch_header(header):
    """The corner's header with device mismatch switched on."""
    text = header.read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise SimulationError(f"{header} has no '.param MC_MM_SWITCH=0' line to switch mismatch on")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def operating_points(runner, levels):
    """The core's devices at rest in both gains, read by role from the netlist."""
    drift = runner.run("core_op", "core_op", ["drift_hg_mv", "drift_lg_mv"], levels)
    for name, value in drift.items():
        if value > SETTLED_MV:
            raise SimulationError(f"core_op: levels still moved by {value:.3g} mV in the last microsecond ({name})")
    netlist = read_netlist(runner.deck_text("core_op"), runner.netlist.read_text())
    devices = {gain: read_listing(runner.folder / f"devices_{gain}.txt", MOS_KEYS) for gain in ("hg", "lg")}
    capacitors = read_listing(runner.folder / "capacitors.txt", ["capacitance"])

    # resistors, each copied and probed at the corner
    deck, names = probe_deck(netlist)
    probed = runner.run_text("core_resistors", deck, list(names))
    resistances = {names[name]: value for name, value in probed.items()}
    return {gain: CorePoint(netlist, devices[gain], resistances, capacitors) for gain in ("hg", "lg")}


def single_pole(figures, frequency_high):
    low = figures["gain_low_re"] + 1j * figures["gain_low_im"]
    high = figures["gain_high_re"] + 1j * figures["gain_high_im"]
    return SinglePole.from_points(20e6, low, frequency_high, high)


def copies_deck(title, body, copies):
    """A deck holding copies of one block, each with its own mismatch draw."""
    lines = [title, ".include setup.inc", "vdd vdd 0 {vdd}", "vbn vbn 0 {vbn_level}"]
    for copy in range(copies):
        lines += [line.format(copy=copy) for line in body]
    lines += [".control", "op"]
    for copy in range(copies):
        lines += [f"let offset = v(outp{copy}) - v(outn{copy})", f'echo "offset_{copy} = $&offset"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offsets(runner, run, deck, levels, header):
    names = [f"offset_{copy}" for copy in range(COPIES)]
    figures = runner.run_text(run, deck, names, levels, header)
    return np.array([figures[name] for name in names])


def measure(runner, vdd, log):
    """Simulate every block at this corner and build the model from what they print."""

    # bias levels
    log("bias levels")
    bias = runner.run("bias", "bias", ["vbn_v", "vbp_v", "vcm_v", "bias_ua"])
    levels = {"vbn_level": bias["vbn_v"], "vbp_level": bias["vbp_v"], "vcm_level": bias["vcm_v"]}

    # core, closed on its feedback resistor
    log("receiver core")
    core = runner.run("core", "core", ["trip_v", "core_tz_hg", "coupling_hg", "lowpass_re", "lowpass_im",
                                       "feedthrough_re", "feedthrough_im", "highpass_re", "highpass_im",
                                       "core_tz_lg", "coupling_lg"], levels)
    levels["trip_level"] = core["trip_v"]
    noise_frequency, [core_noise] = runner.table("core_noise.txt", 1)
    core_currents, [core_tia] = runner.table("core_static.txt", 1)
    core_frequency, [core_magnitude] = runner.table("core_tz.txt", 1)
    tau_low, feedthrough = Converter.fit_lowpass(
        [1e6, 20e6], [core["lowpass_re"] + 1j * core["lowpass_im"], core["feedthrough_re"] + 1j * core["feedthrough_im"]])
    highpass = core["highpass_re"] + 1j * core["highpass_im"]

    def converter(coupling):
        tau_high = -1 / (2 * np.pi * 1e5 * np.imag(coupling / highpass))
        return Converter(coupling=coupling, tau_high=tau_high, tau_low=tau_low, feedthrough=feedthrough)

    # input stage from its devices at rest
    log("input stage, operating point")
    points = operating_points(runner, levels)
    stage_high = points["hg"].input_stage(core["coupling_hg"])
    stage_low = points["lg"].input_stage(core["coupling_lg"])

    # gain stage in both gains
    log("gain stage")
    names = ["midp_v", "midn_v", "tail_v", "gain_low_re", "gain_low_im", "gain_high_re", "gain_high_im"]
    gain_high = runner.run("gain_stage_hg", "gain_stage", names, {**levels, "gain_level": vdd})
    gain_frequency, [gain_stage_noise] = runner.table("gain_noise.txt", 1)
    gain_steps, [gain_midp, gain_midn] = runner.table("gain_static.txt", 2)
    gain_low = runner.run("gain_stage_lg", "gain_stage", names, {**levels, "gain_level": 0.0})

    # followers at each gain's output levels
    log("followers")
    names = ["outp_v", "outn_v", "gain_low_re", "gain_low_im", "gain_high_re", "gain_high_im"]
    follower_high = runner.run("followers_hg", "followers", names,
                               {**levels, "midp_level": gain_high["midp_v"], "midn_level": gain_high["midn_v"]})
    follower_frequency, [follower_noise] = runner.table("follower_noise.txt", 1)
    follower_steps_p, [follower_outp] = runner.table("follower_static_p.txt", 1)
    follower_steps_n, [follower_outn] = runner.table("follower_static_n.txt", 1)
    follower_low = runner.run("followers_lg", "followers", names,
                              {**levels, "midp_level": gain_low["midp_v"], "midn_level": gain_low["midn_v"]})

    # one frequency grid for every noise density
    for name, frequency in (("gain stage", gain_frequency), ("followers", follower_frequency)):
        if len(frequency) != len(noise_frequency) or not np.allclose(frequency, noise_frequency):
            raise SimulationError(f"the noise of the {name} is not on the core's noise frequencies")

    # mismatch of each block alone
    log(f"mismatch, {COPIES} copies of the gain stage and of the followers")
    header = runner.folder / "header_mismatch.spice"
    header.write_text(mismatch_header(runner.header))
    gain_copies = copies_deck("Gain stage copies", [
        "xgain{copy} cmp cmp outp{copy} outn{copy} vdd vbn vdd 0 gain_stage",
        "xdrv{copy} outp{copy} outn{copy} lp{copy} ln{copy} vbn vdd 0 sf_driver",
        "cwp{copy} outp{copy} 0 10f", "cwn{copy} outn{copy} 0 10f",
        "clp{copy} lp{copy} 0 120f", "cln{copy} ln{copy} 0 120f"], COPIES)
    gain_copies = gain_copies.replace("vbn vbn 0 {vbn_level}", "vbn vbn 0 {vbn_level}\nvcm cmp 0 {vcm_level}")
    gain_offsets = offsets(runner, "gain_stage_copies", gain_copies, levels, header)
    follower_copies = copies_deck("Follower copies", [
        "xdrv{copy} mid mid outp{copy} outn{copy} vbn vdd 0 sf_driver",
        "clp{copy} outp{copy} 0 120f", "cln{copy} outn{copy} 0 120f"], COPIES)
    follower_copies = follower_copies.replace("vbn vbn 0 {vbn_level}",
                                              "vbn vbn 0 {vbn_level}\nvmid mid 0 {mid_level}")
    mid_level = (gain_high["midp_v"] + gain_high["midn_v"]) / 2
    follower_offsets = offsets(runner, "follower_copies", follower_copies, {**levels, "mid_level": mid_level},
                               header)

    # cascade
    gain_stage_high = single_pole(gain_high, 300e6)
    followers_high = single_pole(follower_high, 2e9)
    high = Channel(stage_high, converter(core["coupling_hg"]), gain_stage_high, followers_high)
    low = Channel(stage_low, converter(core["coupling_lg"]), single_pole(gain_low, 300e6),
                  single_pole(follower_low, 2e9))
    large_signal = LargeSignal(
        channel=high,
        core_curve=StaticCurve(core_currents, core_tia),
        gain_stage_p=StaticCurve(gain_steps, gain_midp),
        gain_stage_n=StaticCurve(gain_steps, gain_midn),
        follower_p=StaticCurve(follower_steps_p, follower_outp),
        follower_n=StaticCurve(follower_steps_n, follower_outn))
    return Corner(levels=levels, high=high, low=low, large_signal=large_signal,
                  noise_frequency=noise_frequency, core_noise=core_noise, gain_stage_noise=gain_stage_noise,
                  follower_noise=follower_noise, gain_stage_sigma=np.std(gain_offsets, ddof=1),
                  follower_sigma=np.std(follower_offsets, ddof=1),
                  output_levels=(follower_high["outp_v"], follower_high["outn_v"]),
                  core_tz={"high": core["core_tz_hg"], "low": core["core_tz_lg"]},
                  core_bandwidth=upper_corner(core_frequency, core_magnitude), points=points)
