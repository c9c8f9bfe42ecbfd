import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms
from power import report
from waveforms import PERIOD, PostError

VECTORS = ["v(vdc)", "v(vac1)", "v(vac2)", "v(xdut.gn1)", "v(xdut.gn2)"]


def cycle_origin(time, across, first, last):
    """Phase of the cycle grid: the rising zero crossing of the fundamental of v(vac1, vac2) over cycles first
    to last. The fundamental is taken rather than the crossings themselves, because a block that has stopped
    switching properly shorts the pins and v(vac1, vac2) may then cross 0 V more or less than once a cycle."""
    begin, end = waveforms.cycle_window(first, last)
    phasor = waveforms.fundamental(time, across, begin, end)
    if abs(phasor) < 1e-3:
        raise PostError(f"v(vac1, vac2) has {abs(phasor) * 1e3:.3g} mV of fundamental in cycles {first} to {last}")
    # the fundamental is |a| cos(w t + angle), which rises through 0 V where w t + angle = -pi/2; cycle 1
    # starts at the crossing within half a period of t = 0
    origin = (-np.pi / 2 - np.angle(phasor)) / (2 * np.pi) * PERIOD
    return float(np.mod(origin + PERIOD / 2, PERIOD) - PERIOD / 2)


def counts(time, gate, vdc, origin, cycles):
    """Rising vdc/2 crossings of the gate in each cycle of the grid, cycle 1 starting at the origin."""
    rises = waveforms.crossings(time, gate - vdc / 2, 0.0, +1)
    index = np.floor((rises - origin) / PERIOD).astype(int) + 1
    return [int(np.count_nonzero(index == cycle)) for cycle in range(1, cycles + 1)]


def figures(waves, cycles, window, target):
    """Figures of a start from rest over cycles input cycles, the last window cycles taken as its end."""
    if not 1 <= window < cycles:
        raise PostError(f"the end window of {window} cycles does not fit a run of {cycles}")
    if not target > 0:
        raise PostError(f"the stored VDC {target} V is not a positive voltage")
    time, vdc = waves["time"], waves["v(vdc)"]
    if time[-1] < cycles * PERIOD * (1 - 1e-6):
        raise PostError(f"the run ends at {time[-1] * 1e9:.1f} ns, before cycle {cycles} ends")
    first = cycles - window + 1
    found = {}
    found["vdc_end_v"] = waveforms.average(time, vdc, *waveforms.cycle_window(first, cycles))
    found["vdc_end_error_pct"] = 100.0 * abs(found["vdc_end_v"] - target) / target

    # the grid's last cycle must end inside the run
    origin = cycle_origin(time, waves["v(vac1)"] - waves["v(vac2)"], first - 1, cycles - 1)
    whole = int(np.floor((time[-1] - origin) / PERIOD))
    per_side = [counts(time, waves[f"v(xdut.gn{side})"], vdc, origin, whole) for side in ("1", "2")]
    end = [count for side in per_side for count in side[whole - window:]]
    found["pulses_end"] = waveforms.worst_pulses(end)
    regular = [all(side[cycle] == 1 for side in per_side) for cycle in range(whole)]
    found["switching_cycle"] = math.nan
    if regular[-1]:
        since = whole
        while since > 0 and regular[since - 1]:
            since -= 1
        found["switching_cycle"] = since + 1

    pins = np.maximum(waves["v(vac1)"], waves["v(vac2)"])
    found["vdc_peak_v"] = float(np.max(vdc))
    found["vac_peak_v"] = float(np.max(pins))
    found["vac_low_v"] = float(np.min(np.minimum(waves["v(vac1)"], waves["v(vac2)"])))
    found["peak_v"] = max(found["vdc_peak_v"], found["vac_peak_v"])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the run")
    parser.add_argument("--window", type=int, default=10, help="cycles at the end that the end figures are taken over")
    parser.add_argument("--target", type=float, required=True, help="mean VDC of the stored running state")
    parser.add_argument("--back", type=int, help="cycle at whose start the primary returned after a drop-out")
    options = parser.parse_args()

    try:
        waves = waveforms.load(options.raw, VECTORS)
        found = figures(waves, options.cycles, options.window, options.target)
        if options.back is not None:
            if not 0 < options.back < options.cycles:
                raise PostError(f"the primary returns at cycle {options.back}, outside the run")
            found["vdc_back_v"] = float(np.interp((options.back - 1) * PERIOD, waves["time"], waves["v(vdc)"]))
    except PostError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    report(found, [], "startup")
    return 0


if __name__ == "__main__":
    sys.exit(main())
