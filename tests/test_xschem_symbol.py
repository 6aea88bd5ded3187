"""The channel's xschem symbol, netlisted by xschem from a schematic that places it."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "cells/rx_channel.sym"
SCHEMATIC = ROOT / "tests/cases/rx_channel_place.sch"

# nets that the test schematic ties to each pin
NETS = {"iin": "pd", "gain_hi": "gain", "outp": "out_p", "outn": "out_n", "vdd": "supply", "vss": "ground"}
DIRECTIONS = {"iin": "in", "gain_hi": "in", "outp": "out", "outn": "out", "vdd": "inout", "vss": "inout"}


def kit_xschemrc():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"no xschemrc at {rcfile}")
    return rcfile


def subckt_ports():
    text = (ROOT / "cells/rx_channel.spice").read_text()
    match = re.search(r"^\.subckt rx_channel (.*)$", text, re.MULTILINE)
    assert match, "cells/rx_channel.spice has no .subckt rx_channel line"
    return match[1].split()


def test_symbol_pins_and_directions():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", SYMBOL.read_text(), re.MULTILINE)
    print(pins)
    assert dict(pins) == DIRECTIONS
    assert [name for name, _ in pins] == subckt_ports()


def test_xschem_netlists_the_placed_symbol(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not installed")
    rcfile = kit_xschemrc()
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)

    # netlist the schematic into the test's own folder
    log = tmp_path / "xschem.log"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(tmp_path), "-l", str(log),
               SCHEMATIC.name]
    print(" ".join(command))
    result = subprocess.run(command, cwd=SCHEMATIC.parent, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"xschem exited with {result.returncode}"
    messages = log.read_text()
    print(messages)
    assert not re.search(r"error|unable to open", messages, re.IGNORECASE)

    # find the instance and check its nets in the subcircuit's port order
    netlist = (tmp_path / f"{SCHEMATIC.stem}.spice").read_text()
    print(netlist)
    instances = [line.split() for line in netlist.splitlines() if line.startswith("x1 ")]
    assert len(instances) == 1
    assert instances[0][-1] == "rx_channel"
    assert instances[0][1:-1] == [NETS[port] for port in subckt_ports()]
    assert not re.search(r"^\.subckt rx_channel ", netlist, re.MULTILINE), "xschem wrote an empty subcircuit"
