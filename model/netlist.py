# SPICE netlist reading and the core's device roles

import re

# core devices by the net on their gate and their type
# Extraction renumbers the core's devices one finger each, so the core is classified by role.
CORE_ROLES = {
    ("iin", "pfet"): ("Mp1", "inverter"),
    ("iin", "nfet"): ("Mn2", "inverter"),
    ("gate3", "nfet"): ("Mn3", "feedforward"),
    ("vbp", "pfet"): ("Mp4", "feedforward source"),
}
# The low-gain switch, its two body switches and its gate driver are switches, and so is the
# former rail bypass, held off by its gate on vdd.
CORE_SWITCHES = ("swgate", "gain_hi", "vdd")


class NetlistError(Exception):
    pass


def statements(text):
    """Return the element and subcircuit lines of a SPICE file, lower case, continuations joined."""
    lines, control = [], False
    for count, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {count}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(*texts):
    """Return the subcircuits (ports, instances) and the top-level instances of the given files.

    An instance is (name, nodes, cell, parameters). Resistors and capacitors written as plain
    elements, as Magic writes the wiring, are kept as instances whose cell is "resistor" or
    "capacitor", with their value as the parameters.
    """
    subcircuits, top, current = {}, [], None
    for text in texts:
        for line in statements(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if len(tokens) < 2:
                    raise NetlistError(f"subcircuit without a name: {line}")
                ports = [token for token in tokens[2:] if "=" not in token]
                current = []
                subcircuits[tokens[1]] = (ports, current)
            elif tokens[0] == ".ends":
                current = None
            elif tokens[0].startswith("x"):
                positional = [token for token in tokens[1:] if "=" not in token]
                if len(positional) < 2:
                    raise NetlistError(f"instance without nodes or cell: {line}")
                parameters = [token for token in tokens[1:] if "=" in token]
                instance = (tokens[0], positional[:-1], positional[-1], parameters)
                (top if current is None else current).append(instance)
            elif tokens[0][0] in "rc" and len(tokens) >= 3:
                cell = "resistor" if tokens[0][0] == "r" else "capacitor"
                (top if current is None else current).append((tokens[0], tokens[1:3], cell, tokens[3:]))
    return subcircuits, top


def walk(netlist, name, path):
    """Follow the instance names in path down the subcircuits, to the first that is not one.

    Return the cells passed, the depth reached, that instance's cell and its nodes, each node named
    after its highest appearance.
    """
    subcircuits, instances = netlist
    nets, prefix, cells = {}, "", []
    for depth, part in enumerate(path):
        found = [instance for instance in instances if instance[0] == part]
        if not found:
            raise NetlistError(f"{name}: no instance {part} in {cells[-1] if cells else 'the deck'}")
        _, nodes, cell, _ = found[0]
        flat = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
        if cell not in subcircuits:
            return cells, depth, cell, flat
        ports, instances = subcircuits[cell]
        if len(ports) != len(flat):
            raise NetlistError(f"{name}: {part} gives {len(flat)} nodes to {cell}, which has {len(ports)}")
        nets, prefix = dict(zip(ports, flat)), prefix + part + "."
        cells.append(cell)
    raise NetlistError(f"{name}: ends in a subcircuit")


def locate(netlist, device):
    """Return the cells above a simulated MOS device and its drain, gate and source nets."""
    parts = device.lower().split(".")
    if len(parts) < 3 or parts[0] != "m":
        raise NetlistError(f"{device}: not a MOS device inside an instance")
    cells, depth, cell, flat = walk(netlist, device, parts[1:-1])
    if depth == len(parts) - 3 and "fet" in cell and len(flat) == 4:
        return cells, cell, flat[:3]
    raise NetlistError(f"{device}: {parts[depth + 1]} is a {cell}, not a MOS device of the kit")


def local(net):
    """Return a net's own name, without its instance path or Magic's instance prefix."""
    return net.split(".")[-1]


def named(net, name):
    """Whether a net carries the given schematic name, alone or behind Magic's instance prefix."""
    return re.fullmatch(rf"(\w+_)?{name}", local(net)) is not None


def leaves(netlist, top):
    """Every kit cell and plain element below the top-level instance top, as {path: (cell, nets, parameters)}."""
    subcircuits, instances = netlist
    found = {}

    def descend(instances, nets, prefix):
        for name, nodes, cell, parameters in instances:
            flat = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
            if cell not in subcircuits:
                found[prefix + name] = (cell, flat, parameters)
                continue
            ports, inner = subcircuits[cell]
            if len(ports) != len(flat):
                raise NetlistError(f"{prefix + name} gives {len(flat)} nodes to {cell}, which has {len(ports)}")
            descend(inner, dict(zip(ports, flat)), prefix + name + ".")

    start = [instance for instance in instances if instance[0] == top]
    if not start:
        raise NetlistError(f"no instance {top} in the deck")
    descend(start, {}, "")
    return found
