import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import synthetic

PERIOD = 25e-9
STEP = 5e-12
SLOPE = 10e6
FALL = 1e-9


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "rectifier.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "sample_time"]
    return row["max"]


def cycles(shifts, vdd=3.3, injection=0.03, lead=0.0, hold_after=3e-9, halving=False, gate=True):
    """A sampler run with one gate edge 10 ns into each cycle. The off path holds vac at the edge plus the
    cycle's shift, on top of the injection that the reference path holds alone, and vac crosses 0 V lead
    after the edge. Each s_hold pulse copies off1 to off2, or halves their difference when halving."""
    count = len(shifts)
    time = np.arange(0.0, count * PERIOD + STEP / 2, STEP)
    waves = {name: np.zeros_like(time) for name in ("v(vac)", "v(gn)", "v(s_hold)", "v(off1)", "v(off_ref1)",
                                                     "v(off2)", "v(off_ref2)")}
    held2 = reference2 = 0.0
    for cycle, shift in enumerate(shifts):
        begin = cycle * PERIOD
        edge = begin + 10e-9
        inside = (time >= begin) & (time < begin + PERIOD)
        vac = SLOPE * (time - edge - lead)
        waves["v(vac)"][inside] = vac[inside]
        if gate:
            waves["v(gn)"][inside] = np.minimum(synthetic.ramp(time, begin + 1.5e-9, FALL, 0.0, vdd),
                                                synthetic.ramp(time, edge, FALL, vdd, 0.0))[inside]
        rise = edge + hold_after
        waves["v(s_hold)"][inside] = np.minimum(synthetic.ramp(time, rise, 0.2e-9, 0.0, vdd),
                                                synthetic.ramp(time, rise + 3e-9, 0.2e-9, vdd, 0.0))[inside]

        sampled = SLOPE * (shift - lead) + injection
        tracking = inside & (time < edge + shift)
        holding = inside & (time >= edge + shift)
        waves["v(off1)"][tracking] = vac[tracking]
        waves["v(off1)"][holding] = sampled
        waves["v(off_ref1)"][holding] = injection

        before = inside & (time < rise)
        waves["v(off2)"][before] = held2
        waves["v(off_ref2)"][before] = reference2
        held2 = (held2 + sampled) / 2 if halving else sampled
        reference2 = (reference2 + injection) / 2 if halving else injection
        waves["v(off2)"][inside & (time >= rise)] = held2
        waves["v(off_ref2)"][inside & (time >= rise)] = reference2
    return {"time": time} | waves


