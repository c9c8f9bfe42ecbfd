import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms
from waveforms import PostError

VECTORS = ["v(vac)", "v(gn)", "v(s_hold)", "v(off1)", "v(off_ref1)", "v(off2)", "v(off_ref2)"]

# off1 is read this long before s_hold rises, and off2 this long after it falls
READ_BEFORE = 0.5e-9
READ_AFTER = 1e-9
SLOPE_SPAN = 1e-9
SETTLED_MV = 0.05


def last_crossing(time, wave, level, direction, what):
    found = waveforms.crossings(time, wave, level, direction)
    if not found.size:
        raise PostError(f"no {what}")
    return float(found[-1])


def first_after(time, wave, level, direction, after, what):
    found = waveforms.crossings(time, wave, level, direction)
    found = found[found > after]
    if not found.size:
        raise PostError(f"no {what} after the gate edge at {after * 1e9:.3f} ns")
    return float(found[0])


def at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise PostError(f"{when * 1e9:.3f} ns is outside the run")
    return float(np.interp(when, time, wave))


def held_pair(waves, first, second, when):
    time = waves["time"]
    return at(time, waves[first], when) - at(time, waves[second], when)


def figures(waves, vdd):
    """Figures of the last gate edge of a sampler run, in ns and mV."""
    time, vac, gate, hold = waves["time"], waves["v(vac)"], waves["v(gn)"], waves["v(s_hold)"]
    edge = last_crossing(time, gate, vdd / 2, -1, "falling vdc/2 crossing of gn")

    zeros = waveforms.crossings(time, vac, 0.0, +1)
    if not zeros.size:
        raise PostError("vac never rises through 0 V")
    zero = float(zeros[np.argmin(np.abs(zeros - edge))])
    if abs(zero - edge) > 2e-9:
        raise PostError(f"vac crosses 0 V {(zero - edge) * 1e9:+.3f} ns from the gate edge, too far to be its ramp")
    samples = np.linspace(zero - SLOPE_SPAN, zero + SLOPE_SPAN, 41)
    slope = np.polyfit(samples - zero, [at(time, vac, sample) for sample in samples], 1)[0]
    if not slope > 0:
        raise PostError(f"vac slopes at {slope * 1e-6:.4g} mV/ns through 0 V, not upward")

    # the gate must be well down before off1 is read, and s_hold must finish before the run ends
    hold_rise = first_after(time, hold, vdd / 2, +1, edge, "rise of s_hold")
    read = hold_rise - READ_BEFORE
    if read < edge + 1e-9:
        raise PostError(f"s_hold rises {(hold_rise - edge) * 1e9:.3f} ns after the gate edge, too soon to read off1")
    hold_fall = first_after(time, hold, vdd / 2, -1, hold_rise, "fall of s_hold")

    vac_edge = at(time, vac, edge)
    held = held_pair(waves, "v(off1)", "v(off_ref1)", read)
    held2 = held_pair(waves, "v(off2)", "v(off_ref2)", hold_fall + READ_AFTER)

    # off2 approaches off1 a step at each transfer, so the step before the last must be small
    falls = waveforms.crossings(time, hold, vdd / 2, -1)
    falls = falls[falls < hold_rise]
    if not falls.size:
        raise PostError("only one s_hold transfer in the run, so off2 can't be shown settled")
    change = held2 - held_pair(waves, "v(off2)", "v(off_ref2)", float(falls[-1]) + READ_AFTER)
    if abs(change) * 1e3 > SETTLED_MV:
        raise PostError(f"off2 - off_ref2 moved {change * 1e3:+.4f} mV in the last transfer (limit {SETTLED_MV} mV)")

    signed = (zero - edge) + held / slope
    found = {
        "sample_time_ns": abs(signed) * 1e9,
        "sample_time_signed_ns": signed * 1e9,
        "held_error_mv": (held - vac_edge) * 1e3,
        "held_error2_mv": (held2 - vac_edge) * 1e3,
        "injection_mv": (at(time, waves["v(off1)"], read) - vac_edge) * 1e3,
        "slope_mv_per_ns": slope * 1e-6,
    }
    for name, value in found.items():
        if not math.isfinite(value):
            raise PostError(f"{name} is not a finite number")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args()

    try:
        found = figures(waveforms.load(options.raw, VECTORS), options.vdd)
    except PostError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
