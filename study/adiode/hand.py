"""The on-delay of the extracted cell adiode against a hand estimate from its stage currents and node
capacitances (doc/loops.md), outside CI.

    python3 study/adiode/hand.py [--corner tt] [--vdd 3.0] [--keep FOLDER]

Magic extracts build/gds/adiode.gds with capacitance on every net (no wire resistance). ngspice then runs the
cell with its offsets held off, the bias cell of cells/rectifier.spice and a 1100 um power NMOS as the gate load,
with vac falling through 0 V at 80 mV/ns as in study/adiode/edges.py, and gives the comparator's and the
driver's part of the on-delay.

The hand estimate:
- driver: each of the four nodes that carry the rising gate edge (n1 falling, n2 rising, n3 falling, gn rising)
  charges C = wire + next gates by half the supply with the current of its pulling device at |Vgs| = vdd and
  |Vds| = vdd/2 (one ngspice operating point of that device alone): t = C vdd / (2 I). The gates are
  3.4 fF/um2 x W x L (the plan's 170 fF for a 100 um x 0.5 um finger), the wire is the extraction's total on the
  node, and the junctions are left out.
- comparator: vac falls past the trip point at s = 80 mV/ns, and the currents of MN2 and MN3, common-gate inputs,
  grow as I_b exp(t / tau) with tau = I_b / (g_s s), where I_b and g_s = gm + gmbs + gds are MN2's current and
  source transconductance at vac = 0 V (one operating point of the extracted cell). inject_off must fall by
  vdd - 0.7 V before MN4 lets go, which takes t_a = tau ln(C_inject dV / (I_b tau)); from then MP4, half of
  MP3's mirror of MN3, charges the output by vdd / 2, which ends at tau ln(exp(t_a / tau) + C_out vdd / (I_b tau)).
  Each C is the extraction's wire on the node and the gates on it.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "adiode.gds"
CELLS = ROOT / "cells" / "rectifier.spice"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
COX = 3.4e-15  # F per um2 of gate
MN_GATE = 1100 * 0.5 * COX
SLOPE = 80e6


def extract(folder):
    script = folder / "extract.tcl"
    script.write_text(f"gds read {GDS}\nload adiode\nextract style ngspice()\nextract all\n"
                      "ext2spice cthresh 0\next2spice subcircuit top on\next2spice -o adiode_ext.spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                   capture_output=True, text=True, timeout=600)
    netlist = folder / "adiode_ext.spice"
    if not netlist.exists() or ".subckt adiode" not in netlist.read_text():
        sys.exit("hand: Magic wrote no subckt adiode")
    # Magic's names of unlabelled nets end in #, which ngspice's expressions do not take, and it marks
    # capacitors to the substrate as floating with a comment that ngspice reads as a parameter
    netlist.write_text(netlist.read_text().replace("#", "_h").replace(" **FLOATING", ""))
    return netlist


UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def number(text):
    """A SPICE value with an optional f, a, p or n suffix, as Magic writes capacitors."""
    if text[-1].lower() in UNITS:
        return float(text[:-1]) * UNITS[text[-1].lower()]
    return float(text)


def parse(text):
    devices, capacitors = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and "fet_g5v0d10v5" in words[5]:
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append({"name": words[0].lower(), "d": words[1], "g": words[2], "s": words[3], "model": words[5],
                            "w": float(values["w"]), "l": float(values["l"])})
        elif words and words[0].startswith("C") and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3])))
    return devices, capacitors


def wire(capacitors, net):
    return sum(value for a, b, value in capacitors if net in (a, b) and a != b)


def driver_nodes(devices):
    """n1, n2, n3 and gn: each the drain of the PMOS on vdc gated by the node before, from out."""
    out = {d["d"] for d in devices if NFET in d["model"] and d["g"] == "s_block"}
    if len(out) != 1:
        sys.exit("hand: no single output node at the drain of the s_block device")
    chain = [out.pop()]
    for _ in range(4):
        found = {({d["d"], d["s"]} - {"vdc"}).pop() for d in devices
                 if PFET in d["model"] and d["g"] == chain[-1] and "vdc" in (d["d"], d["s"])}
        if len(found) != 1:
            sys.exit(f"hand: the driver stage after {chain[-1]} is not one node")
        chain.append(found.pop())
    return chain


def gate_area(devices, net):
    return sum(d["w"] * d["l"] for d in devices if d["g"] == net)


def pulling(devices, node, rising):
    """Width and length of the devices that pull the node up (PMOS) or down (NMOS); Magic may give either end
    of a device as its source."""
    model, rail = (PFET, "vdc") if rising else (NFET, "gnd")
    found = [d for d in devices if d["model"] == model and {d["d"], d["s"]} == {node, rail}]
    return sum(d["w"] for d in found), found[0]["l"]


def input_device(devices, inject):
    """The instance name of MN2: the NMOS between inject_off and vac."""
    found = {d["name"] for d in devices if d["model"] == NFET and {d["d"], d["s"]} == {inject, "vac"}}
    if len(found) != 1:
        sys.exit("hand: no single NMOS between inject_off and vac")
    return found.pop()


def ngspice(deck, folder, name):
    path = folder / f"{name}.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=900,
                          env=os.environ | {"HOME": str(folder)})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout


def value(text, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        sys.exit(f"hand: ngspice gave no {name}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--vdd", type=float, default=3.0)
    parser.add_argument("--keep", help="a folder for the extraction and the decks, kept after the run")
    options = parser.parse_args()
    vdd = options.vdd
    header = ROOT / "study" / "sizing" / f"corner_{options.corner}.spice"
    bias = re.search(r"^\.subckt bias .*?^\.ends bias$", CELLS.read_text(), re.M | re.S).group(0)
    with tempfile.TemporaryDirectory() as name:
        folder = Path(options.keep or name)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = extract(folder)
        devices, capacitors = parse(netlist.read_text())
        out, n1, n2, n3, gn = driver_nodes(devices)
        inject = {d["d"] for d in devices if PFET in d["model"] and d["g"] == "s_off"}.pop()

        t1 = 20e-9 + (vdd + 0.3) / SLOPE
        common = [f'.include "{header}"', f'.include "{netlist}"', bias, f"vdd vdc 0 {vdd}", f"vctl vctl 0 {vdd}",
                  f"vctd vctl vctd 0", "xb vbp vctl 0 hold bias",
                  "xd vac gn vbp vdc vctd 0 vctd vctd vctd vctd 0 adiode",
                  f"XMN vac gn 0 0 {NFET} W=50 L=0.5 m=22 ad=14.5 as=14.5 pd=100.58 ps=100.58"]
        edge = "\n".join(["* on edge"] + common + [
            f"vac vac 0 pwl(0 {vdd} 20n {vdd} {t1} -0.3 {t1 + 20e-9} -0.3)", f".tran 0.01n {t1 + 20e-9}",
            ".control", "set num_threads=1", "run", "meas tran zero when v(vac)=0 fall=1",
            f"meas tran trip when v(xd.{out})={vdd / 2} rise=1", f"meas tran gate when v(gn)={vdd / 2} rise=1",
            "quit", ".endc", ".end"])
        text = ngspice(edge, folder, "edge")
        comparator, driver = value(text, "trip") - value(text, "zero"), value(text, "gate") - value(text, "trip")

        # the reference current with vac high, and each pulling device's current at |Vgs| = vdd, |Vds| = vdd/2
        stages = [(n1, False, gate_area(devices, n1)), (n2, True, gate_area(devices, n2)),
                  (n3, False, gate_area(devices, n3)), (gn, True, 0.0)]
        mn2 = f"@m.xd.{input_device(devices, inject)}.m{NFET}"
        lines = ["* currents"] + common + ["vac vac 0 0"]
        for index, (node, rising, _) in enumerate(stages):
            width, length = pulling(devices, node, rising)
            if rising:
                lines += [f"vsd{index} dd{index} 0 {vdd / 2}", f"XP{index} dd{index} 0 vdc vdc {PFET} W={width} L={length}"]
            else:
                lines += [f"vsd{index} vdc dd{index} {vdd / 2}", f"XN{index} dd{index} vdc 0 0 {NFET} W={width} L={length}"]
        lines += [".control", "op", "print " + " ".join(f"i(vsd{i})" for i in range(4)),
                  f"print {mn2}[id] {mn2}[gm] {mn2}[gmbs] {mn2}[gds]", "quit", ".endc", ".end"]
        text = ngspice("\n".join(lines), folder, "currents")
        reference = abs(value(text, f"{mn2}[id]"))
        conductance = sum(abs(value(text, f"{mn2}[{key}]")) for key in ("gm", "gmbs", "gds"))
        hand_driver, rows = 0.0, []
        for index, (node, rising, area) in enumerate(stages):
            current = abs(value(text, f"i(vsd{index})"))
            capacitance = wire(capacitors, node) + area * COX + (MN_GATE if node == gn else 0.0)
            delay = capacitance * vdd / (2 * current)
            hand_driver += delay
            rows.append((("n1", "n2", "n3", "gn")[index], wire(capacitors, node), capacitance, current, delay))

        tau = reference / (conductance * SLOPE)
        c_inject = wire(capacitors, inject) + gate_area(devices, inject) * COX
        c_out = wire(capacitors, out) + gate_area(devices, out) * COX
        start = tau * math.log(c_inject * (vdd - 0.7) / (reference * tau))
        hand_comparator = tau * math.log(math.exp(start / tau) + c_out * vdd / (reference * tau))

    print(f"| part | simulated (ns) | hand (ns) | ratio |")
    print("|---|---|---|---|")
    for label, simulated, hand in (("comparator", comparator, hand_comparator), ("driver", driver, hand_driver),
                                   ("on-delay", comparator + driver, hand_comparator + hand_driver)):
        print(f"| {label} | {simulated * 1e9:.2f} | {hand * 1e9:.2f} | {simulated / hand:.2f} |")
    print()
    print(f"MN2 at vac = 0 V: {reference * 1e6:.2f} uA, g_s {conductance * 1e6:.1f} uS, tau {tau * 1e9:.3f} ns; "
          f"inject_off {c_inject * 1e15:.1f} fF ({wire(capacitors, inject) * 1e15:.1f} fF of wire), "
          f"output {c_out * 1e15:.1f} fF ({wire(capacitors, out) * 1e15:.1f} fF of wire), inject_off let go after "
          f"{start * 1e9:.2f} ns")
    print("| node | wire (fF) | total (fF) | current (uA) | hand delay (ns) |")
    print("|---|---|---|---|---|")
    for node, wired, total, current, delay in rows:
        print(f"| {node} | {wired * 1e15:.1f} | {total * 1e15:.1f} | {current * 1e6:.0f} | {delay * 1e9:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
