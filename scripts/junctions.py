#!/usr/bin/env python3
"""Junction areas and perimeters of sky130 MOS instances."""

import re
import sys
from pathlib import Path

DIFFUSION = 0.29
DEVICE = re.compile(r"sky130_fd_pr__[np]fet_\w+")
VALUE = re.compile(r"\b(w|nf|ad|as|pd|ps)=([0-9.eE+-]+)")


def expected(width, fingers):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {"ad": drains * finger * DIFFUSION,
            "as": sources * finger * DIFFUSION,
            "pd": 2 * drains * (finger + DIFFUSION),
            "ps": 2 * sources * (finger + DIFFUSION)}


def instances(text):
    # join continuation lines to their instance
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line.lower().startswith("x") and DEVICE.search(line)]


def check(path):
    faults = 0
    for line in instances(Path(path).read_text()):
        values = {key: float(number) for key, number in VALUE.findall(line.split("$")[0])}
        name = line.split()[0]
        missing = [key for key in ("w", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            print(f"{path}: {name}: missing {' '.join(missing)}")
            faults += 1
            continue
        want = expected(values["w"], int(values.get("nf", 1)))
        for key, number in want.items():
            if abs(values[key] - number) > 0.01 * number + 0.005:
                print(f"{path}: {name}: {key}={values[key]:g}, expected {number:.4g}")
                faults += 1
    return faults


if __name__ == "__main__":
    total = sum(check(path) for path in sys.argv[1:])
    print(f"{total} junction faults in {len(sys.argv) - 1} files")
    sys.exit(1 if total else 0)