def run_post(tmp_path, waves=None, vdd=3.3, raw=None):
    if raw is None:
        raw = synthetic.write_raw(tmp_path / "sampler.raw", waves)
    done = subprocess.run([sys.executable, str(ROOT / "post" / "sampler.py"), str(raw), "--vdd", str(vdd)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


# measurement on synthetic runs

@pytest.mark.parametrize("shift", [0.15e-9, -0.15e-9])
def test_a_known_sample_instant_in_both_signs(tmp_path, shift):
    code, figures, _ = run_post(tmp_path, cycles([shift] * 3))
    assert code == 0
    assert figures["sample_time_signed_ns"] == pytest.approx(shift * 1e9, abs=0.002)
    assert figures["sample_time_ns"] == pytest.approx(abs(shift) * 1e9, abs=0.002)
    assert figures["held_error_mv"] == pytest.approx(shift * SLOPE * 1e3, abs=0.02)
    assert figures["held_error2_mv"] == pytest.approx(shift * SLOPE * 1e3, abs=0.02)
    assert figures["injection_mv"] == pytest.approx(30.0 + shift * SLOPE * 1e3, abs=0.02)
    assert figures["slope_mv_per_ns"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("shift, passes", [(0.21e-9, False), (0.19e-9, True), (-0.21e-9, False), (-0.19e-9, True)])
def test_the_limit_is_met_just_inside_and_missed_just_past(tmp_path, shift, passes):
    code, figures, _ = run_post(tmp_path, cycles([shift] * 3, vdd=1.8), vdd=1.8)
    assert code == 0
    assert (figures["sample_time_ns"] <= limit()) == passes


def test_the_sample_time_is_taken_from_the_gate_edge_not_the_vac_crossing(tmp_path):
    code, figures, _ = run_post(tmp_path, cycles([0.0] * 3, lead=0.05e-9))
    assert code == 0
    assert figures["sample_time_signed_ns"] == pytest.approx(0.0, abs=0.002)
    assert figures["held_error_mv"] == pytest.approx(0.0, abs=0.02)
    assert figures["injection_mv"] == pytest.approx(30.0, abs=0.02)


@pytest.mark.parametrize("shifts", [(0.1e-9, 0.18e-9, 0.18e-9), (0.18e-9, 0.1e-9, 0.1e-9)])
def test_the_last_edge_is_reported(tmp_path, shifts):
    code, figures, _ = run_post(tmp_path, cycles(shifts))
    assert code == 0
    assert figures["sample_time_signed_ns"] == pytest.approx(shifts[-1] * 1e9, abs=0.002)


def test_off2_settles_by_halving_over_eight_transfers(tmp_path):
    code, figures, _ = run_post(tmp_path, cycles([0.15e-9] * 8, halving=True))
    assert code == 0
    assert figures["held_error2_mv"] == pytest.approx(1.5 * (1 - 2.0**-8), abs=0.01)


def test_off2_still_moving_fails(tmp_path):
    code, figures, error = run_post(tmp_path, cycles([0.15e-9] * 3, halving=True))
    assert code == 1
    assert not figures
    assert "in the last transfer" in error


def test_a_single_transfer_fails(tmp_path):
    code, figures, error = run_post(tmp_path, cycles([0.15e-9]))
    assert code == 1
    assert not figures
    assert "only one s_hold transfer" in error


def test_a_gate_that_never_falls_fails(tmp_path):
    code, figures, error = run_post(tmp_path, cycles([0.1e-9] * 3, gate=False))
    assert code == 1
    assert not figures
    assert "no falling vdc/2 crossing of gn" in error


def test_a_vac_that_misses_the_edge_fails(tmp_path):
    code, figures, error = run_post(tmp_path, cycles([0.1e-9] * 3, lead=3e-9))
    assert code == 1
    assert not figures
    assert "too far to be its ramp" in error


def test_a_vac_that_never_crosses_fails(tmp_path):
    waves = cycles([0.1e-9] * 3)
    waves["v(vac)"] = np.full_like(waves["time"], 0.05)
    code, figures, error = run_post(tmp_path, waves)
    assert code == 1
    assert not figures
    assert "never rises through 0 V" in error


def test_an_early_s_hold_fails(tmp_path):
    code, figures, error = run_post(tmp_path, cycles([0.1e-9] * 3, hold_after=1.2e-9))
    assert code == 1
    assert not figures
    assert "too soon to read off1" in error


def test_a_missing_vector_fails(tmp_path):
    waves = cycles([0.1e-9] * 3)
    del waves["v(off_ref1)"]
    code, figures, error = run_post(tmp_path, waves)
    assert code == 1
    assert not figures
    assert "no vector v(off_ref1)" in error


def test_a_missing_raw_file_fails(tmp_path):
    code, figures, error = run_post(tmp_path, raw=tmp_path / "absent.raw")
    assert code == 1
    assert not figures
    assert "no raw file" in error


def test_a_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "sampler.raw"
    raw.write_bytes(synthetic.write_raw(tmp_path / "whole.raw", cycles([0.1e-9] * 3)).read_bytes()[:3000])
    code, figures, error = run_post(tmp_path, raw=raw)
    assert code == 1
    assert not figures
    assert "sampler:" in error


# bench driver

def bench(tmp_path, netlist_text, vdd="3.3"):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": vdd, "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run(["tclsh", "benches/sampler.tcl"], cwd=ROOT, env=os.environ | settings,
                          capture_output=True, text=True)


def test_the_bench_fails_without_the_cell(tmp_path):
    done = bench(tmp_path, "* no cells\n")
    assert done.returncode != 0
    assert not done.stdout
    assert "ngspice" in done.stderr


def test_the_bench_fails_on_a_cell_without_a_port(tmp_path):
    whole = (ROOT / "cells" / "sample_hold.spice").read_text()
    cell = whole.replace(" on_ref1 on_ref2\n", " on_ref1\n", 1)
    assert cell != whole
    done = bench(tmp_path, cell)
    assert done.returncode != 0
    assert not done.stdout


def test_the_bench_fails_without_a_supply(tmp_path):
    done = bench(tmp_path, "* no cells\n", vdd="")
    assert done.returncode != 0
    assert not done.stdout
    assert "SIGNOFF_VDD" in done.stderr


# hand calculation at tt, 3.3 V

def hand_sample_time(vdd, fall, vth, beta, c1, r_on):
    """Effective sample time of a switch whose gate ramps from vdd to 0 V in fall, from its vdd/2 crossing.

    The switch opens when the gate reaches vth (vac is 0 V then), which is the first term. Its conductance
    beta (vg - vth) falls linearly to zero on the ramp, so the tracking lag is the integral of
    exp(-t^2 / 2 sigma^2) with sigma^2 = c1 / (beta u), sigma sqrt(pi/2) for a ramp much longer than sigma,
    plus what is left of the steady lag r_on c1 from before the ramp.
    """
    rate = vdd / fall
    sigma = math.sqrt(c1 / (beta * rate))
    ramp = (vdd - vth) / rate
    lag = sigma * math.sqrt(math.pi / 2) * math.erf(ramp / (sigma * math.sqrt(2))) + r_on * c1 * math.exp(-ramp**2 / (2 * sigma**2))
    return (vdd / 2 - vth) / rate - lag


def test_the_bench_agrees_with_the_hand_calculation(tmp_path):
    # ngspice dc of the 20/0.5 um switch at tt, vds 1 mV: 1.054 mS at 1.0 V of gate and 2.296 mS at 1.2 V,
    # so beta 6.21 mS/V and vth 0.830 V by extrapolation. beta is taken near threshold, where the lag builds
    # up; r_on at 3.3 V (107.3 ohm) would give 40 % less through mobility degradation.
    beta = (2.296e-3 - 1.054e-3) / 0.2
    vth = 1.0 - 1.054e-3 / beta
    # four 5.44 um units of 2.0 fF/um^2 with 0.15 um added to each side
    c1 = 4 * 2.0e-15 * (5.44 + 0.15) ** 2
    hand = hand_sample_time(3.3, 1.1e-9, vth, beta, c1, 107.3)
    # the reference path takes the same channel charge and feedthrough, since vac is within 2 mV of 0 V
    # when the switch opens, so the dummies add nothing to the difference
    assert hand == pytest.approx(0.128e-9, abs=0.002e-9)
    # r_on c1 alone would be the lag of a gate step, 0.027 ns, and would read 0.246 ns
    assert 107.3 * c1 == pytest.approx(0.0268e-9, abs=0.0005e-9)

    command = ["signoff", "sim", "signoff/rectifier.toml", "sampler", "--schematic", "--corner", "tt", "--at", "vdd=3.3",
               "--out", str(tmp_path / "sim")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    match = re.search(r"sample_time_signed_ns=(\S+?),", done.stdout)
    assert match, done.stdout
    assert float(match.group(1)) * 1e-9 == pytest.approx(hand, abs=0.03e-9)
