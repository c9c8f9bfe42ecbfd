"""Edge probes of the active diode's schematic (doc/loops.md), outside CI.

    python3 study/adiode/edges.py driver|inject|window [-j JOBS]

Each probe runs the cells of cells/rectifier.spice with their bias cell and a 1100 um power NMOS as the gate
load (its drain on vac), and drives vac with a ramp: down from vdc through 0 V at 80 mV/ns to -0.3 V, 15 ns
there, then up through 0 V at 10 mV/ns to +0.3 V. Delays run from vac's crossing of 0 V to the comparator
output's crossing of vctl/2 (comparator) and from there to the gate's crossing of vdc/2 (driver).

- driver: the comparator with the gate driver of the cells and with the first driver (skewed toward the
  falling gate edge), no offsets.
- inject: ideal currents into the comparator's inject_off node or into its mirror node while the gate is
  high, on the off edge, with the cells' driver.
- window: the whole adiode with V_ea_off and V_ea_on at vdc less 0 V to 1.4 V, S_off from an inverter on the
  gate and S_on from study/ceiling/on_window.spice on S_on_sample (here the inverted gate). Its last column is
  the on window, from s_on's fall through vctl/2 to the gate's rise through vdc/2.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells" / "rectifier.spice"
WINDOW = ROOT / "study" / "ceiling" / "on_window.spice"
CORNERS = [("ss_hot", 1.8), ("tt", 3.0), ("ff_cold", 3.3), ("ss_hot", 3.3)]
# stages of the first driver, PMOS then NMOS, W and m
FIRST_DRIVER = [(3, 1, 1, 1), (6, 1, 6, 1), (10, 4, 10, 1), (20, 6, 20, 5)]
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
LOAD = f"XMN vac gn 0 0 {NFET} W=50 L=0.5 m=22 ad=14.5 as=14.5 pd=100.58 ps=100.58"


def subckt(name):
    text = CELLS.read_text()
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    if not found:
        sys.exit(f"edges: no subckt {name} in {CELLS}")
    return found.group(0)


def junctions(width):
    return f"ad={width * 0.29:g} as={width * 0.29:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}"


def first_driver():
    lines = [".subckt first_driver in gn vdc gnd"]
    previous = "in"
    for stage, (wp, mp, wn, mn) in enumerate(FIRST_DRIVER, 1):
        node = "gn" if stage == len(FIRST_DRIVER) else f"n{stage}"
        lines.append(f"XMP{stage} {node} {previous} vdc vdc {PFET} W={wp} L=0.5 m={mp} {junctions(wp)}")
        lines.append(f"XMN{stage} {node} {previous} gnd gnd {NFET} W={wn} L=0.5 m={mn} {junctions(wn)}")
        previous = node
    return "\n".join(lines + [".ends first_driver"])


def header(corner):
    return f'.include "{ROOT / "study" / "sizing" / f"corner_{corner}.spice"}"'


def vac_source(vdd):
    t0, t1 = 20e-9, 20e-9 + (vdd + 0.3) / 80e6
    t2 = t1 + 15e-9
    t3, t4 = t2 + 0.3 / 10e6, t2 + 0.6 / 10e6
    return f"vac vac 0 pwl(0 {vdd} {t0} {vdd} {t1} -0.3 {t2} -0.3 {t3} 0 {t4} 0.3)", t1, t4


def measures(vdd, t1, out):
    return "\n".join([
        f"meas tran on_vac when v(vac)=0 fall=1", f"meas tran on_out when v({out})={vdd / 2} rise=1",
        f"meas tran on_gn when v(gn)={vdd / 2} rise=1", f"meas tran off_vac when v(vac)=0 rise=1 from={t1}",
        f"meas tran off_out when v({out})={vdd / 2} fall=1 from={t1}",
        f"meas tran off_gn when v(gn)={vdd / 2} fall=1 from={t1}"])


def ngspice(deck, timeout=900):
    """ngspice's standard output for a deck run in batch in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "probe.spice"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=timeout,
                              env=os.environ | {"HOME": folder})
    return done.stdout


