import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms
from waveforms import PostError

VECTORS = ["v(vdc)", "v(vac1)", "v(vac2)", "i(vs1)", "i(vs2)", "v(xdut.gn1)", "v(xdut.gn2)"]


def figures(waves, rl, vdd, first, last, limit=0.010):
    """Figures of a power run and the reasons it fails, if any.

    The drain current of each power NMOS is taken as the current into its vac pin while that pin is below
    vdc/2. The PMOS of the same side is off then (its gate, the other vac, is high), and what remains besides
    the drain current is the pin's capacitive current, about 0.1 mA.
    """
    time, vdc = waves["time"], waves["v(vdc)"]
    start, stop = waveforms.cycle_window(first, last)
    found = {"pce_post_pct": waveforms.pce(time, vdc, waves["v(vac1)"], waves["v(vac2)"], waves["i(vs1)"], rl, start, stop)}

    mean, drift, problems = waveforms.vdc_check(time, vdc, vdd, first, last, limit)
    found["vdc_v"] = mean
    found["drift_mv"] = drift * 1e3
    found["vdc_error_mv"] = abs(mean - vdd) * 1e3
    found["vdc_drift_mv"] = abs(drift) * 1e3

    # a side that stops switching gives fewer edges, and the worst delay must not come from the other side alone
    cycles = last - first + 1
    reverse, off, on, counts = [], [], [], []
    for side in ("1", "2"):
        vac, current, gate = waves[f"v(vac{side})"], waves[f"i(vs{side})"], waves[f"v(xdut.gn{side})"]
        reverse.append(waveforms.reverse_current(time, vac, vdc, current, start, stop))
        side_off = waveforms.off_delays(time, gate, vdc, current, start, stop)
        side_on = waveforms.on_delays(time, gate, vdc, vac, start, stop)
        for name, delays in (("off", side_off), ("on", side_on)):
            if len(delays) != cycles:
                problems.append(f"side {side} gave {len(delays)} {name}-delays in {cycles} cycles")
        off += waveforms.one_per_cycle(side_off, cycles)
        on += waveforms.one_per_cycle(side_on, cycles)
        counts += waveforms.pulses(time, gate, vdc, first, last)
    found["i_reverse_ma"] = max(reverse) * 1e3
    inside = (time >= start) & (time <= stop)
    found["i_peak_ma"] = max(float(np.max(np.abs(waves[f"i(vs{side})"][inside]))) for side in ("1", "2")) * 1e3
    found["off_delay_ns"], found["off_delay_signed_ns"] = (value * 1e9 for value in waveforms.worst(off))
    found["on_delay_ns"], found["on_delay_signed_ns"] = (value * 1e9 for value in waveforms.worst(on))
    found["pulses_max"] = waveforms.worst_pulses(counts)
    return found, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--rl", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--pce", type=float, required=True, help="the bench's own PCE in percent")
    parser.add_argument("--first", type=int, default=21)
    parser.add_argument("--last", type=int, default=30)
    parser.add_argument("--limit", type=float, default=0.010, help="volts that VDC may drift or miss vdd by")
    options = parser.parse_args()

    try:
        waves = waveforms.load(options.raw, VECTORS)
        found, problems = figures(waves, options.rl, options.vdd, options.first, options.last, options.limit)
    except PostError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    found["pce_diff_pct"] = abs(options.pce - found["pce_post_pct"])
    # a missed VDC is judged by the rows on vdc_error_mv and vdc_drift_mv, so that the run's other
    # figures still stand; a planted fault that moves VDC is then caught or missed by its own row
    report(found, problems, "power")
    return 0


def report(found, problems, who):
    """Each figure as name = value on stdout, nan as nan, and each problem on stderr."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and not math.isnan(value) else f"{name} = {value}")
    for problem in problems:
        print(f"{who}: {problem}", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
