import math

import numpy as np
from scipy.integrate import trapezoid

FS = 13.56e6
PERIOD = 1.0 / FS


class PostError(Exception):
    pass


def load(path, names):
    """Time and the named vectors of an ngspice raw file, as float arrays keyed by lower-case name."""
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        time = np.abs(np.asarray(raw.get_axis(), dtype=float))
        waves = {"time": time}
        for name in names:
            if name.lower() not in found:
                raise PostError(f"{path}: no vector {name} in the raw file")
            waves[name.lower()] = np.real(np.asarray(raw.get_trace(found[name.lower()]).get_wave(), dtype=complex))
    except PostError:
        raise
    except FileNotFoundError:
        raise PostError(f"{path}: no raw file") from None
    except Exception as error:
        raise PostError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    if time.size < 3 or np.any(np.diff(time) < 0) or not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise PostError(f"{path}: the raw file holds no usable transient")
    return waves


def crossings(time, wave, level=0.0, direction=+1):
    """Times where wave passes level, rising for direction +1 and falling for -1, linearly interpolated."""
    offset = np.asarray(wave, dtype=float) - level
    before, after = offset[:-1], offset[1:]
    if direction > 0:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, wave, start, stop):
    """Time average of wave over [start, stop] by the trapezoid rule on the simulator's own steps."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise PostError(f"the window {start * 1e9:.2f} ns to {stop * 1e9:.2f} ns is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(trapezoid(values, points) / (stop - start))


def cycle_window(first, last):
    return (first - 1) * PERIOD, last * PERIOD


def pce(time, vdc, vac1, vac2, current1, rl, start, stop):
    """Efficiency in percent: load power over the power into the vac pins."""
    output = average(time, vdc * vdc, start, stop) / rl
    source = average(time, (vac1 - vac2) * current1, start, stop)
    if source <= 0:
        raise PostError(f"the input power is {source * 1e3:.4g} mW, so the current sense is wrong or the link is dead")
    return 100.0 * output / source


def vdc_check(time, vdc, target, first, last, limit=0.010):
    """Mean VDC over the measured cycles and its drift from the first to the last cycle, in volts."""
    mean = average(time, vdc, *cycle_window(first, last))
    drift = average(time, vdc, *cycle_window(last, last)) - average(time, vdc, *cycle_window(first, first))
    problems = []
    if abs(drift) > limit:
        problems.append(f"VDC moved {drift * 1e3:+.2f} mV from cycle {first} to cycle {last} (limit {limit * 1e3:g} mV)")
    if abs(mean - target) > limit:
        problems.append(f"mean VDC is {mean:.4f} V against {target:.4f} V asked (limit {limit * 1e3:g} mV)")
    return mean, drift, problems


def reverse_current(time, vac, vdc, pin_current, start, stop):
    """Largest current into the vac pin while vac is below vdc/2, in amperes, 0 if none flows that way.

    Below vdc/2 the PMOS of that side is off, so the pin current is the power NMOS drain current
    plus the pin's capacitive current.
    """
    inside = (time >= start) & (time <= stop) & (vac < vdc / 2)
    if not np.any(inside):
        return 0.0
    return max(0.0, float(np.max(pin_current[inside])))


def _gate_high_end(time, gate, vdc, fall):
    """When the gate leaves its high level (90 % of vdc) before the falling edge at fall."""
    rises = crossings(time, gate - vdc / 2, 0.0, +1)
    rises = rises[rises < fall]
    begin = rises[-1] if rises.size else time[0]
    span = (time >= begin) & (time <= fall)
    if not np.any(span):
        return fall
    leaves = crossings(time[span], gate[span] - 0.9 * vdc[span], 0.0, -1)
    if leaves.size:
        return float(leaves[-1])
    return float(time[span][np.argmax(gate[span])])


def off_delays(time, gate, vdc, drain_current, start, stop, fit=1e-9):
    """Signed off-delays in seconds, one per falling gate edge in [start, stop]; positive is a late turn-off.

    The current zero is found by extending a line fitted to the drain current over the fit time before the
    gate leaves its high level. Looking for the zero after the edge fails for an early turn-off, because C2
    takes the leftover current and the drain current ends with the gate edge.
    """
    delays = []
    for fall in crossings(time, gate - vdc / 2, 0.0, -1):
        if not start <= fall <= stop:
            continue
        leave = _gate_high_end(time, gate, vdc, fall)
        samples = np.linspace(leave - fit, leave, 21)
        slope, intercept = np.polyfit(samples - leave, np.interp(samples, time, drain_current), 1)
        if slope == 0:
            delays.append(math.nan)
            continue
        zero = leave - intercept / slope
        delays.append(fall - zero)
    return delays


def on_delays(time, gate, vdc, vac, start, stop):
    """Signed on-delays in seconds from vac falling through 0 V to the gate rising through vdc/2; positive is late.

    One delay is given for each fall of vac in [start, stop], nan where no gate edge lies within a quarter
    period. The window is moved an eighth of a period earlier, so that a late edge after the last fall is
    still in the run.
    """
    rises = crossings(time, gate - vdc / 2, 0.0, +1)
    delays = []
    for zero in crossings(time, vac, 0.0, -1):
        if not start - PERIOD / 8 <= zero < stop - PERIOD / 8:
            continue
        nearest = rises[np.argmin(np.abs(rises - zero))] if rises.size else math.inf
        delays.append(nearest - zero if abs(nearest - zero) < PERIOD / 4 else math.nan)
    return delays


def pulses(time, gate, vdc, first, last):
    """Rising vdc/2 crossings of the gate in each input cycle from first to last, one window per cycle.

    A cycle starts at a rising zero crossing of v(vac1, vac2), where neither gate turns on: the diodes
    start to conduct only once the differential input exceeds VDC.
    """
    rises = crossings(time, gate - vdc / 2, 0.0, +1)
    counts = []
    for cycle in range(first, last + 1):
        begin, end = cycle_window(cycle, cycle)
        counts.append(int(np.count_nonzero((rises >= begin) & (rises < end))))
    return counts


def one_per_cycle(delays, cycles):
    """The delays of one side, or a single nan when the side gave other than one delay per measured cycle."""
    return list(delays) if len(delays) == cycles else [math.nan]


def worst_pulses(counts):
    """The count furthest from one pulse per cycle: the largest above one, else the smallest."""
    return max(counts) if max(counts) > 1 or min(counts) >= 1 else min(counts)


def worst(delays):
    """The delay of largest magnitude, as (magnitude, signed value); nan when there is none."""
    finite = [value for value in delays if not math.isnan(value)]
    if not finite or len(finite) < len(delays):
        return math.nan, math.nan
    signed = max(finite, key=abs)
    return abs(signed), signed


def fundamental(time, wave, start, stop):
    """Complex amplitude of the component at FS over [start, stop], a whole number of cycles."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    phasor = np.exp(-2j * np.pi * FS * points)
    return complex(2.0 * trapezoid(values * phasor, points) / (stop - start))


def input_capacitance(time, vac1, vac2, current1, start, stop):
    """Differential input capacitance in farads from the fundamentals of the pin current and voltage."""
    admittance = fundamental(time, current1, start, stop) / fundamental(time, vac1 - vac2, start, stop)
    return admittance.imag / (2 * np.pi * FS)
