# Linearity table

import sys
import tomllib
from pathlib import Path

import rundata

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/rx_channel_char.sim.linearity/spec/linearity"
COLUMNS = ["current_a", "peak_v", "ideal_v", "peak_error_pct"]


def main():
    with open(ROOT / "signoff/rx_channel.limits.toml", "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]

    # read every corner before printing
    rows = []
    try:
        for corner in corners:
            folder = RUNS / corner
            figures = rundata.read_figures(folder / "run.log", ["current_10pct_ua", "peak_error_20ua_pct"])
            table = rundata.read_table(folder / "linearity.dat", COLUMNS, 10)
            tz_ohm = table["ideal_v"][0] / table["current_a"][0]
            source = "extracted core" if rundata.is_extracted(folder) else "schematic"
            rows.append(f"| {corner} | {figures['current_10pct_ua']:.1f} | {figures['peak_error_20ua_pct']:.2f} "
                        f"| {tz_ohm / 1e3:.2f} | {max(table['peak_v']) * 1e3:.0f} | {source} |")
    except rundata.RunDataError as error:
        print(f"linearity_table: {error}", file=sys.stderr)
        sys.exit(1)

    # print a table for the notes
    print("| corner | current at -10 % (uA) | peak error at 20 uA (%) | transimpedance at 20 MHz (kOhm) "
          "| largest peak (mV) | core |")
    print("|---|---|---|---|---|---|")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
