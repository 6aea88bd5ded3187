#!/usr/bin/env python3
"""Noise budget lines of the receiver channel"""

import argparse
import fnmatch
import math
import re
import sys
from pathlib import Path

# budget lines in nA rms, input-referred, with None where the plan set no budget
# Patterns match the schematic's instance path below the bench, so an extracted core matches none.
INPUT_STAGE = "xdut.xcore.xtia."
LINES = [
    ("Rf", 55, [INPUT_STAGE + "xrf.*"]),
    ("Mp1, Mn2, Mn3, Mp4", 55, [INPUT_STAGE + name + ".*" for name in ("xmp1", "xmn2", "xmn3", "xmp4")]),
    ("Rg", 40, [INPUT_STAGE + "xrg.*"]),
    ("gain stage", 80, ["xdut.xgain.*"]),
    ("followers", 20, ["xdut.xdrv.*"]),
    ("Rb and Rs", 25, ["xdut.xcore.xs2d.xrb*", "xdut.xcore.xs2d.xrs*"]),
    ("bias", None, ["xdut.xbias.*"]),
    ("low-gain switch and Rf_lg", None,
     [INPUT_STAGE + name + ".*" for name in ("xmsw", "xmbs", "xmbg", "xmpg", "xmng", "xrflg1", "xrflg2")]),
    ("fixture (20 ohm, gain pin)", None, ["rpd", "rgain"]),
    ("other", None, ["*"]),
]
PLAN_TOTAL = 125
BAND = 0.2

# the lines must add up to ngspice's own total within this share
CLOSURE = 0.005

ENTRY = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PREFIX = "onoise_total"


class BadInput(Exception):
    pass


def read(path):
    """Return every name = value pair of an ngspice print listing."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ENTRY.match(line)
        if not match:
            raise BadInput(f"{path}:{number}: not a name = value line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise BadInput(f"{path}:{number}: {match[1]} has no number: {match[2]}")
        if not math.isfinite(value) or value < 0:
            raise BadInput(f"{path}:{number}: {match[1]} = {match[2]} is not a noise figure")
        values[match[1]] = value
    return values


def devices(values):
    """Return the integrated output noise power (V^2) of each device, by its instance path."""
    # ngspice joins the device name with a dot (MOS) or an underscore (resistors), and the
    # parts of one device (id, 1overf, thermal) to its name in the same way.
    names = {name[len(PREFIX) + 1:]: name for name in values if name.startswith(PREFIX) and name != PREFIX}
    powers = {}
    for name, key in names.items():
        parent = re.split(r"[._](?=[^._]*$)", name)[0]
        if parent != name and parent in names:
            continue
        path = re.sub(r"^[a-z]\.", "", name)
        powers[path] = powers.get(path, 0.0) + values[key] ** 2
    return powers


def line_of(path):
    for line, _, patterns in LINES:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return line


def group(devices):
    """Return the output noise power (V^2) of each budget line."""
    powers = {line: 0.0 for line, _, _ in LINES}
    counts = {line: 0 for line, _, _ in LINES}
    for path, power in devices.items():
        line = line_of(path)
        powers[line] += power
        counts[line] += 1
    empty = [line for line, budget, _ in LINES if budget is not None and counts[line] == 0]
    if empty:
        raise BadInput(f"no device in {', '.join(empty)}; the bench must run with --schematic")
    return powers


def breakdown(path):
    """Return the input-referred lines and devices (nA rms), the total and the transimpedance."""
    values = read(path)
    for name in (PREFIX, "tz_ohm"):
        if name not in values:
            raise BadInput(f"{path}: no {name}")
    if values["tz_ohm"] <= 0:
        raise BadInput(f"{path}: tz_ohm is not positive")
    contributions = devices(values)
    if not contributions:
        raise BadInput(f"{path}: no per-device contributions; run the noise analysis with a summary count")
    powers = group(contributions)

    scale = 1e9 / values["tz_ohm"]
    lines = {line: math.sqrt(power) * scale for line, power in powers.items()}
    total = math.sqrt(sum(powers.values())) * scale
    ngspice_total = values[PREFIX] * scale
    if abs(total - ngspice_total) > CLOSURE * ngspice_total:
        raise BadInput(f"{path}: the lines add up to {total:.2f} nA against ngspice's {ngspice_total:.2f} nA "
                       "(is sqrnoise set?)")
    parts = {device: math.sqrt(power) * scale for device, power in contributions.items()}
    return lines, total, values["tz_ohm"], parts


def verdict(value, budget):
    if budget is None:
        return "no budget"
    change = value / budget - 1
    return f"{100 * change:+.0f} %, {'within' if abs(change) <= BAND else 'outside'}"


def table(title, lines, total, tz, reference=None):
    rows = [f"{title}: input-referred over {tz:.1f} ohm at 20 MHz",
            "| line | nA rms | budget | against budget |",
            "|---|---|---|---|"]
    for line, budget, _ in LINES:
        shown = "" if budget is None else str(budget)
        rows.append(f"| {line} | {lines[line]:.1f} | {shown} | {verdict(lines[line], budget)} |")
    rows.append(f"| total, root-sum-square | {total:.1f} | {PLAN_TOTAL} | {verdict(total, PLAN_TOTAL)} |")
    if reference is not None:
        rows.append(f"| noise bench in_rms_na | {reference:.1f} | | |")
    return "\n".join(rows)


def device_table(parts, smallest):
    rows = ["| line | device | nA rms |", "|---|---|---|"]
    for device, value in sorted(parts.items(), key=lambda item: -item[1]):
        if value >= smallest:
            rows.append(f"| {line_of(device)} | {device} | {value:.1f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Group ngspice's per-device noise into the budget lines.")
    parser.add_argument("contributions", help="print all listing of the integrated noise plot")
    parser.add_argument("--title", default="noise breakdown")
    parser.add_argument("--noise-bench", type=float, help="in_rms_na of the noise bench at the same corner")
    parser.add_argument("--devices", type=float, metavar="NA", help="also list every device of NA rms or more")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.contributions}")
    try:
        lines, total, tz, parts = breakdown(arguments.contributions)
    except BadInput as error:
        print(f"Error: {error}")
        return 1
    print(table(arguments.title, lines, total, tz, arguments.noise_bench))
    if arguments.devices is not None:
        print(device_table(parts, arguments.devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
