"""Reduces Magic's extraction with wire resistance (layout/resistance.tcl, CAPS=1) to the netlist that is
signed off: each resistive net keeps its label node, its device terminals and one node per terminal of each
segment of merged fingers, and the pieces keep the names NET__* of signoff's own rc netlists.

    python3 post/reduce.py build/rc/full/rectifier_full.spice -o build/rc/rectifier.spice --net vac1 --net gnd
"""

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix, csc_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

import wiring
from wiring import net_of

SOLVE_BLOCK = 64
# a coupling this far under the strongest path at both ends is round-off of the Schur complement
ROUND_OFF = 1e-12


class ReduceError(Exception):
    pass


def number(text):
    return wiring.number(text.lower())


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    @property
    def mos(self):
        return "fet_" in self.model and len(self.nodes) == 4


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    resistors: list   # (node, node, ohm)
    capacitors: list  # (node, node, farad)


def parse(text, subckt="rectifier"):
    """The flat subckt of Magic's ext2spice output."""
    devices, resistors, capacitors, ports = [], [], [], None
    inside = ended = False
    try:
        lines = wiring.statements(text)
    except wiring.WiringError as error:
        raise ReduceError(str(error)) from None
    for line_number, line in lines:
        words = line.split()
        head = words[0].lower()
        try:
            if ended and head != ".end":
                raise ValueError("text after .ends")
            if head == ".subckt":
                if ports is not None or len(words) < 2 or words[1].lower() != subckt:
                    raise ValueError(f"the netlist must hold the flat subckt {subckt} and nothing else")
                ports, inside = words[2:], True
            elif head == ".ends":
                if not inside:
                    raise ValueError(".ends outside a subckt")
                inside, ended = False, True
            elif head == ".end" and not inside:
                if ports is None:
                    raise ValueError(".end before the subckt")
                ended = True
            elif not inside:
                raise ValueError("a statement outside the subckt")
            elif head[0] in "rc":
                if len(words) != 4:
                    raise ValueError("expected NAME NODE NODE VALUE")
                value = number(words[3])
                if value < 0:
                    raise ValueError("a negative value")
                (resistors if head[0] == "r" else capacitors).append((words[1], words[2], value))
            elif head[0] == "x":
                first = next((index for index, word in enumerate(words) if index and "=" in word), len(words))
                if first < 3:
                    raise ValueError("an instance needs nodes and a model")
                parameters = {}
                for word in words[first:]:
                    key, equal, value = word.partition("=")
                    if not key or not equal:
                        raise ValueError(f"{word} is not a key=value parameter")
                    parameters[key.lower()] = number(value)
                devices.append(Device(words[0], words[1:first - 1], words[first - 1], parameters))
            else:
                raise ValueError("not a statement this script reads")
        except ValueError as error:
            shown = line if len(line) <= 80 else line[:77] + "..."
            raise ReduceError(f"line {line_number}: {error}: {shown}") from None
    if ports is None:
        raise ReduceError(f"no subckt {subckt}")
    if inside:
        raise ReduceError(f"subckt {subckt} has no .ends")
    return Netlist(subckt, ports, devices, resistors, capacitors)


# poly resistors drawn in segments

def joined_segments(netlist):
    """The netlist with each chain of poly resistor segments that meet only each other at a metal joint
    merged into one device of the summed length, as LVS merges them, and the merges as (kept name, merged
    name, joint). The kit's voltage coefficient (res_xhigh_po's bp2 < 0) turns a segment's resistance
    negative at a few hundred volts across it, so a joint that touches nothing but the two segments has an
    operating point near 1e14 V: the bias's 50 um resistor, drawn as two segments, gave one at tt, 3.3 V,
    where the bias line fell to 0.13 V and the block drew 1.85 mA. A joint's capacitance to other nets
    (0.9 fF on that joint) moves to the merged device's end that is not a piece of a net with wire resistance
    (NET__*), where the reduction would drop it as spread capacitance, or to its first end when both are."""
    devices = list(netlist.devices)
    capacitors = list(netlist.capacitors)
    ports = set(netlist.ports)
    merges = []
    while True:
        uses = defaultdict(list)
        for device in devices:
            for position, node in enumerate(device.nodes):
                uses[node].append((device, position))
        for a, b, _ in netlist.resistors:
            uses[a].append((None, -1))
            uses[b].append((None, -1))
        joint = None
        for node in sorted(uses):
            found = uses[node]
            if node in ports or len(found) != 2 or any(device is None for device, _ in found):
                continue
            (first, at_first), (second, at_second) = sorted(found, key=lambda item: item[0].name)
            if first is second or at_first > 1 or at_second > 1 or len(first.nodes) != 3 or len(second.nodes) != 3:
                continue
            if "__res_" not in first.model or first.model != second.model:
                continue
            if {k: v for k, v in first.parameters.items() if k != "l"} != {k: v for k, v in second.parameters.items() if k != "l"}:
                continue
            joint = node, first, at_first, second, at_second
            break
        if joint is None:
            return Netlist(netlist.name, netlist.ports, devices, netlist.resistors, capacitors), merges
        node, first, at_first, second, at_second = joint
        parameters = dict(first.parameters)
        parameters["l"] = first.parameters["l"] + second.parameters["l"]
        ends = [first.nodes[1 - at_first], second.nodes[1 - at_second]]
        merged = Device(first.name, [*ends, first.nodes[2]], first.model, parameters)
        devices = [merged if device is first else device for device in devices if device is not second]
        kept = next((end for end in ends if "__" not in end), ends[0])
        capacitors = [(kept if a == node else a, kept if b == node else b, farads) for a, b, farads in capacitors]
        capacitors = [(a, b, farads) for a, b, farads in capacitors if a != b]
        merges.append((first.name, second.name, node))


