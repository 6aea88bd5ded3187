#!/usr/bin/env python3
"""Device margins of the receiver channel"""

import argparse
import csv
import os
import sys
from pathlib import Path

import rundata

# the netlist reader and the core's roles are shared with the model
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.netlist import CORE_ROLES, CORE_SWITCHES, NetlistError, locate, named, read_netlist  # noqa: E402

# levels must move less than this in the last microsecond of the transient
SETTLED_MV = 1.0

# devices outside the core keep their schematic names
ROLES = {
    "gain_stage": {"xm1": "pair", "xm2": "pair", "xm3": "tail", "xm4": "tail"},
    "sf_driver": {"xm1": "follower", "xm2": "follower", "xm3": "sink", "xm4": "sink"},
    "beta_bias": {
        "xm1": "reference", "xm2": "reference", "xm1c": "cascode", "xm2c": "cascode",
        "xm3": "mirror", "xm4": "mirror", "xm5": "start-up pull-up", "xm8": "vbn source",
        "xm9": "vbn diode", "xm10": "vbp sink", "xm11": "vbp reference",
        "xm13": "replica source", "xm14": "replica",
    },
}
# devices that are meant to leave saturation, with the reason
EXCLUDED = {
    "gain_stage": {
        "xm5": "degeneration switch, in triode in high gain",
    },
    # xm12 only lifts xm11's drain to about Mp4's, and its Vsg does that in triode too. It runs within
    # 25 mV of Vdsat at tt and in triode at the fast corners, so it is listed but not counted.
    "beta_bias": {
        "xm12": "level shift for xm11's drain, in triode at the fast corners",
        "xm6": "start-up sense pull-down, in triode while the core runs",
        "xm6b": "start-up sense pull-down, in triode while the core runs",
        "xm7": "start-up kick, off while the core runs",
    },
}


class MarginError(NetlistError):
    pass


def classify(cells, cell, nets, name):
    """Return (block, device, role, reason); reason is None for a device meant to be saturated."""
    if len(cells) < 2:
        raise MarginError(f"{name}: not inside a block of the channel")
    block = cells[1]
    drain, gate, source = nets
    kind = "pfet" if "pfet" in cell else "nfet"
    instance = name.lower().split(".")[-2]

    # drop dummies and MOS capacitors, which carry no current
    if drain == source:
        device = "dummy" if block == "rx_core" else instance
        return block, device, "", "drain and source on one net"

    # name the core's devices by their gate
    if block == "rx_core":
        if named(gate, "vdd"):
            return block, "Mbp", "", "former rail bypass, held off"
        for switch in CORE_SWITCHES:
            if named(gate, switch):
                return block, "Msw, Mbs, Mbg, Mpg, Mng", "", "low-gain switch, its body switches and gate driver"
        for (role_gate, role_kind), (device, role) in CORE_ROLES.items():
            if kind == role_kind and named(gate, role_gate):
                return block, device, role, None
        raise MarginError(f"{name}: no role for a core {kind} with its gate on {gate}")

    # name the other blocks' devices by their schematic names
    if instance in EXCLUDED.get(block, {}):
        return block, instance, "", EXCLUDED[block][instance]
    if instance in ROLES.get(block, {}):
        return block, instance, ROLES[block][instance], None
    raise MarginError(f"{name}: {instance} of {block} has no role")


