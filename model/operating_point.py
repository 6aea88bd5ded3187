# Input stage from the core's operating point

from pathlib import Path

import numpy as np

from .blocks import InputStage, LowGainBranch, Rail, Tee
from .netlist import CORE_ROLES, CORE_SWITCHES, NetlistError, leaves, named, walk
from .spice import SimulationError

# the core's instance in the op deck, and what the deck lists for each device
CORE = "xcore"
MOS_KEYS = ("vds", "gm", "gds", "cgs", "cgd", "cgb", "cdg", "capbd", "capbs", "cgso", "cgdo", "cgbo")

# nets of the input stage by their schematic names, any other net being an AC ground
NETS = ("iin", "tia", "inp", "gate3", "lgmid", "lgsrc", "swgate", "swbody", "rail", "vdd")

# AC grounds for the stage's own capacitances, and the converter's input besides
SUPPLIES = ("ground", "vdd", "rail")
GROUND = SUPPLIES + ("inp",)
SWITCH = ("swgate", "swbody")
AMPLIFIERS = tuple(device for device, _ in CORE_ROLES.values())


def read_listing(path, keys):
    """Return {name: {key: value}} from ngspice's show listing (set altshow), failing on any gap."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    listing, current = {}, None
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not line[0].isspace() and text.endswith(":"):
            current = listing.setdefault(text[:-1].lower(), {})
            continue
        fields = text.split()
        if current is None:
            raise SimulationError(f"{path.name}:{count}: values before any device")
        if fields[0] == "model":
            continue
        if len(fields) != 2:
            raise SimulationError(f"{path.name}:{count}: cannot read '{text}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise SimulationError(f"{path.name}:{count}: {fields[0]} is not a number: {fields[1]!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"{path.name}:{count}: {fields[0]} is not finite")
        current[fields[0]] = value

    # insist on every key for every device
    if not listing:
        raise SimulationError(f"{path.name} lists no device")
    for name, values in listing.items():
        missing = [key for key in keys if key not in values]
        if missing:
            raise SimulationError(f"{path.name}: {name} has no {', '.join(missing)}")
    return listing


def probe_deck(netlist):
    """Return a deck that feeds 1 uA into a copy of each resistor of the core, and the resistor that each figure names.

    The kit's resistors carry temperature coefficients that ngspice leaves out of the resistance
    that show lists, so each value is read as a voltage at the corner instead.
    """
    resistors = sorted((path, cell, parameters) for path, (cell, _, parameters) in leaves(netlist, CORE).items()
                       if "res" in cell)
    lines, names = ["Core resistors at the corner", ".include setup.inc"], {}
    for index, (path, cell, parameters) in enumerate(resistors):
        names[f"r_{index}"] = path
        lines.append(f"i{index} 0 probe{index} dc 1u")
        if cell == "resistor":
            lines.append(f"r{index} probe{index} 0 {' '.join(parameters)}")
        else:
            lines.append(f"x{index} probe{index} 0 0 {cell} {' '.join(parameters)}")

    # read each value at the end of a short transient
    lines += [".control", "tran 1n 10n", "let last = length(time) - 1"]
    for index in range(len(resistors)):
        lines += [f"let r_{index} = v(probe{index})[last] * 1e6", f'echo "r_{index} = $&r_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def net_role(net):
    """The schematic name that a net carries, or ground."""
    for name in NETS:
        if named(net, name):
            return name
    return "ground"


def add(table, first, second, value):
    """Add a value between two nets, keyed by their roles; a value within one role is dropped."""
    roles = tuple(sorted((net_role(first), net_role(second))))
    if roles[0] != roles[1]:
        table[roles] = table.get(roles, 0.0) + value


def between(table, group, others):
    """Sum of a table's values between any role in group and any in others."""
    return sum(value for (first, second), value in table.items()
               if (first in group and second in others) or (second in group and first in others))


