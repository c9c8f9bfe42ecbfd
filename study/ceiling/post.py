"""Figures of one run of the ceiling study, or the best run of a table of them.

    post.py RAW --rl R --vdd V --first N --last M   figures of one run, as name = value
    post.py --best TABLE                           the settled run of highest PCE

A run is settled when its mean VDC over the measured cycles is within 10 mV of the row's VDC, VDC drifts by
at most 10 mV from the first to the last of them, each gate pulses once in every cycle and both delays have
a value (post/power.py). vsg_* is vdc less the V_ea of each side's offset devices, averaged over the measured
cycles.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "post"))
import power
import waveforms
from waveforms import PostError

GATES = ["v(ea_off1)", "v(ea_on1)", "v(ea_off2)", "v(ea_on2)"]
VDC_LIMIT_MV = 10.0
COLUMNS = ["run", "pce_pct", "settled"]


def vcr(time, vdc, vac1, vac2, start, stop):
    """Mean VDC over the window divided by the peak of |v(vac1, vac2)| in it, as the power bench's .meas."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise PostError("no samples in the measured cycles")
    return waveforms.average(time, vdc, start, stop) / float(np.max(np.abs(vac1[inside] - vac2[inside])))


def settled(found):
    """Whether a run's figures count: VDC on target and steady, one pulse a cycle, both delays measured."""
    numbers = [found["vdc_error_mv"], found["vdc_drift_mv"], found["off_delay_ns"], found["on_delay_ns"]]
    if not all(math.isfinite(value) for value in numbers):
        return False
    return found["vdc_error_mv"] <= VDC_LIMIT_MV and found["vdc_drift_mv"] <= VDC_LIMIT_MV and found["pulses_max"] == 1


def figures(waves, rl, vdd, first, last):
    found, problems = power.figures(waves, rl, vdd, first, last, VDC_LIMIT_MV / 1e3)
    time = waves["time"]
    start, stop = waveforms.cycle_window(first, last)
    found["pce_pct"] = found.pop("pce_post_pct")
    found["vcr"] = vcr(time, waves["v(vdc)"], waves["v(vac1)"], waves["v(vac2)"], start, stop)
    found["iq_ua"] = waveforms.average(time, waves["i(vq)"], start, stop) * 1e6
    for name in GATES:
        key = "vsg_" + name[2:-1].replace("ea_", "")
        found[key] = waveforms.average(time, waves["v(vdc)"] - waves[name], start, stop)
    found["settled"] = int(settled(found))
    return found, problems


def best(path):
    """The run of highest PCE among the settled rows of a table; the first of equals."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PostError(f"cannot read {path}: {error}") from error
    if not rows:
        raise PostError(f"{path} holds no runs")
    chosen = None
    for row in rows:
        if any(row.get(column) in (None, "") for column in COLUMNS):
            raise PostError(f"{path}: a row lacks one of {', '.join(COLUMNS)}")
        try:
            pce, steady = float(row["pce_pct"]), int(row["settled"])
        except ValueError as error:
            raise PostError(f"{path}: run {row['run']} has no number for pce_pct or settled") from error
        if steady not in (0, 1):
            raise PostError(f"{path}: run {row['run']} has settled = {steady}")
        if steady and math.isfinite(pce) and (chosen is None or pce > chosen[1]):
            chosen = (row["run"], pce)
    if chosen is None:
        raise PostError(f"{path}: no run is settled")
    return chosen[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--best")
    parser.add_argument("--rl", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--first", type=int)
    parser.add_argument("--last", type=int)
    options = parser.parse_args()
    try:
        if options.best:
            print(f"best = {best(options.best)}")
            return 0
        needed = [options.raw, options.rl, options.vdd, options.first, options.last]
        if any(value is None for value in needed):
            parser.error("a run needs RAW, --rl, --vdd, --first and --last")
        waves = waveforms.load(options.raw, power.VECTORS + ["i(vq)"] + GATES)
        found, problems = figures(waves, options.rl, options.vdd, options.first, options.last)
    except PostError as error:
        print(f"ceiling: {error}", file=sys.stderr)
        return 1
    power.report(found, problems, "ceiling")
    return 0


if __name__ == "__main__":
    sys.exit(main())