def run(deck):
    stdout = ngspice(deck)
    values = {}
    for name in ("on_vac", "on_out", "on_gn", "off_vac", "off_out", "off_gn", "window_open"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", stdout, re.M)
        values[name] = float(found.group(1)) if found else float("nan")
    ns = 1e9
    return {"window": (values["on_gn"] - values["window_open"]) * ns,
            "cmp_on": (values["on_out"] - values["on_vac"]) * ns, "drv_on": (values["on_gn"] - values["on_out"]) * ns,
            "on": (values["on_gn"] - values["on_vac"]) * ns, "cmp_off": (values["off_out"] - values["off_vac"]) * ns,
            "drv_off": (values["off_gn"] - values["off_out"]) * ns, "off": (values["off_gn"] - values["off_vac"]) * ns}


def deck(corner, vdd, body, out, extra=""):
    source, t1, t4 = vac_source(vdd)
    return "\n".join([f"* edge probe {corner} {vdd}", header(corner), f'.include "{CELLS}"', f'.include "{WINDOW}"',
                      first_driver(), f"vdd vdc 0 {vdd}", f"vctl vctl 0 {vdd}", "xb vbp vctl 0 hold bias", source, LOAD,
                      body, f".tran 0.01n {t4}", ".control", "set num_threads=1", "run", measures(vdd, t1, out),
                      extra, "quit", ".endc", ".end"])


def driver_cases():
    for corner, vdd in CORNERS:
        for name in ("gate_driver", "first_driver"):
            body = "\n".join(["xc vac out vbp inject_off inject_on 0 vctl 0 comparator", f"xd out gn vdc 0 {name}"])
            yield (corner, vdd, name), deck(corner, vdd, body, "out")


def inject_cases():
    # the comparator with its mirror node as a port, taken from the cells' text
    comparator = subckt("comparator").replace(".subckt comparator vac out", ".subckt comparator_m mirror vac out", 1)
    comparator = comparator.replace(".ends comparator", ".ends comparator_m")
    for corner, vdd in CORNERS:
        for node in ("none", "inject_off", "mirror"):
            for current in ((0,) if node == "none" else (5e-6, 10e-6)):
                lines = [comparator, "xc mirror vac out vbp inject_off inject_on 0 vctl 0 comparator_m",
                         "xd out gn vdc 0 gate_driver"]
                if node != "none":
                    # switched in while the gate is high, as MS1 does
                    lines.append(f"bi vctl {node} i = {current} * (v(gn) > {vdd / 2} ? 1 : 0)")
                yield (corner, vdd, node, current), deck(corner, vdd, "\n".join(lines), "out")


def window_cases():
    for corner, vdd in CORNERS:
        for vsg in (0.0, 1.2, 1.3, 1.4):
            lines = [f"veaoff eaoff 0 {vdd - vsg}", f"veaon eaon 0 {vdd - vsg}",
                     "xd vac gn vbp vdc vctl 0 eaoff eaon s_off s_on 0 adiode",
                     f"xi1p s_off gn vctl vctl {PFET} W=1 L=0.5", f"xi1n s_off gn 0 0 {NFET} W=0.5 L=0.5",
                     f"xi2p sos gn vctl vctl {PFET} W=1 L=0.5", f"xi2n sos gn 0 0 {NFET} W=0.5 L=0.5",
                     "xw sos vac s_on vctl 0 on_window"]
            # the on window opens as s_on falls through vctl/2
            yield (corner, vdd, vsg), deck(corner, vdd, "\n".join(lines), "xd.out",
                                           f"meas tran window_open when v(s_on)={vdd / 2} fall=1")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("probe", choices=["driver", "inject", "window"])
    parser.add_argument("-j", "--jobs", type=int, default=1)
    options = parser.parse_args()
    cases = list({"driver": driver_cases, "inject": inject_cases, "window": window_cases}[options.probe]())
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(run, [text for _, text in cases]))
    keys = ["cmp_on", "drv_on", "on", "cmp_off", "drv_off", "off"] + (["window"] if options.probe == "window" else [])
    print("| case | " + " | ".join(f"{key} (ns)" for key in keys) + " |")
    print("|---" * (len(keys) + 1) + "|")
    for (case, _), found in zip(cases, results):
        print("| " + ", ".join(f"{value:g}" if isinstance(value, float) else str(value) for value in case) + " | "
              + " | ".join(f"{found[key]:.2f}" for key in keys) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
