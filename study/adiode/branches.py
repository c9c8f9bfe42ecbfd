"""Peak current of each offset branch of the active diode's schematic (doc/loops.md), outside CI.

    python3 study/adiode/branches.py [-j JOBS]

Each branch is its current device and its window switch as cells/rectifier.spice draws them in the subckt
adiode (MC1 and MS1, MC3 and MS3, MC4 and MS4), on its own: source and bulk on vctl = vdc, V_ea at 0 V (the
end of the loops' range), the switch's gate at 0 V (window open) and its drain held at 0.5 V, about where
inject_off, inject_on and ref sit. A second operating point shorts the switch, which gives the current device
alone. The table shows which of the two sets the current.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from edges import ngspice

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells" / "rectifier.spice"
POINTS = [(corner, vdd) for corner in ("tt", "ss_hot", "ff_cold") for vdd in (1.8, 3.0, 3.3)]
BRANCHES = [("off", "XMC1", "XMS1"), ("on, into ref", "XMC3", "XMS3"), ("on, into the gate", "XMC4", "XMS4")]
DRAIN = 0.5


def devices(text):
    """The adiode's device lines by name."""
    found = re.search(r"^\.subckt adiode .*?^\.ends adiode$", text, re.M | re.S)
    if not found:
        raise ValueError("no subckt adiode")
    lines = {line.split()[0]: line for line in found.group(0).splitlines() if line.startswith("X")}
    missing = [name for _, current, switch in BRANCHES for name in (current, switch) if name not in lines]
    if missing:
        raise ValueError("adiode has no " + ", ".join(missing))
    return lines


def sized(line, terminals):
    """A device line with its four terminals replaced and its model and sizes kept."""
    words = line.split()
    return " ".join([words[0]] + terminals + words[5:])


def deck(corner, vdd, lines):
    body = [f"* offset branches at {corner}, {vdd} V", f'.include "{ROOT / "study" / "sizing" / f"corner_{corner}.spice"}"',
            f"vctl vctl 0 {vdd}"]
    for number, (_, current, switch) in enumerate(BRANCHES):
        body += [f"vd{number} d{number} 0 {DRAIN}", sized(lines[current], [f"c{number}", "0", "vctl", "vctl"]),
                 sized(lines[switch], [f"d{number}", "0", f"c{number}", "vctl"]).replace(switch, f"{switch}a", 1),
                 f"ve{number} e{number} 0 {DRAIN}", sized(lines[current], [f"e{number}", "0", "vctl", "vctl"])
                 .replace(current, f"{current}b", 1)]
    prints = " ".join(f"i(vd{number}) i(ve{number})" for number in range(len(BRANCHES)))
    return "\n".join(body + [".control", "set num_threads=1", "op", f"print {prints}", "quit", ".endc", ".end"])


def parse(text):
    """Source currents (uA, flowing out of the drains) from ngspice's print lines; every one must be there."""
    values = {}
    for number in range(len(BRANCHES)):
        for source in (f"vd{number}", f"ve{number}"):
            found = re.search(rf"^i\({source}\)\s*=\s*(\S+)$", text, re.M)
            if not found:
                raise ValueError(f"no current of {source}")
            values[source] = float(found.group(1)) * 1e6
    return values


def run(text):
    return parse(ngspice(text, timeout=300))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=1)
    options = parser.parse_args()
    lines = devices(CELLS.read_text())
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(run, [deck(corner, vdd, lines) for corner, vdd in POINTS]))
    print("| point | " + " | ".join(f"{name}: {current} and {switch} (uA) | {current} alone (uA)"
                                      for name, current, switch in BRANCHES) + " |")
    print("|---" * (2 * len(BRANCHES) + 1) + "|")
    for (corner, vdd), found in zip(POINTS, results):
        cells = [f"{found[f'{kind}{number}']:.1f}" for number in range(len(BRANCHES)) for kind in ("vd", "ve")]
        print(f"| {corner}, {vdd:g} V | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