# one net

class Net:
    """The resistor network of one net, its label node the reference."""

    def __init__(self, name, resistors):
        self.name = name
        nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
        if name not in nodes:
            raise ReduceError(f"net {name}: its label node {name} is on none of its resistors")
        position = {node: index for index, node in enumerate(nodes)}
        first = np.array([position[a] for a, _, _ in resistors])
        second = np.array([position[b] for _, b, _ in resistors])
        ohms = np.array([value for *_, value in resistors], dtype=float)
        # nodes joined by 0 ohm are one node
        zero = ohms == 0
        shorts = coo_matrix((np.ones(zero.sum()), (first[zero], second[zero])), shape=(len(nodes),) * 2)
        count, merged = connected_components(shorts, directed=False)
        self.node = {node: int(merged[index]) for node, index in position.items()}
        keep = ~zero & (merged[first] != merged[second])
        a, b, g = merged[first[keep]], merged[second[keep]], 1.0 / ohms[keep]
        self.count = count
        self.laplacian = coo_matrix((np.concatenate([g, g, -g, -g]),
                                     (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                                    shape=(count, count)).tocsc()

    def reduce(self, kept, spread=None):
        """Conductance matrix seen from the kept nodes, in their order. With spread (node -> farads), the
        capacitance on the net's nodes is also moved to the kept nodes, each inner node's share by the weight
        of each kept node in its voltage at DC, into self.projected (in the kept nodes' order)."""
        at_node = np.zeros(self.count)
        for node, farads in (spread or {}).items():
            if node not in self.node:
                raise ReduceError(f"net {self.name}: capacitance on {node}, which is on none of its resistors")
            at_node[self.node[node]] += farads
        index = [self.node[node] for node in kept]
        if len(set(index)) != len(index):
            raise ReduceError(f"net {self.name}: two kept nodes are joined by 0 ohm")
        is_kept = np.zeros(self.count, dtype=bool)
        is_kept[index] = True
        # every node must reach the label node through resistors
        _, part = connected_components(self.laplacian, directed=False)
        cut = part != part[self.node[self.name]]
        if cut.any():
            lost = sorted(node for node, at in self.node.items() if cut[at] and node in kept)
            raise ReduceError(f"net {self.name}: {int(cut.sum())} nodes have no resistor path to the label node"
                              + (f", among them {', '.join(lost[:3])}" if lost else ""))
        inner = np.flatnonzero(~is_kept)
        kept_index = np.array(index)
        g_kk = self.laplacian[kept_index][:, kept_index].toarray()
        self.projected = at_node[kept_index].copy()
        if inner.size == 0:
            return g_kk
        g_ii = csc_matrix(self.laplacian[inner][:, inner])
        g_ik = self.laplacian[inner][:, kept_index].tocsc()
        factor = splu(g_ii, permc_spec="COLAMD")
        reduced = g_kk.copy()
        for start in range(0, len(kept), SOLVE_BLOCK):
            columns = slice(start, min(start + SOLVE_BLOCK, len(kept)))
            # weights of the kept nodes in the voltage of each inner node
            weights = -factor.solve(g_ik[:, columns].toarray())
            reduced[:, columns] += g_ik.T @ weights
            self.projected[columns] += at_node[inner] @ weights
        return (reduced + reduced.T) / 2


def grouped(impedance, groups, weights, reference):
    """Conductance between groups of kept nodes. Each group is one node whose voltage is the weighted mean of
    its members' when each draws its weight's share of the group's current: the impedance matrix seen from
    the kept nodes (grounded at reference, whose row and column it holds as zeros) is averaged over the
    groups and inverted."""
    size = len(groups)
    others = [index for index in range(impedance.shape[0]) if index != reference]
    impedance = impedance[np.ix_(others, others)]
    at = {node: row for row, node in enumerate(others)}
    ref_group = next(number for number, members in enumerate(groups) if reference in members)
    if groups[ref_group] != [reference]:
        raise ReduceError("the reference node must be a group of its own")
    spread = np.zeros((len(others), size))
    for number, (members, share) in enumerate(zip(groups, weights)):
        if number == ref_group:
            continue
        total = sum(share)
        for member, weight in zip(members, share):
            spread[at[member], number] = weight / total
    free = [number for number in range(size) if number != ref_group]
    averaged = spread[:, free].T @ impedance @ spread[:, free]
    conductance = np.zeros((size, size))
    conductance[np.ix_(free, free)] = np.linalg.inv(averaged)
    # the reference row closes each row to zero
    conductance[ref_group, free] = -conductance[np.ix_(free, free)].sum(axis=1)
    conductance[free, ref_group] = conductance[ref_group, free]
    conductance[ref_group, ref_group] = -conductance[ref_group, free].sum()
    return (conductance + conductance.T) / 2


# power fingers

def power_arrays(devices, resistive, min_width):
    """Fingers that may merge, keyed by model, size and terminals: a terminal on a resistive net by its net, any
    other by its node. Each finger is turned to its array's order of drain and source, with its junctions."""
    arrays = defaultdict(list)
    for device in devices:
        if not device.mos or device.parameters.get("w", 0) * device.parameters.get("m", 1) < min_width:
            continue
        drain, gate, source, body = device.nodes
        parameters = dict(device.parameters)
        if net_of(drain) > net_of(source) or (net_of(drain) == net_of(source) and drain > source):
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                if one in parameters or other in parameters:
                    parameters[one], parameters[other] = device.parameters.get(other, 0.0), device.parameters.get(one, 0.0)
        nodes = [drain, gate, source, body]
        if not any(net_of(node) in resistive for node in nodes):
            continue
        terminals = tuple(net_of(node) if net_of(node) in resistive else node for node in nodes)
        key = (device.model, device.parameters.get("w"), device.parameters.get("l"), terminals)
        arrays[key].append((Device(device.name, nodes, device.model, parameters), nodes))
    return arrays


def segments(fingers, drops, tolerance):
    """Fingers of one array in segments. A finger's drain and source get their resistance from the label node
    with the whole array drawing current in proportion to width (drops), which differs from finger to finger
    only by the wiring they do not share. Sorted by the sum of the two, a finger joins the open segment while
    its sum exceeds the segment's first finger's by at most tolerance times that. The gate is left out: its figure is
    mostly the lumped poly of each finger, and a segment's gate nodes are averaged like the others."""
    if not fingers:
        return [], 0.0
    widths = [device.parameters["w"] * device.parameters.get("m", 1) for device, _ in fingers]
    path = np.zeros(len(fingers))
    for role in (0, 2):
        nodes = [nodes[role] for _, nodes in fingers]
        if "__" not in nodes[0] and len(set(nodes)) == 1:
            continue
        # a node that several fingers share draws the sum of their currents
        total = defaultdict(float)
        for node, width in zip(nodes, widths):
            total[node] += width
        unique = list(total)
        volts = dict(zip(unique, drops(unique, [total[node] for node in unique])))
        path += np.array([volts[node] for node in nodes])
    order = sorted(range(len(fingers)), key=lambda index: (round(float(path[index]), 12), fingers[index][0].name))
    found, first = [], None
    for index in order:
        if first is not None and path[index] - path[first] <= tolerance * path[first]:
            found[-1].append(fingers[index])
        else:
            found.append([fingers[index]])
            first = index
    return found, float(path.max() - path.min())


# the whole netlist

def reduce(netlist, nets, tolerance, min_width=0.0, sparsify=0.0, cap_nodes=2, net_sparsify=None):
    """The reduced netlist's devices, resistors and capacitors, and a summary of what was done. With
    cap_nodes above 0, the capacitance of each resistive net that is not a port is laid over its kept nodes in
    the shape of Magic's spread copy over at most cap_nodes of them (see the capacitors below); with
    cap_nodes 0, all of it stays on the label node. net_sparsify (net -> share) sets the sparsify share of
    the nets it names in place of sparsify."""
    net_sparsify = dict(net_sparsify or {})
    unknown = sorted(set(net_sparsify) - set(nets))
    if unknown:
        raise ReduceError(f"a sparsify share is given for {', '.join(unknown)}, which is not among the nets asked for")
    nets = list(dict.fromkeys(nets))
    by_net = {net: [] for net in nets}
    for a, b, ohms in netlist.resistors:
        ends = net_of(a), net_of(b)
        if ends[0] != ends[1]:
            raise ReduceError(f"a resistor joins net {ends[0]} to net {ends[1]}")
        if ends[0] not in by_net:
            raise ReduceError(f"a resistor on net {ends[0]}, which is not among the nets asked for")
        by_net[ends[0]].append((a, b, ohms))
    for net in nets:
        if not any(ohms > 0 for *_, ohms in by_net[net]):
            raise ReduceError(f"net {net} carries no resistor")
    networks = {net: Net(net, by_net[net]) for net in nets}

    def on_resistive(node):
        return net_of(node) in networks

    # every device terminal kept, for the resistances that set the segments
    terminals = {net: [net] for net in nets}
    for device in netlist.devices:
        for node in device.nodes:
            if on_resistive(node) and node not in terminals[net_of(node)]:
                terminals[net_of(node)].append(node)
    for net in nets:
        for node in terminals[net]:
            if node not in networks[net].node:
                raise ReduceError(f"net {net}: device terminal {node} is on none of its resistors")
    # Magic's spread copy of each resistive net's capacitance, by node: its shape along the net
    spread_of = defaultdict(lambda: defaultdict(float))
    for a, b, farads in netlist.capacitors:
        for node in (a, b):
            if "__" in node and net_of(node) in networks and farads > 0:
                spread_of[net_of(node)][node] += farads
    solved = {net: networks[net].reduce(terminals[net], spread_of.get(net)) for net in nets}
    impedances, rows = {}, {}
    for net in nets:
        # in the order of the kept nodes, the label node first as the reference, with a row and column of zeros
        reduced = solved[net]
        impedance = np.zeros_like(reduced)
        impedance[1:, 1:] = np.linalg.inv(reduced[1:, 1:])
        impedances[net] = impedance
        rows |= {node: row for row, node in enumerate(terminals[net])}

    def drops(nodes, widths):
        """Voltage of each node, in ohm, when 1 A leaves the label node and is drawn by all of them in
        proportion to their widths: the resistance from the label node to each finger in operation."""
        net = net_of(nodes[0])
        at = np.array([rows[node] for node in nodes])
        share = np.asarray(widths, dtype=float) / np.sum(widths)
        return impedances[net][np.ix_(at, at)] @ share

    arrays = power_arrays(netlist.devices, networks, min_width)
    merged_devices, member_of = [], {}
    summary = []
    for key in sorted(arrays, key=str):
        parts, spread = segments(arrays[key], drops, tolerance)
        summary.append((key, len(arrays[key]), [len(part) for part in parts], spread))
        for part in parts:
            merged_devices.append(part)
            for device, _ in part:
                member_of[device.name] = len(merged_devices) - 1

    # groups of kept nodes: the terminals of one role in one segment are one group, and so is any node that
    # two groups share (a body tap under several fingers)
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    width = defaultdict(float)
    for part in merged_devices:
        for role in range(4):
            nodes = [nodes[role] for _, nodes in part if on_resistive(nodes[role])]
            for node in nodes[1:]:
                parent[find(node)] = find(nodes[0])
        for device, nodes in part:
            for node in nodes:
                width[node] += device.parameters["w"] * device.parameters.get("m", 1)

    names = {}
    shapes = {}
    out_resistors, counts = [], {}
    for net in nets:
        kept = terminals[net]
        members = defaultdict(list)
        for node in kept:
            members[find(node)].append(node)
        groups = sorted((sorted(group) for group in members.values()), key=lambda group: (group != [net], group[0]))
        position = {node: number for number, node in enumerate(kept)}
        reference = position[net]
        index_groups = [[position[node] for node in group] for group in groups]
        shares = [[width.get(node, 1.0) for node in group] for group in groups]
        conductance = grouped(impedances[net], index_groups, shares, reference)
        for number, group in enumerate(groups):
            label = group[0] if len(group) == 1 else f"{net}__s{number}"
            for node in group:
                names[node] = label
        labels = [names[group[0]] for group in groups]
        if cap_nodes > 0 and net not in netlist.ports:
            share = np.zeros(len(groups))
            for number, group in enumerate(index_groups):
                share[number] = networks[net].projected[group].sum()
            if share.sum() > 0:
                largest = sorted(range(len(groups)), key=lambda number: (-share[number], labels[number]))[:cap_nodes]
                total = sum(share[number] for number in largest)
                shapes[net] = [(labels[number], float(share[number] / total)) for number in sorted(largest) if share[number] > 0]
        links = np.maximum(-conductance, 0.0)
        np.fill_diagonal(links, 0.0)
        strongest = links.max(axis=1)
        # averaging over groups can leave a small coupling of the wrong sign, a negative resistor, which is
        # dropped; its size against the weaker end's strongest path is reported
        positive = np.triu(np.maximum(conductance, 0.0), 1)
        scale = np.minimum.outer(strongest, strongest)
        wrong_sign = float(np.max(np.divide(positive, scale, out=np.zeros_like(positive), where=scale > 0), initial=0.0))
        weak = 0
        for first in range(len(groups)):
            for second in range(first + 1, len(groups)):
                siemens = links[first, second]
                if siemens <= 0:
                    continue
                # a coupling this much weaker than every other path at both ends changes nothing, and the
                # dense matrix of a Schur complement is what makes the circuit slow to factor
                if siemens < max(net_sparsify.get(net, sparsify), ROUND_OFF) * min(strongest[first], strongest[second]):
                    weak += 1
                    continue
                out_resistors.append((labels[first], labels[second], 1.0 / siemens))
        counts[net] = (networks[net].count, len(kept), len(groups), weak, wrong_sign)

    # Magic writes each net's capacitance lumped at its label node, as an extraction without resistance
    # does, and once more spread over the nodes of the resistor network from the area of each piece without
    # shielding and to the substrate only (2.90 pF on vac1 against its 0.62 pF to the substrate). The
    # lumped copy holds the values: the spread copy is dropped, and only its shape is kept. On a resistive
    # net that is not a port, each lumped capacitor's end is laid over the net's kept nodes in the shares
    # that the spread copy gives them, each piece's capacitance moved to the kept nodes by their weights in
    # its voltage at DC. A coupling between two such nets is laid over both, share times share. A port's
    # capacitance stays on its label node, where the bench drives it.
    coupled, spread = defaultdict(float), 0.0

    def laid(node):
        return shapes.get(node, [(names.get(node, node), 1.0)])

    for a, b, farads in netlist.capacitors:
        if farads <= 0:
            continue
        if any("__" in node and net_of(node) in networks for node in (a, b)):
            spread += farads
            continue
        for first, first_share in laid(a):
            for second, second_share in laid(b):
                if first != second:
                    coupled[tuple(sorted((first, second)))] += farads * first_share * second_share
    counts["spread capacitance dropped"] = spread

    devices = []
    for device in netlist.devices:
        if device.name in member_of:
            continue
        devices.append(Device(device.name, [names.get(node, node) for node in device.nodes], device.model,
                              dict(device.parameters)))
    for number, part in enumerate(merged_devices):
        first, nodes = part[0]
        counts_m = [device.parameters.get("m", 1) for device, _ in part]
        parameters = {key: float(np.average([device.parameters.get(key, 0.0) for device, _ in part], weights=counts_m))
                      for key in first.parameters if key != "m"}
        parameters["m"] = sum(counts_m)
        devices.append(Device(f"Xseg{number}", [names.get(node, node) for node in nodes], first.model, parameters))
    capacitors = [(a, b, farads) for (a, b), farads in sorted(coupled.items())]
    return Netlist(netlist.name, netlist.ports, devices, out_resistors, capacitors), summary, counts


def clean(node):
    return node.replace("#", "")


def text_of(netlist, ports, header):
    order = [port for port in ports if port in netlist.ports] if ports else netlist.ports
    if ports and sorted(order) != sorted(netlist.ports):
        raise ReduceError(f"the ports {' '.join(ports)} are not the extraction's {' '.join(netlist.ports)}")
    seen = {}
    for node in {node for device in netlist.devices for node in device.nodes} | {node for a, b, _ in netlist.resistors + netlist.capacitors for node in (a, b)}:
        if seen.setdefault(clean(node), node) != node:
            raise ReduceError(f"nodes {node} and {seen[clean(node)]} have the same name without #")
    lines = [f"* {line}" for line in header] + [f".subckt {netlist.name} {' '.join(order)}"]
    for device in netlist.devices:
        values = " ".join(f"{key}={value:.6g}" for key, value in device.parameters.items())
        lines.append(f"{device.name} {' '.join(map(clean, device.nodes))} {device.model} {values}".rstrip())
    lines += [f"Rw{n} {clean(a)} {clean(b)} {ohms:.6g}" for n, (a, b, ohms) in enumerate(netlist.resistors)]
    lines += [f"Cw{n} {clean(a)} {clean(b)} {farads:.6g}" for n, (a, b, farads) in enumerate(netlist.capacitors)]
    lines += [f".ends {netlist.name}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", help="Magic's flat netlist with wire resistance")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--net", action="append", required=True, dest="nets", help="a net with wire resistance")
    parser.add_argument("--ports", nargs="+", help="port order of the schematic")
    parser.add_argument("--subckt", default="rectifier", help="the flat subckt of the extraction")
    parser.add_argument("--tolerance", type=float, default=1.0,
                        help="merge tolerance, a fraction of the first finger's drain and source resistance in operation")
    parser.add_argument("--sparsify", type=float, default=1e-3,
                        help="a reduced resistor is dropped when its conductance is under this share of the strongest at both its ends")
    parser.add_argument("--min-width", type=float, default=0.0, help="um of w times m for a finger to merge")
    parser.add_argument("--net-sparsify", action="append", default=[], metavar="NET=SHARE",
                        help="the sparsify share of one net, in place of --sparsify")
    parser.add_argument("--cap-nodes", type=int, default=2,
                        help="the kept nodes of a resistive net that is not a port over which its capacitance is laid, at most; 0 leaves it on the label node")
    options = parser.parse_args()
    try:
        netlist, joined = joined_segments(parse(Path(options.extraction).read_text(), options.subckt))
        if options.cap_nodes < 0:
            raise ReduceError(f"--cap-nodes {options.cap_nodes}: expected 0 or more")
        net_sparsify = {}
        for text in options.net_sparsify:
            net, equal, value = text.partition("=")
            try:
                share = float(value)
            except ValueError:
                share = -1.0
            if not net or not equal or not 0 <= share < 1:
                raise ReduceError(f"--net-sparsify {text}: expected NET=SHARE with a share from 0 to under 1")
            net_sparsify[net] = share
        reduced, summary, counts = reduce(netlist, options.nets, options.tolerance, options.min_width, options.sparsify,
                                          options.cap_nodes, net_sparsify)
        header = [f"{netlist.name}, extracted by the project: Magic's wire resistance on {', '.join(options.nets)} "
                  f"and capacitance on every net, reduced by post/reduce.py --tolerance {options.tolerance:g} --sparsify {options.sparsify:g} "
                  f"--cap-nodes {options.cap_nodes}" + "".join(f" --net-sparsify {net}={share:g}" for net, share in net_sparsify.items()),
                  f"generated by make {options.out} from the GDS; do not edit"]
        text = text_of(reduced, options.ports, header)
        Path(options.out).write_text(text)
    except OSError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    except (ReduceError, np.linalg.LinAlgError, RuntimeError) as error:
        print(f"reduce: {options.extraction}: {error}", file=sys.stderr)
        return 1
    for kept, merged, joint in joined:
        print(f"poly segments {kept} and {merged} joined at {clean(joint)}: one device")
    for key, fingers, parts, spread in summary:
        model, w, l, nets = key
        if fingers == 1:
            continue
        print(f"{model.rpartition('__')[2]} w={w:g} {'/'.join(nets)}: {fingers} fingers in {len(parts)} segments {parts}, "
              f"drain and source spread {spread * 1e3:.3g} mohm")
    spread = counts.pop("spread capacitance dropped")
    for net, (nodes, kept, groups, weak, wrong_sign) in counts.items():
        print(f"{net}: {nodes} nodes, {kept} kept, {groups} after merging, {weak} weak couplings dropped, "
              f"negative resistors dropped up to {wrong_sign:.2g} of the strongest path")
    print(f"capacitance spread over the resistor nodes, dropped: {spread * 1e12:.4g} pF")
    print(f"{len(reduced.devices)} devices, {len(reduced.resistors)} resistors, {len(reduced.capacitors)} capacitors, "
          f"{sum(c for *_, c in reduced.capacitors) * 1e12:.4g} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
