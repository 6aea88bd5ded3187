# Model bench at one corner

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .blocks import Rail, cascade_noise, cascade_offset, current_at_error, integrated_noise, upper_corner
from .characterise import measure
from .netlist import NetlistError
from .spice import Runner, SimulationError

REFERENCE = 20e6


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def db(value):
    return 20 * np.log10(abs(value))


def percent(value, reference):
    return (value / reference - 1) * 100


def predict(corner, channel_figures):
    """The model's figures at one corner, with its error against the transistor channel."""
    high, low = corner.high, corner.low
    tz_high = abs(high.transimpedance(REFERENCE))
    tz_low = abs(low.transimpedance(REFERENCE))
    bw_high = high.bandwidth()
    stage_bw = high.stage.bandwidth()
    r_f, r_lg, r_on_lg = corner.points["lg"].feedback()

    # the same channel with Mp1's source on vdd, for what the rail's impedance does
    stiff_high = replace(high, stage=replace(high.stage, rail=Rail(0.0, 0.0)))
    stiff_low = replace(low, stage=replace(low.stage, rail=Rail(0.0, 0.0)))

    # input-referred noise, 1 MHz to 1 GHz
    output_noise = cascade_noise(corner.noise_frequency, corner.core_noise, corner.gain_stage_noise,
                                 corner.follower_noise, high.gain_stage, high.followers)
    noise_rms = integrated_noise(corner.noise_frequency, output_noise) / tz_high

    # dynamic range against the transistors' gain ratio
    log("pulse peaks for the 10 % error current")
    current_10pct = current_at_error(corner.large_signal)
    gain_ratio = channel_figures["channel_tz_hg"] / channel_figures["channel_tz_lg"]

    offset_sigma = cascade_offset(corner.gain_stage_sigma, corner.follower_sigma, high.followers)
    return {
        "tz_hg_dbohm": db(tz_high),
        "tz_lg_dbohm": db(tz_low),
        "stage_tz_hg_dbohm": db(high.stage.transimpedance_dc()),
        "stage_tz_lg_dbohm": db(low.stage.transimpedance_dc()),
        "core_tz_error_db": db(high.stage.transimpedance(REFERENCE)) - db(corner.core_tz["high"]),
        "bw_hg_mhz": bw_high / 1e6,
        "bw_lg_mhz": low.bandwidth() / 1e6,
        "gain_stage_hg": high.gain_stage.gain_dc,
        "gain_stage_lg": low.gain_stage.gain_dc,
        "gain_stage_pole_mhz": high.gain_stage.pole_hz / 1e6,
        "follower_gain": high.followers.gain_dc,
        "follower_pole_mhz": high.followers.pole_hz / 1e6,
        "in_rms_na": noise_rms * 1e9,
        "offset_sigma_mv": offset_sigma * 1e3,
        "output_cm_v": sum(corner.output_levels) / 2,
        "current_10pct_ua": current_10pct * 1e6,
        "channel_tz_hg_dbohm": db(channel_figures["channel_tz_hg"]),
        "channel_tz_lg_dbohm": db(channel_figures["channel_tz_lg"]),
        "gain_ratio_db": db(gain_ratio),
        "dynamic_range": current_10pct / noise_rms * gain_ratio,
        "tz_error_db": db(tz_high) - db(channel_figures["channel_tz_hg"]),
        "tz_lg_error_db": db(tz_low) - db(channel_figures["channel_tz_lg"]),
        "channel_bw_hg_mhz": channel_figures["channel_bw_hg"] / 1e6,
        "bw_error_pct": percent(bw_high, channel_figures["channel_bw_hg"]),
        "stage_bw_mhz": stage_bw / 1e6,
        "core_bw_mhz": corner.core_bandwidth / 1e6,
        "stage_bw_error_pct": percent(stage_bw, corner.core_bandwidth),
        "gm1_ms": high.stage.gm1 * 1e3,
        "gm1_rail_ms": high.stage.gm1_dc() * 1e3,
        "gm2_ms": high.stage.gm2 * 1e3,
        "gm3_ms": high.stage.gm3 * 1e3,
        "r_out_ohm": high.stage.r_out_dc(),
        "rail_hg_ohm": high.stage.rail.r,
        "rail_lg_ohm": low.stage.rail.r,
        "rail_pf": high.stage.rail.c * 1e12,
        "rf_ohm": r_f,
        "rf_lg_ohm": r_lg,
        "ron_lg_ohm": r_on_lg,
        "rf_eff_lg_ohm": low.stage.r_f_eff_dc(),
        "gm12_rf_eff_lg": (low.stage.gm1_dc() + low.stage.gm2) * low.stage.r_f_eff_dc(),
        "rail_tz_db": db(tz_high) - db(stiff_high.transimpedance(REFERENCE)),
        "rail_tz_lg_db": db(tz_low) - db(stiff_low.transimpedance(REFERENCE)),
        "rail_bw_pct": percent(bw_high, stiff_high.bandwidth()),
        "rail_stage_bw_pct": percent(stage_bw, stiff_high.stage.bandwidth()),
    }


def main():
    # read the corner from the sign-off command
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        log(f"needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})")
        return 2
    root = Path(__file__).resolve().parent.parent

    try:
        runner = Runner(folder / "model", header, netlist, root)
        corner = measure(runner, vdd, log)

        # whole channel on transistors
        log("channel on transistors")
        channel = runner.run("channel", "channel", ["channel_tz_hg", "channel_tz_lg"], corner.levels)
        frequency, [magnitude] = runner.table("channel_tz.txt", 1)
        channel["channel_bw_hg"] = upper_corner(frequency, magnitude)
        figures = predict(corner, channel)
    except (SimulationError, NetlistError, ValueError) as error:
        log(f"failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
