# Simulation run readers

import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
EXTRACTED = "* rx_core, extracted by Magic"


class RunDataError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunDataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunDataError(f"{where}: '{text}' is not finite")
    return value


def read_figures(log, names):
    """Return the named figures that a run printed as "name = number" in its log."""
    log = Path(log)
    if not log.is_file():
        raise RunDataError(f"no run log at {log}")

    # collect every printed figure
    # ngspice's meas prints its own results in the same form, so a name may repeat, and the last one counts.
    figures = {}
    for count, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = number(match.group(2), f"{log}:{count}")

    # insist on every name
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunDataError(f"{log} prints no {', '.join(missing)}")
    return figures


def read_table(path, columns, min_rows=2):
    """Return the columns of a whitespace table whose first line names them, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise RunDataError(f"no data file at {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RunDataError(f"{path} is empty")

    # check the header
    # wrdata writes a bare header, the linearity bench one that starts with #.
    header = lines[0].lstrip("#").split()
    if header != list(columns):
        raise RunDataError(f"{path} has columns {' '.join(header) or 'none'}, not {' '.join(columns)}")

    # read every row in full
    table = {name: [] for name in columns}
    for count, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise RunDataError(f"{path}:{count}: {len(fields)} fields, not {len(columns)}")
        for name, field in zip(columns, fields):
            table[name].append(number(field, f"{path}:{count}"))
    if len(lines) - 1 < min_rows:
        raise RunDataError(f"{path} has {len(lines) - 1} rows, fewer than {min_rows}")
    return table


def is_extracted(run_folder):
    """Tell whether the run simulated rx_core from its extracted layout."""
    cells = Path(run_folder) / "cells.spice"
    if not cells.is_file():
        raise RunDataError(f"no netlist at {cells}")
    return EXTRACTED in cells.read_text(errors="replace")
