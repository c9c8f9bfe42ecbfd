import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import factorized

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?")


class WiringError(Exception):
    pass


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float


def net_of(node):
    """The net a node is on: a port or flattened inner net is its bare name, and its pieces are NET__something."""
    return node.partition("__")[0]


def pin_of(net):
    return net


def kind(model):
    """Short name of a device model, such as nfet for sky130_fd_pr__nfet_g5v0d10v5 or special_nfet_latch."""
    words = model.rpartition("__")[2].split("_")
    return next((word for word in words if word.endswith("fet")), words[0])


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text} is not a number")
    value = float(match[1]) * SCALE.get(match[2], 1.0)
    if not np.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


# netlist

def statements(text):
    """Lines with their continuations joined, each with the number of its first line."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        # Magic ends some capacitor lines with a comment such as $ **FLOATING
        line = line.partition("$")[0].strip()
        if line.startswith("+"):
            if not joined:
                raise WiringError(f"line {line_number}: a continuation with nothing before it")
            joined[-1][1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append([line_number, line])
    return joined


def device(words):
    """A MOS from an X or M line, or None for any other device."""
    first = next((index for index, word in enumerate(words) if index and "=" in word), len(words))
    if words[0][0] == "m":
        nodes, model = words[1:5], words[5] if len(words) > 5 else ""
        if first != 6:
            raise ValueError("a MOS line needs four nodes and a model before its parameters")
    else:
        nodes, model = words[1:first - 1], words[first - 1]
        if not nodes:
            raise ValueError("an instance needs nodes and a model")
    parameters = {}
    for word in words[first:]:
        key, equal, value = word.partition("=")
        if not key or not equal or "=" in value:
            raise ValueError(f"{word} is not a key=value parameter")
        parameters[key] = number(value)
    if words[0][0] == "x" and not kind(model).endswith("fet"):
        return None
    if len(nodes) != 4:
        raise ValueError(f"MOS model {model} with {len(nodes)} nodes")
    if "w" not in parameters:
        raise ValueError("MOS without w")
    width = parameters["w"] * parameters.get("m", 1.0)
    # a deck without .option scale gives widths in metres, and no device is under 1 nm or over 1 mm wide
    if width < 1e-3:
        width *= 1e6
    drain, gate, source, _ = nodes
    return Mos(words[0], drain, gate, source, model, width)


def parse(text, subckt="rectifier"):
    """Resistors as (name, node, node, ohm, line) and the MOS devices of the flat subckt."""
    resistors, devices = [], []
    inside = found = ended = False
    for line_number, line in statements(text):
        words = line.lower().split()
        head = words[0]
        try:
            if ended:
                raise ValueError("text after .end")
            if head == ".subckt":
                if found or len(words) < 2 or words[1] != subckt:
                    raise ValueError(f"the netlist must hold the flat subckt {subckt} and nothing else")
                inside = found = True
            elif head == ".ends":
                if not inside:
                    raise ValueError(".ends outside a subckt")
                inside = False
            elif head == ".end" and not inside:
                ended = True
            elif not inside:
                raise ValueError("a statement outside the subckt")
            elif head[0] in "rc":
                if len(words) != 4:
                    raise ValueError("expected NAME NODE NODE VALUE")
                value = number(words[3])
                if head[0] == "r":
                    if value < 0:
                        raise ValueError("a negative resistor")
                    resistors.append((words[0], words[1], words[2], value, line_number))
            elif head[0] in "xm" and len(words) >= 3:
                mos = device(words)
                if mos:
                    devices.append(mos)
            else:
                raise ValueError("not a statement this script reads")
        except ValueError as error:
            shown = line if len(line) <= 80 else line[:77] + "..."
            raise WiringError(f"line {line_number}: {error}: {shown}") from None
    if not found:
        raise WiringError(f"no subckt {subckt}")
    if inside:
        raise WiringError(f"subckt {subckt} has no .ends")
    return resistors, devices


# resistor network of one net

def solver(first, second, conductance, unknowns):
    """Solver of the node equations, the node numbered unknowns being the reference."""
    if unknowns == 0:
        return None
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    laplacian = coo_matrix((values, (rows, columns)), shape=(unknowns + 1, unknowns + 1)).tocsc()
    return factorized(laplacian[:unknowns, :unknowns].tocsc())


class Network:
    """The resistors of one net, with its pin as the reference node."""

    def __init__(self, net, resistors):
        self.net = net
        pin = pin_of(net)
        if not any(row[3] > 0 for row in resistors):
            raise WiringError(f"net {net} carries no resistor")
        names = sorted({node for row in resistors for node in row[1:3]})
        if pin not in names:
            raise WiringError(f"net {net}: its pin node {pin} is on none of its resistors")
        position = {name: index for index, name in enumerate(names)}
        first = np.array([position[row[1]] for row in resistors])
        second = np.array([position[row[2]] for row in resistors])
        ohms = np.array([row[3] for row in resistors], dtype=float)

        # merge nodes joined by 0 ohm
        zero = ohms == 0
        shorts = coo_matrix((np.ones(zero.sum()), (first[zero], second[zero])), shape=(len(names), len(names)))
        _, merged = connected_components(shorts, directed=False)
        first, second, ohms = merged[first[~zero]], merged[second[~zero]], ohms[~zero]

        # number what is joined to the pin, the pin last
        count = merged.max() + 1
        graph = coo_matrix((np.ones(first.size), (first, second)), shape=(count, count))
        _, part = connected_components(graph, directed=False)
        root = merged[position[pin]]
        others = np.flatnonzero((part == part[root]) & (np.arange(count) != root))
        order = np.full(count, -1)
        order[others] = np.arange(others.size)
        order[root] = others.size
        self.unknowns = others.size
        self.index = {name: int(order[merged[at]]) for name, at in position.items() if order[merged[at]] >= 0}
        keep = (order[first] >= 0) & (first != second)
        self.first, self.second, self.conductance = order[first[keep]], order[second[keep]], 1.0 / ohms[keep]
        self.solve = solver(self.first, self.second, self.conductance, self.unknowns)

    def node(self, name, what):
        if name not in self.index:
            raise WiringError(f"net {self.net}: {what} at {name} has no resistor path to pin {pin_of(self.net)}")
        return self.index[name]

    def voltages(self, sinks):
        """Node voltages for currents drawn out of nodes, all supplied by the pin."""
        drawn = np.zeros(self.unknowns + 1)
        for index, current in sinks.items():
            drawn[index] += current
        if self.solve is None:
            return np.zeros(1)
        return np.append(self.solve(-drawn[:self.unknowns]), 0.0)

    def power(self, voltages):
        return float(np.sum(self.conductance * (voltages[self.first] - voltages[self.second]) ** 2))

    def shorted(self, nodes):
        """Resistance from the pin to the given nodes tied together."""
        if self.unknowns in nodes:
            return 0.0
        tied = np.arange(self.unknowns + 1)
        tied[list(nodes)] = min(nodes)
        _, compact = np.unique(tied, return_inverse=True)
        first, second = compact[self.first], compact[self.second]
        keep = first != second
        unknowns = int(compact[self.unknowns])
        solve = solver(first[keep], second[keep], self.conductance[keep], unknowns)
        injected = np.zeros(unknowns)
        injected[compact[min(nodes)]] = 1.0
        return float(solve(injected)[compact[min(nodes)]])


# figures

def groups(net, devices, min_width):
    """Drain and source nodes on net of the wide devices, keyed by figure name, as (node, width, device)."""
    found = {}
    for mos in devices:
        if mos.width < min_width:
            continue
        here, there = mos.drain, mos.source
        if net_of(there) == net:
            here, there = there, here
        # a device with both ends on the net passes none of its current
        if net_of(here) != net or net_of(there) == net:
            continue
        found.setdefault(f"{net}_{kind(mos.model)}_{net_of(there)}", []).append((here, mos.width, mos.name))
    if not found:
        raise WiringError(f"net {net}: no drain or source of a device {min_width:g} um wide or more")
    return dict(sorted(found.items()))


def run(network, terminals):
    """Voltages with one ampere drawn by the terminals in proportion to their widths, and the weights used."""
    total = sum(width for _, width, _ in terminals)
    weights = {}
    for node, width, name in terminals:
        index = network.node(node, f"{name} terminal")
        weights[index] = weights.get(index, 0.0) + width / total
    # an extraction that leaves every finger on the pin node has dropped the wiring
    if set(weights) == {network.unknowns}:
        raise WiringError(f"net {network.net}: every terminal of the group sits on the pin node {pin_of(network.net)}")
    return network.voltages(weights), weights


def sense_gates(devices, gate_net):
    """Gate nets a sense spec names. @NET names the gate of each diode-connected device that also gates a
    device with a drain or source on NET: a comparator's reference, found without the names of inner nets."""
    if not gate_net.startswith("@"):
        return {gate_net}
    near = gate_net[1:]
    diodes = {net_of(mos.gate) for mos in devices if net_of(mos.gate) in (net_of(mos.drain), net_of(mos.source))}
    return {net_of(mos.gate) for mos in devices if net_of(mos.gate) in diodes
            and near in (net_of(mos.drain), net_of(mos.source))}


