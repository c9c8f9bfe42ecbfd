"""Wire capacitance on the offset nodes of each active diode, from the study's extracted variant (doc/loops.md).

    python3 study/adiode/node_caps.py build/study/rc/rectifier_ea.spice

The variant brings each side's switch phases out as pins, so the nodes are found by the devices on those pins:
inject_off is the end of the PMOS gated by s_offN that more devices share, c1 its other end; ref is the end of
the NMOS gated by s_onN other than gnd; c3 and c4 are the ends, other than ref and inject_on, of the PMOS
switches gated by s_onN, inject_on the other end of the switch that does not reach ref, and out the end of the
NMOS gated by s_blockN other than gnd. The figure is the sum of the extracted capacitors on the node, to every
other net; the junctions of the devices are in their ad, as, pd and ps and are not counted.
"""
import sys
from pathlib import Path

NAMES = ["inject_off", "c1", "inject_on", "c4", "ref", "c3", "out"]


def parse(text):
    devices, capacitors = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("X") and len(words) >= 6 and "fet_g5v0d10v5" in words[5]:
            devices.append({"drain": words[1], "gate": words[2], "source": words[3], "kind": words[5]})
        elif words[0].upper().startswith("C") and len(words) >= 4:
            capacitors.append((words[1], words[2], float(words[3])))
    return devices, capacitors


def ends(device):
    """The drain and source nets, with the pieces of the resistive gnd (gnd__*) as gnd."""
    return {"gnd" if net.startswith("gnd__") else net for net in (device["drain"], device["source"])}


def nodes(devices, side):
    """The offset nodes of one side, by name."""
    def gated(kind, gate):
        return [device for device in devices if kind in device["kind"] and device["gate"] == f"{gate}{side}"]

    def shared(net):
        return sum(net in ends(device) for device in devices)

    found = {}
    off = gated("pfet", "s_off")
    if len(off) != 1:
        raise ValueError(f"{len(off)} PMOS gated by s_off{side}")
    found["inject_off"], found["c1"] = sorted(ends(off[0]), key=shared, reverse=True)
    bypass = gated("nfet", "s_on")
    if len(bypass) != 1:
        raise ValueError(f"{len(bypass)} NMOS gated by s_on{side}")
    found["ref"] = (ends(bypass[0]) - {"gnd"}).pop()
    switches = gated("pfet", "s_on")
    if len(switches) != 2:
        raise ValueError(f"{len(switches)} PMOS gated by s_on{side}")
    for switch in switches:
        if found["ref"] in ends(switch):
            found["c3"] = (ends(switch) - {found["ref"]}).pop()
        else:
            found["inject_on"], found["c4"] = sorted(ends(switch), key=shared, reverse=True)
    hold = gated("nfet", "s_block")
    if len(hold) != 1:
        raise ValueError(f"{len(hold)} NMOS gated by s_block{side}")
    found["out"] = (ends(hold[0]) - {"gnd"}).pop()
    if set(found) != set(NAMES):
        raise ValueError(f"side {side}: found only {', '.join(sorted(found))}")
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: node_caps.py NETLIST")
    try:
        devices, capacitors = parse(Path(sys.argv[1]).read_text())
        print("| side | " + " | ".join(f"{name} (fF)" for name in NAMES) + " |")
        print("|---" * (len(NAMES) + 1) + "|")
        for side in (1, 2):
            found = nodes(devices, side)
            cells = []
            for name in NAMES:
                total = sum(value for a, b, value in capacitors if found[name] in (a, b) and a != b)
                cells.append(f"{total * 1e15:.1f}")
            print(f"| {side} | " + " | ".join(cells) + " |")
    except (OSError, ValueError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
