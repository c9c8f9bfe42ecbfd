#!/usr/bin/env python3
"""Loss breakdown of the extracted block, wiring included, from a power run folder of signoff sim.

    python3 study/wiring/loss.py build/loss_tt/spec/power/tt_rl_500.0_vdd_3.0 --rl 500
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "post"))
import waveforms
from waveforms import PostError
import wiring
from wiring import net_of
from wiring import number as wire_number

NET_GROUPS = {"vac1": "vac", "vac2": "vac", "vdc": "vdc", "gnd": "gnd", "gn1": "gate", "gn2": "gate"}
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|failed!", re.I)


def statements(text):
    try:
        return [line for _, line in wiring.statements(text)]
    except wiring.WiringError as error:
        raise PostError(str(error)) from None


def subckt(text, name):
    """Ports and body statements of one subckt."""
    ports, body = None, []
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, body = words[2:], []
        elif words[0].lower() == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(words)
    raise PostError(f"no subckt {name}")


def power_devices(body):
    """Segments of MN1, MN2, MP1 and MP2 as (name, kind, drain, gate, source, bulk)."""
    found = {}
    for words in body:
        if not words[0].lower().startswith("xseg"):
            continue
        if len(words) < 6 or "=" in words[5]:
            continue
        kind = "nfet" if "nfet_" in words[5] else "pfet" if "pfet_" in words[5] else None
        if kind is None:
            continue
        drain, gate, source, bulk = words[1:5]
        ends = {net_of(drain), net_of(source)}
        rail = "gnd" if kind == "nfet" else "vdc"
        for side in ("1", "2"):
            if ends == {f"vac{side}", rail}:
                label = f"{'mn' if kind == 'nfet' else 'mp'}{side}"
                found.setdefault(label, []).append((words[0].lower(), kind, drain, gate, source, bulk))
    for label in ("mn1", "mn2", "mp1", "mp2"):
        if label not in found:
            raise PostError(f"no segment of {label} in the netlist")
    return found


def wires(body):
    """Wire resistors as (node, node, ohm)."""
    found = []
    for words in body:
        if words[0].lower().startswith("rw"):
            try:
                found.append((words[1], words[2], wire_number(words[3].lower())))
            except ValueError as error:
                raise PostError(str(error)) from None
    if not found:
        raise PostError("the netlist holds no wire resistor")
    return found


def vector_of(ports, pins):
    """Top-level vector of an inner node, or None for ground."""
    def vector(node):
        if node in ports:
            outer = pins[ports.index(node)]
            return None if outer == "0" else outer
        return f"xdut.{node}"
    return vector


def write_deck(folder, deck, saves, raw):
    kept = []
    for line in deck.splitlines():
        if line.strip().lower().startswith(".control"):
            break
        kept.append(line)
    chunks = [saves[index:index + 8] for index in range(0, len(saves), 8)]
    kept += [".save " + " ".join(chunk) for chunk in chunks]
    kept += [".control", "set num_threads=1", "run", f"write {raw}", "quit", ".endc", ".end"]
    path = folder / "loss.cir"
    path.write_text("\n".join(kept) + "\n")
    return path


def simulate(folder, path, raw):
    log = folder / "loss.log"
    raw.unlink(missing_ok=True)

    # the bench ran under signoff's start-up file (ngbehavior=hsa among others), which moves VDC by
    # 10 mV at ss_hot, so the copy must run under the same one
    init = next((parent / "spice" for parent in folder.parents if (parent / "spice" / ".spiceinit").exists()), None)
    if init is None:
        raise PostError(f"no spice/.spiceinit of signoff above {folder}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))

    # interactive with stdin closed, as link.tcl runs it, because -b with a control block runs twice
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", str(path)], stdin=subprocess.DEVNULL, stdout=handle,
                                stderr=subprocess.STDOUT, cwd=folder, env=environment)
    for line in log.read_text(errors="replace").splitlines():
        if LOG_ERROR.search(line):
            raise PostError(f"ngspice: {line.strip()}; see {log}")
    if result.returncode or not raw.exists() or raw.stat().st_size == 0:
        raise PostError(f"ngspice wrote no raw file; see {log}")

    # the copy must retrace the bench's own run
    bench, copy = (measure(folder / name, "pce_pct") for name in ("power.log", "loss.log"))
    if abs(bench - copy) > 0.01:
        raise PostError(f"PCE is {copy:.3f} % in loss.log against {bench:.3f} % in power.log")


def measure(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if not match:
        raise PostError(f"no measure {name} in {log}")
    return float(match[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="power run folder with power.cir, header.spice and cells.spice")
    parser.add_argument("--rl", type=float, required=True)
    parser.add_argument("--first", type=int, default=21)
    parser.add_argument("--last", type=int, default=30)
    parser.add_argument("--reuse", action="store_true", help="post-process the loss.raw already in the folder")
    parser.add_argument("--mn1-ohm", type=float, help="vac1_nfet_gnd_ohm of post/wiring.py, for the hand check")
    parser.add_argument("--contacts", nargs=2, type=float, metavar=("MN_OHM", "MP_OHM"),
                        help="drain and source contacts of one MN and one MP from their cut counts")
    options = parser.parse_args()

    folder = Path(options.folder).resolve()
    deck = (folder / "power.cir").read_text()
    ports, body = subckt((folder / "cells.spice").read_text(), "rectifier")
    instance = next((line.split() for line in statements(deck) if line.lower().startswith("xdut ")), None)
    if instance is None or instance[-1] != "rectifier" or len(instance) != len(ports) + 2:
        raise PostError("power.cir has no instance xdut of rectifier")
    vector = vector_of(ports, instance[1:-1])
    devices = power_devices(body)
    resistors = wires(body)

    # vectors
    currents = {segment[0]: f"@m.xdut.{segment[0]}.msky130_fd_pr__{segment[1]}_g5v0d10v5[id]"
                for segments in devices.values() for segment in segments}
    nodes = {node for segments in devices.values() for segment in segments for node in segment[2:]}
    nodes |= {node for resistor in resistors for node in resistor[:2]}
    voltages = sorted({vector(node) for node in nodes} - {None} | {"vdc", "vac1", "vac2"})
    saves = [f"v({name})" for name in voltages] + ["i(vs1)", "i(vq)"] + sorted(currents.values())

    raw = folder / "loss.raw"
    if not options.reuse:
        simulate(folder, write_deck(folder, deck, saves, raw), raw)
    names = [f"v({name})" for name in voltages] + ["i(vs1)", "i(vq)"] + [f"i({name})" for name in currents.values()]
    waves = waveforms.load(raw, names)
    time = waves["time"]
    start, stop = waveforms.cycle_window(options.first, options.last)

    def mean(wave):
        return waveforms.average(time, wave, start, stop)

    def voltage(node):
        name = vector(node)
        return np.zeros_like(time) if name is None else waves[f"v({name})"]

    def current(segment):
        return waves[f"i({currents[segment].lower()})"]

    vdc, vac1, vac2 = waves["v(vdc)"], waves["v(vac1)"], waves["v(vac2)"]
    lines = {"input": mean((vac1 - vac2) * waves["i(vs1)"]), "output": mean(vdc * vdc) / options.rl}

    # channel losses over each segment's own terminals
    channel = {label: sum(np.abs(voltage(drain) - voltage(source)) * np.abs(current(name))
                          for name, _, drain, _, source, _ in segments) for label, segments in devices.items()}
    lines["mn"] = mean(channel["mn1"] + channel["mn2"])
    lines["mp"] = mean(channel["mp1"] + channel["mp2"])

    # wiring by net
    heat = {}
    for first, second, ohm in resistors:
        group = NET_GROUPS.get(net_of(first), net_of(first))
        heat[group] = heat.get(group, 0.0) + (voltage(first) - voltage(second)) ** 2 / ohm
    order = list(dict.fromkeys(NET_GROUPS.values()))
    for group in order + sorted(set(heat) - set(order)):
        if group in heat:
            lines[f"wiring_{group}"] = mean(heat[group])
    lines["wiring"] = sum(value for name, value in lines.items() if name.startswith("wiring_"))

    # contacts from each array's rms current, the fingers sharing it equally
    if options.contacts:
        share = dict(zip(("nfet", "pfet"), options.contacts))
        lines["contacts"] = sum(mean(sum(np.abs(current(name)) for name, *_ in segments) ** 2) * share[segments[0][1]]
                                for segments in devices.values())
        lines["metal_vias_diffusion"] = lines["wiring"] - lines["contacts"]

    lines["control"] = mean(vdc * waves["i(vq)"])
    lines["drive_other"] = (lines["input"] - lines["output"] - lines["mn"] - lines["mp"] - lines["wiring"]
                            - lines["control"])

    print(f"vdc_v = {mean(vdc):.4f}")
    print(f"pce_pct = {100 * lines['output'] / lines['input']:.2f}")
    for name, value in lines.items():
        print(f"{name}_mw = {value * 1e3:.4f}")

    # hand check of the vac1 wiring against MN1's own current
    if options.mn1_ohm is not None:
        drain = sum(np.abs(current(segment[0])) for segment in devices["mn1"])
        rms = np.sqrt(mean(drain ** 2))

        # MP1 is off while vac1 is below vdc/2 (its gate, vac2, is high), so the vac1 wires then carry MN1's
        # current and the gate charge of MP2; the branches to a power gate are kept apart for that reason
        gates = {segment[3] for segments in devices.values() for segment in segments}
        conducting = vac1 < vdc / 2
        path, branch = 0.0, 0.0
        for first, second, ohm in resistors:
            if net_of(first) != "vac1":
                continue
            loss = (voltage(first) - voltage(second)) ** 2 / ohm
            if {first, second} & gates:
                branch = branch + loss
            else:
                path = path + loss
        print(f"mn1_rms_ma = {rms * 1e3:.3f}")
        print(f"mn1_vac1_hand_mw = {rms ** 2 * options.mn1_ohm * 1e3:.4f}")
        print(f"mn1_vac1_wiring_mw = {mean(path * conducting) * 1e3:.4f}")
        print(f"vac1_gate_branch_mw = {mean(branch) * 1e3:.4f}")
        print(f"vac1_wiring_mw = {mean(path + branch) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PostError as error:
        print(f"loss: {error}", file=sys.stderr)
        sys.exit(1)
