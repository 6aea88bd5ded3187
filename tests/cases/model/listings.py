#!/usr/bin/env python3
"""Write devices_hg.txt, devices_lg.txt and capacitors.txt, the show listings of core.spice for tests/test_model.py."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
KEYS = ("vds", "gm", "gds", "cgs", "cgd", "cgb", "cdg", "capbd", "capbs", "cgso", "cgdo", "cgbo")
MODELS = {"nfet_01v8": "nshort_model.16", "nfet_01v8_lvt": "nlowvt_model.8", "pfet_01v8": "pshort_model.5",
          "pfet_01v8_lvt": "plowvt_model.14"}

# high gain, every figure not given is zero
DEVICES = {
    "x0": ("pfet_01v8_lvt", dict(vds=0.8, gm=2e-3, gds=0.2e-3, cgs=-40e-15, cgd=-1e-15, cdg=-30e-15, capbd=2e-15)),
    "x1": ("pfet_01v8_lvt", dict(vds=-0.8, gm=2e-3, gds=0.2e-3, cgs=-40e-15, cgd=-1e-15, cdg=-30e-15, capbs=2e-15)),
    "x2": ("nfet_01v8", dict(vds=0.9, gm=5e-3, gds=0.3e-3, cgs=-10e-15, cgd=-2e-15, cdg=-5e-15, capbd=3e-15)),
    "x3": ("nfet_01v8", dict(vds=0.9, gm=3e-3, gds=0.2e-3, cgs=-6e-15, cgd=-1e-15, cdg=-3e-15)),
    "x4": ("pfet_01v8", dict(vds=-0.9, gm=2e-3, gds=0.1e-3, capbs=4e-15)),
    "x5": ("nfet_01v8_lvt", dict(vds=1e-9, gds=1e-12, cgb=-30e-15, cgso=20e-15, cgdo=20e-15, capbd=15e-15,
                                 capbs=15e-15)),
    "x6": ("nfet_01v8_lvt", dict(vds=-0.9, gds=1e-12)),
    "x7": ("nfet_01v8", dict(vds=1e-9, gds=1e-3)),
    "x8": ("pfet_01v8", dict(vds=1.8, gds=1e-9)),
    "x9": ("nfet_01v8", dict(vds=1e-9, gds=2e-3)),
    "x10": ("pfet_01v8", dict(vds=0.1, gds=1e-9)),
    "x11": ("nfet_01v8", dict(vds=0.0, cgs=-10e-12, cgd=-10e-12)),
    "x12": ("nfet_01v8", dict(vds=0.0)),
}

# low gain closes the switch, its body switch and the rail's bypass
LOW_GAIN = {"x5": dict(gds=0.1), "x6": dict(gds=2e-3), "x7": dict(gds=1e-12), "x8": dict(gds=1e-3),
            "x9": dict(gds=1e-12), "x10": dict(gds=0.1)}

CAPACITORS = {"c.xcore.x19.c1": 2e-12, "c.xcore.cw0": 2e-15, "c.xcore.cw1": 3e-14,
              "c.xcore.x13.xc0.c0": 1e-15, "c.xcore.x13.xc1.c0": 1e-15, "c.xgain.xc1.c1": 2.5e-14}


def devices(changes):
    lines = []
    for name, (cell, values) in DEVICES.items():
        values = {**values, **changes.get(name, {})}
        lines += [f"m.xcore.{name}.msky130_fd_pr__{cell}:", f"    model              = xcore.{name}:{MODELS[cell]}"]
        lines += [f"{key:>11} {values.get(key, 0.0):>21.6g}" for key in KEYS]
    return "\n".join(lines) + "\n"


def capacitors():
    lines = []
    for name, value in CAPACITORS.items():
        lines += [f"{name}:", "    model              = C", f"capacitance {value:>21.6g}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, text in (("devices_hg.txt", devices({})), ("devices_lg.txt", devices(LOW_GAIN)),
                       ("capacitors.txt", capacitors())):
        (HERE / name).write_text(text)
        print(f"wrote {name}")
