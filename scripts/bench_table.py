#!/usr/bin/env python3
"""Corner table of a characterisation bench"""

import argparse
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def parse(text, bench):
    """Return the figures printed for each corner, and the corners that printed something else."""
    figures, trouble = {}, {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\S+): (.*)$", line)
        if not match:
            continue
        corner, rest = match[1], match[2]
        pairs = [FIGURE.match(item.strip()) for item in rest.split(",")]
        if all(pairs):
            figures[corner] = {pair[1]: pair[2] for pair in pairs}
        else:
            trouble[corner] = rest
    return figures, trouble


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate what signoff sim printed for one bench.")
    parser.add_argument("output", help="file holding the output of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--corners", required=True, help="corners that must all print, separated by spaces or commas")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.output}")
    try:
        with open(arguments.output) as handle:
            text = handle.read()
    except OSError as error:
        print(f"Error: cannot read {arguments.output}: {error.strerror}")
        return 1
    figures, trouble = parse(text, arguments.bench)
    corners = re.split(r"[\s,]+", arguments.corners.strip())

    # one row for each figure, one column for each corner
    rows = [f"| {arguments.bench} | " + " | ".join(corners) + " |",
            "|---|" + "---|" * len(corners)]
    missing = []
    for figure in arguments.figures:
        cells = []
        for corner in corners:
            value = figures.get(corner, {}).get(figure)
            if value is None:
                missing.append(f"{figure} at {corner}")
                cells.append("none")
            else:
                cells.append(value)
        rows.append(f"| {figure} | " + " | ".join(cells) + " |")
    print("\n".join(rows))

    for corner, rest in trouble.items():
        print(f"{corner}: {rest}")
    if missing:
        print(f"Error: no figure for {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