class CorePoint:
    """The core's devices, resistors and capacitors at one operating point, by the nets they join."""

    def __init__(self, netlist, devices, resistances, capacitors):
        self.capacitance = {}
        self.conductance = {}
        self.amplifiers = {device: {"gm": 0.0, "gds": 0.0, "c_t": 0.0, "fingers": 0} for device in AMPLIFIERS}
        self.mp1_sources = set()
        self.switch_channels = set()
        expected = leaves(netlist, CORE)
        listed = set()

        # MOS devices, one entry a finger in an extraction
        for name, values in devices.items():
            if not name.startswith(f"m.{CORE}."):
                continue
            parts = name.split(".")
            _, depth, cell, nets = walk(netlist, name, parts[1:-1])
            if depth != len(parts) - 3 or "fet" not in cell or len(nets) != 4:
                raise NetlistError(f"{name}: {parts[depth + 1]} is a {cell}, not a MOS device of the kit")
            listed.add(".".join(parts[1:-1]))
            self.add_device(name, cell, nets, values)

        # resistors, each probed at the corner
        for path, resistance in resistances.items():
            if path not in expected:
                raise NetlistError(f"no resistor {path} in the core")
            if resistance <= 0:
                raise SimulationError(f"{path} reads {resistance} ohm")
            nets = expected[path][1]
            add(self.conductance, nets[0], nets[1], 1 / resistance)
            listed.add(path)

        # capacitors, a kit resistor's spread halved between its ends
        for name, values in capacitors.items():
            if not name.startswith(f"c.{CORE}."):
                continue
            path, cell, nets = self.element(netlist, name)
            value = values["capacitance"]
            if len(nets) == 2:
                add(self.capacitance, nets[0], nets[1], value)
            elif "res" in cell and len(nets) == 3:
                add(self.capacitance, nets[0], nets[2], value / 2)
                add(self.capacitance, nets[1], nets[2], value / 2)
            else:
                raise NetlistError(f"{name}: a capacitor inside {cell}, which the model does not read")
            listed.add(path)

        # every device of the core must have been listed
        for path, (cell, *_) in expected.items():
            if not any(kind in cell for kind in ("fet", "res", "cap")):
                raise NetlistError(f"{path} is a {cell}, which the model does not read")
            if path not in listed:
                raise SimulationError(f"{path} ({cell}) is in the netlist but not in the listings")
        for device, sums in self.amplifiers.items():
            if not sums["fingers"]:
                raise NetlistError(f"no device of the core acts as {device}")

    @staticmethod
    def element(netlist, name):
        """Path, cell and nets of the kit device or plain element that a listed capacitor belongs to."""
        parts = name.split(".")
        _, depth, cell, nets = walk(netlist, name, parts[1:])
        return ".".join(parts[1:depth + 2]), cell, nets

    def add_device(self, name, cell, nets, values):
        drain, gate, source, body = nets
        kind = "pfet" if "pfet" in cell else "nfet"

        # a finger drawn with drain and source swapped reads a negative vds, and its intrinsic
        # capacitances are given for the terminals as they act
        inner_drain, inner_source = (drain, source) if values["vds"] >= 0 else (source, drain)
        add(self.capacitance, gate, inner_drain, -values["cgd"])
        add(self.capacitance, gate, inner_source, -values["cgs"])
        add(self.capacitance, gate, body, values["cgbo"] - values["cgb"])
        add(self.capacitance, gate, drain, values["cgdo"])
        add(self.capacitance, gate, source, values["cgso"])
        add(self.capacitance, drain, body, values["capbd"])
        add(self.capacitance, source, body, values["capbs"])

        # MOS capacitors and dummies carry no current
        if drain == source:
            return

        # switches and their drivers as conductances
        if any(named(gate, switch) for switch in CORE_SWITCHES):
            add(self.conductance, drain, source, values["gds"])
            self.switch_channels.add(tuple(sorted((net_role(drain), net_role(source)))))
            return

        # the stage's own devices
        for (role_gate, role_kind), (device, _) in CORE_ROLES.items():
            if kind == role_kind and named(gate, role_gate):
                break
        else:
            raise NetlistError(f"{name}: no role for a core {kind} with its gate on {gate}")
        if net_role(inner_drain) != "tia":
            raise NetlistError(f"{name}: {device} drives {inner_drain}, not tia")
        if body != inner_source:
            raise NetlistError(f"{name}: {device} has its body on {body}, not on its source {inner_source}")
        sums = self.amplifiers[device]
        sums["gm"] += values["gm"]
        sums["gds"] += values["gds"]
        sums["c_t"] += values["cgd"] - values["cdg"]
        sums["fingers"] += 1
        if device == "Mp1":
            self.mp1_sources.add(net_role(inner_source))

    def resistance(self, first, second, what):
        conductance = self.conductance.get(tuple(sorted((first, second))), 0.0)
        if conductance <= 0:
            raise NetlistError(f"no {what} between {first} and {second} in the core")
        return 1 / conductance

    def feedback(self):
        """Rf, Rf_lg with its two parts added, and the switch's resistance."""
        if ("lgmid", "lgsrc") not in self.switch_channels:
            raise NetlistError("no switch between lgmid and lgsrc in the core")
        r_lg = self.resistance("lgmid", "tia", "Rf_lg") + self.resistance("iin", "lgsrc", "Rf_lg")
        return self.resistance("iin", "tia", "Rf"), r_lg, self.resistance("lgmid", "lgsrc", "switch")

    def rail(self):
        """Mp1's source: its rail's resistance to vdd and capacitance, or none on vdd."""
        if self.mp1_sources == {"vdd"}:
            return Rail(r=0.0, c=0.0)
        if self.mp1_sources != {"rail"}:
            raise NetlistError(f"Mp1 has its source on {', '.join(sorted(self.mp1_sources))}, not on rail or vdd")
        capacitance = between(self.capacitance, ("rail",), [role for role in NETS + ("ground",) if role != "rail"])
        if capacitance <= 0:
            raise NetlistError("no capacitance on the rail")
        return Rail(r=self.resistance("rail", "vdd", "rail resistor"), c=capacitance)

    def tee(self, node, other):
        """The switch's gate or body, held by its driver, with half its capacitance to the other one."""
        elsewhere = [role for role in NETS + ("ground",) if role not in ("lgmid", "lgsrc", node, other)]
        shared = between(self.capacitance, (node,), (other,))
        return Tee(c_mid=between(self.capacitance, (node,), ("lgmid",)),
                   c_src=between(self.capacitance, (node,), ("lgsrc",)),
                   c_ground=between(self.capacitance, (node,), elsewhere) + shared / 2,
                   g_ground=between(self.conductance, (node,), GROUND),
                   g_src=between(self.conductance, (node,), ("lgsrc",)),
                   g_mid=between(self.conductance, (node,), ("lgmid",)))

    def branch(self):
        """The low-gain branch, Rf_lg either side of the switch with the switch's gate and body on it."""
        if ("lgmid", "lgsrc") not in self.switch_channels:
            raise NetlistError("no switch between lgmid and lgsrc in the core")

        # a small capacitance from lgmid or lgsrc to anything but the switch is taken to ground
        others = [role for role in NETS + ("ground",) if role not in ("lgmid", "lgsrc") + SWITCH]
        return LowGainBranch(r_mid=self.resistance("lgmid", "tia", "Rf_lg"),
                             r_src=self.resistance("iin", "lgsrc", "Rf_lg"),
                             g_switch=between(self.conductance, ("lgmid",), ("lgsrc",)),
                             c_switch=between(self.capacitance, ("lgmid",), ("lgsrc",)),
                             c_mid=between(self.capacitance, ("lgmid",), others),
                             c_src=between(self.capacitance, ("lgsrc",), others),
                             tees=(self.tee("swgate", "swbody"), self.tee("swbody", "swgate")))

    def input_stage(self, coupling):
        """The input stage at this point, loaded on tia by Cc in series with the converter's input.

        coupling is inp over tia, so Cc (1 - coupling) is the load.
        """
        inputs = ("iin", "gate3")
        mp1, mn2, mn3, mp4 = (self.amplifiers[device] for device in AMPLIFIERS)
        return InputStage(
            gm1=mp1["gm"], gm2=mn2["gm"], gm3=mn3["gm"],
            gds1=mp1["gds"], g_out=mn2["gds"] + mn3["gds"] + mp4["gds"],
            r_f=self.resistance("iin", "tia", "Rf"),
            r_g=self.resistance("iin", "gate3", "Rg"),
            c_g3=between(self.capacitance, ("gate3",), GROUND),
            c_t=mp1["c_t"] + mn2["c_t"] + mn3["c_t"],
            c_m=between(self.capacitance, inputs, ("tia",)),
            c_in=between(self.capacitance, inputs, GROUND),
            c_out=(between(self.capacitance, ("tia",), SUPPLIES)
                   + between(self.capacitance, ("tia",), ("inp",)) * (1 - coupling)),
            rail=self.rail(),
            branch=self.branch())
