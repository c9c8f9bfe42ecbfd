import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms
from waveforms import PERIOD, FS, PostError

COLUMNS = ["corner", "vdd", "rl", "amp_v", "phase_deg", "vdc_v", "vac1_v", "vac2_v", "vc1_v", "vc2_v",
           "il1_a", "il2_a", "vbp_v", "bias_x_v", "bias_y_v", "bias_z_v", "iq_ua", "c2_pf", "cin_pf", "cin_measured_pf",
           "vdc_mean_v", "drift_mv", "netlist"]
NETLISTS = ("schematic", "extracted")
# the bias's inner nets; the deck names them (link::bias_nodes in benches/link.tcl) and passes each as
# --bias COLUMN=NODE
BIAS_COLUMNS = ("bias_x_v", "bias_y_v", "bias_z_v")

# a state is kept when the mean VDC of its last ten cycles is this close to the target
# and this close to the mean of the ten cycles before
TOLERANCE = 0.001
SETTLED = 0.0005
# the block draws 60 uA to 140 uA from vctl in its working bias. Before post/reduce.py joined the two
# drawn segments of the bias resistor, the extracted bias had other operating points, with the joint
# near 1e14 V, that drew about 1.85 mA, or about -1.35 mA with the bias line near vdc; a state outside
# this range is still refused
IQ_RANGE_UA = (0.0, 1000.0)

VECTORS = ["v(vdc)", "v(s1)", "v(s2)", "v(p1)", "v(p2)", "i(vsl1)", "i(vsl2)", "i(vs1)", "v(xdut.vbp)", "i(vq)"]


def state(waves, after, amplitude, phase, bias):
    """The link and block state at the last rising zero crossing of v(vac1, vac2) of the run, with the
    mean VDC over the ten cycles before it and the change of that mean from the ten cycles before those."""
    time = waves["time"]
    differential = waves["v(s1)"] - waves["v(s2)"]
    rises = waveforms.crossings(time, differential, 0.0, +1)
    rises = rises[(rises > after * PERIOD) & (rises < time[-1] - PERIOD / 4)]
    if not rises.size:
        raise PostError(f"v(vac1, vac2) has no rising zero crossing after cycle {after}")
    at = float(rises[-1])
    if at < 20 * PERIOD:
        raise PostError("the run is too short to judge its settling")

    def value(name):
        return float(np.interp(at, time, waves[name]))

    found = {
        "amp_v": value("v(amp)") if amplitude is None else amplitude,
        "phase_deg": math.fmod(phase + 360.0 * FS * at, 360.0),
        "vdc_v": value("v(vdc)"),
        "vac1_v": value("v(s1)"),
        "vac2_v": value("v(s2)"),
        "vc1_v": value("v(p1)") - value("v(p2)"),
        "vc2_v": value("v(s1)") - value("v(s2)"),
        "il1_a": value("i(vsl1)"),
        "il2_a": value("i(vsl2)"),
        "vbp_v": value("v(xdut.vbp)"),
    }
    found |= {column: value(name) for column, name in bias.items()}
    start, stop = at - 10 * PERIOD, at
    cin = waveforms.input_capacitance(time, waves["v(s1)"], waves["v(s2)"], waves["i(vs1)"], start, stop)
    found["iq_ua"] = waveforms.average(time, waves["i(vq)"], start, stop) * 1e6
    mean = waveforms.average(time, waves["v(vdc)"], start, stop)
    drift = mean - waveforms.average(time, waves["v(vdc)"], start - 10 * PERIOD, start)
    return at, found, cin, mean, drift


def settled(mean, drift, vdd):
    """Whether a state with this mean VDC and drift (both in volts) is settled on vdd."""
    values = (float(mean), float(drift), float(vdd))
    if not all(math.isfinite(value) for value in values):
        raise PostError(f"mean {mean}, drift {drift} or target {vdd} is not a number")
    return abs(values[0] - values[2]) <= TOLERANCE and abs(values[1]) <= SETTLED


def bias_vectors(pairs):
    """The bias's inner nets as column -> vector, from COLUMN=NODE pairs that name each column once."""
    found = {}
    for pair in pairs or []:
        column, equal, node = pair.partition("=")
        if not equal or not node or column not in BIAS_COLUMNS or column in found:
            raise PostError(f"--bias {pair}: expected one of {', '.join(BIAS_COLUMNS)}=NODE, each once")
        found[column] = f"v({node})"
    if sorted(found) != sorted(BIAS_COLUMNS):
        raise PostError(f"--bias names {', '.join(sorted(found)) or 'nothing'}; {', '.join(BIAS_COLUMNS)} are needed")
    return found


def working_bias(iq_ua):
    """Refuses a state whose iq (uA) says the bias is not in its working solution."""
    low, high = IQ_RANGE_UA
    if not math.isfinite(float(iq_ua)):
        raise PostError(f"iq is {iq_ua} uA, not a number")
    if not low < float(iq_ua) < high:
        raise PostError(f"iq is {float(iq_ua):.1f} uA, outside {low:g} uA to {high:g} uA: "
                        "the bias is not in its working solution")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rl", type=float, required=True)
    parser.add_argument("--c2", type=float, required=True)
    parser.add_argument("--cin", type=float, required=True)
    parser.add_argument("--after", type=float, required=True)
    parser.add_argument("--amp", type=float)
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("--netlist", required=True, choices=NETLISTS)
    parser.add_argument("--bias", action="append", help="COLUMN=NODE for each of the bias's inner nets")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()

    try:
        bias = bias_vectors(options.bias)
        waves = waveforms.load(options.raw, VECTORS + list(bias.values()) + ["v(amp)"] * (options.amp is None))
        at, found, cin, mean, drift = state(waves, options.after, options.amp, options.phase, bias)
        working_bias(found["iq_ua"])
        steady = settled(mean, drift, options.vdd)
    except PostError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1

    row = {"corner": options.corner, "vdd": f"{options.vdd:g}", "rl": f"{options.rl:g}", "c2_pf": f"{options.c2:.3f}",
           "cin_pf": f"{options.cin:.3f}", "cin_measured_pf": f"{cin * 1e12:.3f}", "vdc_mean_v": f"{mean:.9g}",
           "drift_mv": f"{drift * 1e3:.6g}", "netlist": options.netlist}
    row |= {name: f"{number:.9g}" for name, number in found.items()}
    with open(options.out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerow(row)

    print(f"vdc_mean_v = {mean:.6f}")
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"amp_v = {found['amp_v']:.9g}")
    print(f"phase_deg = {found['phase_deg']:.6f}")
    print(f"cycle = {at / PERIOD:.4f}")
    print(f"cin_pf = {cin * 1e12:.4f}")
    print(f"iq_ua = {found['iq_ua']:.3f}")
    print(f"settled = {int(steady)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