def sense_nodes(devices, net, gate_net):
    """The ends on NET of the devices gated by the sense's gate nets. A reference diode whose source
    returns to NET through a switch (a comparator whose reference carries an offset resistor, bypassed
    outside its window) has none; its sense is then the end on NET of each device on the diode's source net."""
    gates = sense_gates(devices, gate_net)
    gated = [mos for mos in devices if net_of(mos.gate) in gates]
    nodes = {end for mos in gated for end in (mos.drain, mos.source) if net_of(end) == net}
    if nodes:
        return sorted(nodes)
    # Magic may name either end of the diode its source, so the return is the end other than the gate's
    returns = {({net_of(mos.drain), net_of(mos.source)} - {net_of(mos.gate)}).pop() for mos in gated
               if net_of(mos.gate) in (net_of(mos.drain), net_of(mos.source))
               and net_of(mos.drain) != net_of(mos.source)}
    return sorted({end for mos in devices if {net_of(mos.drain), net_of(mos.source)} & returns
                   for end in (mos.drain, mos.source) if net_of(end) == net})


def figures(text, nets, min_width=40.0, senses=(), carriers=()):
    """Wiring figures in ohm of the nets named, with sense specs as NAME:NET:GATE_NET:GROUP. Each net of
    carriers must hold a resistor, though it gets no figure."""
    resistors, devices = parse(text)
    wired = {net_of(node) for row in resistors if row[3] > 0 for node in row[1:3]}
    for net in carriers:
        if net not in wired:
            raise WiringError(f"net {net} carries no resistor")
    nets = list(dict.fromkeys(nets))
    specs = []
    for spec in senses:
        fields = spec.split(":")
        if len(fields) != 4 or not all(fields):
            raise WiringError(f"sense {spec} is not NAME:NET:GATE_NET:GROUP")
        if fields[1] not in nets:
            raise WiringError(f"sense {fields[0]}: net {fields[1]} is not among the nets asked for")
        specs.append(fields)

    by_net = {net: [] for net in nets}
    for row in resistors:
        ends = net_of(row[1]), net_of(row[2])
        if ends[0] != ends[1] and (ends[0] in by_net or ends[1] in by_net):
            raise WiringError(f"line {row[4]}: resistor {row[0]} joins net {ends[0]} to net {ends[1]}")
        if ends[0] in by_net:
            by_net[ends[0]].append(row)

    found, equal, shared, solved = {}, [], [], {}
    for net in nets:
        network = Network(net, by_net[net])
        for group, terminals in groups(net, devices, min_width).items():
            voltages, weights = run(network, terminals)
            solved[group] = net, network, voltages, weights
            found[f"{group}_ohm"] = network.power(voltages)
            found[f"{group}_short_ohm"] = network.shorted(weights)
            equal.append(found[f"{group}_ohm"])

    for name, net, gate_net, group in specs:
        if group not in solved or solved[group][0] != net:
            raise WiringError(f"sense {name}: no group {group} on net {net}")
        _, network, voltages, weights = solved[group]
        nodes = sense_nodes(devices, net, gate_net)
        if not nodes:
            raise WiringError(f"sense {name}: no device gated by {gate_net} has a drain or source on {net}")
        mean = sum(weight * voltages[index] for index, weight in weights.items())
        if name in found:
            raise WiringError(f"sense {name}: the name is taken")
        found[name] = float(max(abs(voltages[network.node(node, f"sense {name}")] - mean) for node in nodes))
        shared.append(found[name])

    found["worst_ohm"] = max(equal)
    if shared:
        found["worst_sense_ohm"] = max(shared)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted SPICE netlist with wire resistors")
    parser.add_argument("--net", action="append", required=True, dest="nets")
    parser.add_argument("--min-width", type=float, default=40.0, help="um of w times m for a device to draw current")
    parser.add_argument("--sense", action="append", default=[], help="NAME:NET:GATE_NET:GROUP")
    parser.add_argument("--carries", action="append", default=[], help="a net that must hold a resistor")
    options = parser.parse_args()

    try:
        text = Path(options.netlist).read_text()
        found = figures(text, options.nets, options.min_width, options.sense, options.carries)
    except OSError as error:
        print(f"wiring: {options.netlist}: {error.strerror or error}", file=sys.stderr)
        return 1
    except UnicodeDecodeError:
        print(f"wiring: {options.netlist}: not a text file", file=sys.stderr)
        return 1
    except WiringError as error:
        print(f"wiring: {options.netlist}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
