#!/usr/bin/env bash
# Switch loading at typical
set -euo pipefail
root=$(pwd)
copy=build/switch_load

# bandwidth of one configuration, on the schematic
# The variant misses its low-gain rows, so signoff's exit status is not used here. Both runs
# take the schematic, because the drawn core has no variant without its switch.
bandwidth() {
    local report
    report=$(signoff sim signoff/rx_channel.toml ac --corner tt --schematic || true)
    sed -n 's/.*bw_hg_mhz=\([0-9.eE+-]*\).*/\1/p' <<< "$report"
}

# copy the channel and take the switch out
rm -rf "$copy"
mkdir -p "$copy"
cp -r cells benches signoff "$copy"/
(cd "$copy" && patch -s -p1 < "$root/tests/cases/no_low_gain_switch.patch")

echo "simulating the channel with its low-gain switch"
with=$(bandwidth)
echo "simulating the channel without it"
without=$(cd "$copy" && bandwidth)
[ -n "$with" ] && [ -n "$without" ] || { echo "switch_load: a bandwidth was not measured"; exit 1; }

# compare against the 5% budget
python3 - "$with" "$without" <<'PY'
import sys
with_switch, without_switch = (float(value) for value in sys.argv[1:])
change = 100 * (without_switch - with_switch) / without_switch
print(f"bw_hg_mhz at tt: {with_switch:.1f} with the switch, {without_switch:.1f} without, {change:.2f}% lost")
sys.exit(0 if abs(change) < 5 else 1)
PY
