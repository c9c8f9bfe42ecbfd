import functools

import numpy as np
from spicelib import RawWrite, Trace

PERIOD = 1.0 / 13.56e6
STEP = 20e-12
EDGE = 0.2e-9
CONDUCTION = 10e-9
START = (0.63, 0.13)


def ramp(time, at, width, low, high):
    """A linear step from low to high whose middle is at the given time."""
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def diode(time, start, vdc=3.0, peak=0.06, on_delay=0.7e-9, off_delay=0.0, cycles=30):
    """vac, pin current and gate of one side that conducts from start in every cycle.

    vac falls through 0 V at the start of conduction. The drain current then follows the secondary's
    sinusoid down to its zero CONDUCTION later, the gate misses that zero by off_delay (positive is late),
    and the current left when the gate falls goes to C2 within one gate edge.
    """
    vac = np.full_like(time, vdc)
    current = np.zeros_like(time)
    gate = np.zeros_like(time)
    for cycle in range(cycles + 1):
        begin = start + cycle * PERIOD
        zero = begin + CONDUCTION
        fall = zero + off_delay
        falling = np.maximum(ramp(time, begin, 2e-9, vdc, -vdc), -0.3)
        rising = ramp(time, fall + 3e-9, 1e-9, -0.3, vdc)
        vac = np.minimum(vac, np.maximum(falling, rising))
        inside = (time >= begin) & (time <= fall + EDGE)
        sine = -peak * np.sin(2 * np.pi * (zero - time) / PERIOD) * ramp(time, begin + 0.5e-9, 1e-9, 0.0, 1.0)
        fade = np.clip((fall + EDGE / 2 - time) / EDGE, 0.0, 1.0)
        current = np.where(inside, sine * fade, current)
        gate = np.maximum(gate, np.minimum(ramp(time, begin + on_delay, EDGE, 0.0, vdc), ramp(time, fall, EDGE, vdc, 0.0)))
    return vac, current, gate


def rectifier(**options):
    """Waveforms of a whole power run, keyed as the power bench saves them; see _rectifier."""
    return dict(_rectifier(**options))


@functools.lru_cache(maxsize=16)
def _rectifier(vdd=3.0, off=(0.0, 0.0), on=(0.7e-9, 0.7e-9), peak=(0.06, 0.06), drift=0.0, offset=0.0, cycles=30):
    """Side 2 conducts in the first half of each cycle and side 1 in the second, each from the phase where
    its vac falls through 0 V in a power run of the block at tt, 3.0 V and 500 ohm. VDC ramps by drift volts
    per cycle around vdd + offset at the middle of the measured cycles."""
    time = np.linspace(0.0, cycles * PERIOD, round(cycles * PERIOD / STEP) + 1)
    vac1, current1, gate1 = diode(time, START[0] * PERIOD, vdd, peak[0], on[0], off[0], cycles)
    vac2, current2, gate2 = diode(time, START[1] * PERIOD, vdd, peak[1], on[1], off[1], cycles)
    middle = 25 * PERIOD
    vdc = vdd + offset + drift * (time - middle) / PERIOD
    return {"time": time, "v(vdc)": vdc, "v(vac1)": vac1, "v(vac2)": vac2, "i(vs1)": current1, "i(vs2)": current2,
            "v(xdut.gn1)": gate1, "v(xdut.gn2)": gate2}


def write_raw(path, waves):
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", waves["time"], whattype="time"))
    for name, wave in waves.items():
        if name != "time":
            raw.add_trace(Trace(name, wave, whattype="current" if name.startswith("i(") else "voltage"))
    raw.save(str(path))
    return path