def read_devices(path):
    """Return {device: {vds, vdsat}} from the altshow listing of ngspice's show command."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no device listing at {path}")
    devices, current = {}, None
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not line[0].isspace() and text.endswith(":"):
            current = devices.setdefault(text[:-1], {})
            continue
        fields = text.split()
        if current is None:
            raise MarginError(f"{path}:{count}: values before any device")
        if fields[0] == "model":
            continue
        if len(fields) != 2:
            raise MarginError(f"{path}:{count}: cannot read '{text}'")
        current[fields[0]] = rundata.number(fields[1], f"{path}:{count}")

    # insist on both figures for every device
    if not devices:
        raise MarginError(f"{path} lists no device")
    for name, values in devices.items():
        for key in ("vds", "vdsat"):
            if key not in values:
                raise MarginError(f"{path}: {name} has no {key}")
    return devices


def margins(folder):
    """Return one row per device of the run in folder, the least first among those counted."""
    folder = Path(folder)
    drift = rundata.read_figures(folder / "run.log", ["drift_mv"])["drift_mv"]
    if drift > SETTLED_MV:
        raise MarginError(f"levels still moved by {drift:.3g} mV in the last microsecond")
    texts = []
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise MarginError(f"no netlist at {folder / name}")
        texts.append((folder / name).read_text(errors="replace"))
    netlist = read_netlist(*texts)

    rows = []
    for name, values in read_devices(folder / "devices.txt").items():
        cells, cell, nets = locate(netlist, name)
        block, device, role, reason = classify(cells, cell, nets, name)
        margin = (abs(values["vds"]) - abs(values["vdsat"])) * 1e3
        rows.append({"instance": name, "block": block, "device": device, "role": role,
                     "vds_v": abs(values["vds"]), "vdsat_v": abs(values["vdsat"]), "margin_mv": margin,
                     "counted": reason is None, "reason": reason or "",
                     "id_a": abs(values["id"]) if "id" in values else None})
    rows.sort(key=lambda row: (not row["counted"], row["margin_mv"]))
    if not rows[0]["counted"]:
        raise MarginError("no device is meant to be saturated")
    return rows


def swing(rows):
    """Return twice the least margin of the follower sinks, in mV."""
    sinks = [row["margin_mv"] for row in rows if row["block"] == "sf_driver" and row["role"] == "sink"]
    if len(sinks) != 2:
        raise MarginError(f"found {len(sinks)} follower sinks, not 2")
    return 2 * min(sinks)


def mp1_current(rows):
    """Return the current of Mp1's fingers together, in mA."""
    fingers = [row for row in rows if row["block"] == "rx_core" and row["device"] == "Mp1"]
    if not fingers:
        raise MarginError("no finger of Mp1 in the listing")
    if any(row["id_a"] is None for row in fingers):
        raise MarginError("a finger of Mp1 has no id in the listing")
    return sum(row["id_a"] for row in fingers) * 1e3


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "vds_v": f"{row['vds_v']:.4f}", "vdsat_v": f"{row['vdsat_v']:.4f}",
                             "margin_mv": f"{row['margin_mv']:.1f}", "counted": "yes" if row["counted"] else "no",
                             "id_a": "" if row["id_a"] is None else f"{row['id_a']:.4g}"})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print Vds - Vdsat of every device meant to be saturated.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with devices.txt, run.sp, cells.spice and run.log (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("Error: no run folder given and SIGNOFF_DIR is not set")
        return 1

    print(f"reading {arguments.folder}")
    try:
        rows = margins(arguments.folder)
        output_swing = swing(rows)
        current = mp1_current(rows)
    except (NetlistError, rundata.RunDataError) as error:
        print(f"Error: {error}")
        return 1

    # list every device, the least margin first
    print(f"{'device':<52} {'block':<11} {'role':<20} {'vds':>7} {'vdsat':>7} {'margin':>8}")
    for row in rows:
        note = "" if row["counted"] else f"  not counted: {row['reason']}"
        print(f"{row['instance']:<52} {row['block']:<11} {row['device'] + ' ' + row['role']:<20} "
              f"{row['vds_v']:7.3f} {row['vdsat_v']:7.3f} {row['margin_mv']:8.1f}{note}")
    write_csv(rows, Path(arguments.folder) / "margins.csv")

    least = rows[0]
    print(f"least margin: {least['instance']} ({least['block']} {least['device']}, {least['role']})")
    print(f"margin_mv = {least['margin_mv']:.1f}")
    print(f"swing_mv = {output_swing:.1f}")
    print(f"mp1_ma = {current:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
