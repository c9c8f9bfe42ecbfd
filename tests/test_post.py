import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import synthetic
import waveforms
from waveforms import PERIOD, PostError

CASES = ROOT / "tests" / "cases"
FIRST, LAST = 21, 30
START, STOP = waveforms.cycle_window(FIRST, LAST)


def run_post(raw, vdd=3.0, rl=500.0, pce=0.0):
    command = [sys.executable, str(ROOT / "post" / "power.py"), str(raw), "--rl", str(rl), "--vdd", str(vdd), "--pce", str(pce)]
    done = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def side(waves, number):
    return waves[f"v(xdut.gn{number})"], waves[f"i(vs{number})"], waves[f"v(vac{number})"]


# pce

def resistive(tmp_path):
    """A 3.2 V peak sine across 250 ohm and a steady 3.0 V on 500 ohm: 18 mW out of 20.48 mW."""
    time = np.linspace(0.0, 30 * PERIOD, 110000)
    across = 3.2 * np.sin(2 * np.pi * time / PERIOD)
    waves = synthetic.rectifier()
    waves = {name: np.interp(time, waves["time"], wave) for name, wave in waves.items()}
    waves |= {"time": time, "v(vdc)": np.full_like(time, 3.0), "v(vac1)": across / 2, "v(vac2)": -across / 2,
              "i(vs1)": across / 250.0, "i(vs2)": -across / 250.0}
    return synthetic.write_raw(tmp_path / "resistive.raw", waves)


def test_pce_of_a_resistive_case_is_known_by_hand(tmp_path):
    code, figures, _ = run_post(resistive(tmp_path), pce=87.890625)
    assert code == 0
    assert figures["pce_post_pct"] == pytest.approx(100 * 18.0 / 20.48, abs=0.01)
    assert figures["pce_diff_pct"] < 0.01


def test_pce_refuses_a_swapped_current_sense(tmp_path):
    waves = waveforms.load(resistive(tmp_path), ["v(vdc)", "v(vac1)", "v(vac2)", "i(vs1)", "i(vs2)"])
    with pytest.raises(PostError, match="current sense"):
        waveforms.pce(waves["time"], waves["v(vdc)"], waves["v(vac1)"], waves["v(vac2)"], waves["i(vs2)"], 500.0, START, STOP)


@pytest.mark.parametrize("bench", [88.890625, 86.890625])
def test_pce_diff_reports_the_benchs_error_above_and_below(tmp_path, bench):
    code, figures, _ = run_post(resistive(tmp_path), pce=bench)
    assert code == 0
    assert figures["pce_diff_pct"] == pytest.approx(1.0, abs=0.01)


# off-delay and reverse current

@pytest.mark.parametrize("late", [-1.5e-9, 1.5e-9])
def test_off_delay_sees_early_and_late_turn_off(late):
    waves = synthetic.rectifier(off=(late, late))
    for number in (1, 2):
        gate, current, _ = side(waves, number)
        delays = waveforms.off_delays(waves["time"], gate, waves["v(vdc)"], current, START, STOP)
        assert len(delays) == LAST - FIRST + 1
        assert np.allclose(delays, late, atol=0.1e-9)


def test_early_turn_off_is_not_read_as_a_small_delay():
    """The drain current ends with the gate edge, so a zero looked for after the edge would read tenths of a ns."""
    waves = synthetic.rectifier(off=(-1.5e-9, -1.5e-9))
    gate, current, _ = side(waves, 1)
    falls = waveforms.crossings(waves["time"], gate - 1.5, 0.0, -1)
    after = waveforms.crossings(waves["time"], current, -1e-4, +1)
    naive = min(after[after > falls[FIRST]] - falls[FIRST])
    assert naive < 0.5e-9
    assert waveforms.worst(waveforms.off_delays(waves["time"], gate, waves["v(vdc)"], current, START, STOP))[1] < -1.4e-9


def test_reverse_current_follows_late_turn_off_only():
    late = synthetic.rectifier(off=(1.5e-9, 1.5e-9))
    early = synthetic.rectifier(off=(-1.5e-9, -1.5e-9))
    slope = 0.06 * 2 * np.pi / PERIOD
    _, current, vac = side(late, 1)
    assert waveforms.reverse_current(late["time"], vac, late["v(vdc)"], current, START, STOP) == pytest.approx(slope * 1.4e-9, rel=0.05)
    _, current, vac = side(early, 1)
    assert waveforms.reverse_current(early["time"], vac, early["v(vdc)"], current, START, STOP) < 1e-4


@pytest.mark.parametrize("worse", [1, 2])
def test_worst_diode_is_picked_in_either_order(tmp_path, worse):
    off = (1.5e-9, 0.5e-9) if worse == 1 else (0.5e-9, 1.5e-9)
    on = (1.2e-9, 0.3e-9) if worse == 1 else (0.3e-9, 1.2e-9)
    code, figures, _ = run_post(synthetic.write_raw(tmp_path / "unequal.raw", synthetic.rectifier(off=off, on=on)))
    assert code == 0
    assert figures["off_delay_ns"] == pytest.approx(1.5, abs=0.1)
    assert figures["off_delay_signed_ns"] == pytest.approx(1.5, abs=0.1)
    assert figures["on_delay_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["i_reverse_ma"] == pytest.approx(0.06 * 2 * np.pi / PERIOD * 1.4e-9 * 1e3, rel=0.05)


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert waveforms.worst([0.2e-9, -1.5e-9, 1.0e-9]) == (1.5e-9, -1.5e-9)
    assert waveforms.worst([0.2e-9, 1.5e-9, -1.0e-9]) == (1.5e-9, 1.5e-9)


@pytest.mark.parametrize("delays", [[np.nan, 1.5e-9], [1.5e-9, np.nan], [], [np.nan]])
def test_worst_of_a_set_with_a_missing_delay_is_nan(delays):
    assert all(np.isnan(value) for value in waveforms.worst(delays))


def stopped(waves, number, level):
    """The gate of one side held at level from cycle 20 on."""
    waves = dict(waves)
    gate = waves[f"v(xdut.gn{number})"]
    waves[f"v(xdut.gn{number})"] = np.where(waves["time"] > 19.5 * PERIOD, level, gate)
    return waves


@pytest.mark.parametrize("dead", [1, 2])
@pytest.mark.parametrize("level", [0.0, 3.0])
def test_a_side_that_stops_switching_fails_both_delays(tmp_path, dead, level):
    late = tuple(0.2e-9 if number == dead else 1.5e-9 for number in (1, 2))
    waves = stopped(synthetic.rectifier(off=late), dead, level)
    code, figures, error = run_post(synthetic.write_raw(tmp_path / "stopped.raw", waves))
    assert code == 0
    assert np.isnan(figures["off_delay_ns"]) and np.isnan(figures["on_delay_ns"])
    assert f"side {dead} gave 0 off-delays in 10 cycles" in error
    assert figures["vdc_error_mv"] < 0.1


def test_a_side_with_an_extra_turn_off_fails_the_off_delay(tmp_path):
    waves = synthetic.rectifier()
    time = waves["time"]
    extra = (time > 24.45 * PERIOD) & (time < 24.47 * PERIOD)
    waves["v(xdut.gn2)"] = np.where(extra, 3.0, waves["v(xdut.gn2)"])
    code, figures, error = run_post(synthetic.write_raw(tmp_path / "extra.raw", waves))
    assert code == 0
    assert np.isnan(figures["off_delay_ns"])
    assert "side 2 gave 11 off-delays" in error
    assert figures["pulses_max"] == 2


# on-delay

@pytest.mark.parametrize("late", [-1.5e-9, 1.5e-9])
def test_on_delay_sees_early_and_late_turn_on(late):
    waves = synthetic.rectifier(on=(late, late))
    for number in (1, 2):
        gate, _, vac = side(waves, number)
        delays = waveforms.on_delays(waves["time"], gate, waves["v(vdc)"], vac, START, STOP)
        assert len(delays) == LAST - FIRST + 1
        assert np.allclose(delays, late, atol=0.02e-9)


@pytest.mark.parametrize("spacing, accepted", [(0.249, True), (-0.249, True), (0.251, False), (-0.251, False)])
def test_on_delay_takes_a_gate_edge_only_within_a_quarter_period(spacing, accepted):
    time = np.linspace(0.0, 30 * PERIOD, 300001)
    vac = -3.0 * np.sin(2 * np.pi * (time / PERIOD - 0.13))
    phase = np.mod(time / PERIOD - 0.13 - spacing, 1.0)
    gate = np.where(phase < 0.03, 3.0, 0.0)
    delays = waveforms.on_delays(time, gate, np.full_like(time, 3.0), vac, START, STOP)
    assert len(delays) == 10
    if accepted:
        assert np.allclose(delays, spacing * PERIOD, atol=0.02e-9)
    else:
        assert all(np.isnan(delays))


# pulses

def pulsed(gate, time, at):
    return np.where((time > at * PERIOD) & (time < (at + 0.02) * PERIOD), 3.0, gate)


def test_pulses_count_one_per_cycle_a_second_pulse_and_a_missing_one():
    waves = synthetic.rectifier()
    time, gate, vdc = waves["time"], waves["v(xdut.gn1)"], waves["v(vdc)"]
    assert waveforms.pulses(time, gate, vdc, FIRST, LAST) == [1] * 10
    assert waveforms.pulses(time, waves["v(xdut.gn2)"], vdc, FIRST, LAST) == [1] * 10
    assert waveforms.worst_pulses(waveforms.pulses(time, pulsed(gate, time, 24.9), vdc, FIRST, LAST)) == 2
    missing = (time > 24.55 * PERIOD) & (time < 24.85 * PERIOD)
    assert waveforms.worst_pulses(waveforms.pulses(time, np.where(missing, 0.0, gate), vdc, FIRST, LAST)) == 0


@pytest.mark.parametrize("name, at, count", [("v(xdut.gn2)", 24.45, 2), ("v(xdut.gn1)", 19.99, 1), ("v(xdut.gn1)", 20.005, 2),
                                             ("v(xdut.gn2)", 19.99, 1), ("v(xdut.gn2)", 20.005, 2), ("v(xdut.gn1)", 29.97, 2)])
def test_pulse_windows_are_the_measured_cycles(tmp_path, name, at, count):
    waves = synthetic.rectifier()
    waves[name] = pulsed(waves[name], waves["time"], at)
    code, figures, _ = run_post(synthetic.write_raw(tmp_path / "pulsed.raw", waves))
    assert code == 0
    assert figures["pulses_max"] == count


# reverse current

@pytest.mark.parametrize("at, level, counted", [(24.4, 0.49, True), (24.4, 0.51, False), (19.99, 0.0, False),
                                                (20.01, 0.0, True), (29.99, 0.0, True)])
def test_reverse_current_window(at, level, counted):
    """40 mA into the vac1 pin for 0.1 ns, with vac1 at level times VDC, while side 1 is off."""
    waves = synthetic.rectifier()
    time = waves["time"]
    spike = np.abs(time - at * PERIOD) < 0.05e-9
    vac = np.where(spike, level * 3.0, waves["v(vac1)"])
    current = np.where(spike, 0.040, waves["i(vs1)"])
    found = waveforms.reverse_current(time, vac, waves["v(vdc)"], current, START, STOP)
    # the synthetic drain current leaves about 0.06 mA when the gate falls
    assert (found == pytest.approx(0.040, rel=1e-6)) if counted else (found < 1e-4)


# VDC checks

@pytest.mark.parametrize("drift, passes", [(10.2e-3, False), (9.8e-3, True), (-9.8e-3, True), (-10.2e-3, False)])
def test_drift_limit(tmp_path, drift, passes):
    """VDC ramps through 3.0 V at the middle of the measured cycles, so their mean is 3.0 V at any drift."""
    waves = synthetic.rectifier(drift=drift / (LAST - FIRST))
    code, figures, error = run_post(synthetic.write_raw(tmp_path / "drift.raw", waves))
    assert figures["drift_mv"] == pytest.approx(drift * 1e3, abs=0.02)
    assert figures["vdc_v"] == pytest.approx(3.0, abs=2e-5)
    assert code == 0
    assert (figures["vdc_drift_mv"] <= 10.0) is passes
    assert passes or "moved" in error


@pytest.mark.parametrize("offset, passes", [(10.2e-3, False), (9.8e-3, True), (-9.8e-3, True), (-10.2e-3, False)])
def test_mean_vdc_limit(tmp_path, offset, passes):
    code, figures, error = run_post(synthetic.write_raw(tmp_path / "offset.raw", synthetic.rectifier(offset=offset)))
    assert figures["vdc_v"] == pytest.approx(3.0 + offset, abs=2e-5)
    assert code == 0
    assert (figures["vdc_error_mv"] <= 10.0) is passes
    assert passes or "asked" in error


# raw files

def test_missing_raw_file_fails(tmp_path):
    code, figures, error = run_post(tmp_path / "none.raw")
    assert code != 0 and not figures
    assert "no raw file" in error


def test_garbled_raw_file_fails():
    code, figures, error = run_post(CASES / "garbled_raw.txt")
    assert code != 0 and not figures
    assert "unreadable" in error or "no usable" in error


def test_truncated_raw_file_fails(tmp_path):
    whole = synthetic.write_raw(tmp_path / "whole.raw", synthetic.rectifier()).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) // 2])
    code, figures, error = run_post(cut)
    assert code != 0 and not figures


@pytest.mark.parametrize("name", ["v(vdc)", "i(vs2)"])
def test_raw_file_with_nan_fails(tmp_path, name):
    waves = synthetic.rectifier()
    waves[name] = waves[name].copy()
    waves[name][len(waves["time"]) // 2] = np.nan
    code, figures, error = run_post(synthetic.write_raw(tmp_path / "nan.raw", waves))
    assert code != 0 and not figures
    assert "no usable transient" in error


def test_raw_file_without_a_gate_fails(tmp_path):
    waves = synthetic.rectifier()
    del waves["v(xdut.gn2)"]
    code, _, error = run_post(synthetic.write_raw(tmp_path / "nogate.raw", waves))
    assert code != 0
    assert "v(xdut.gn2)" in error


# input capacitance

def test_input_capacitance_of_a_parallel_rc():
    time = np.linspace(0.0, 10 * PERIOD, 7400)
    across = 3.0 * np.sin(2 * np.pi * time / PERIOD + 0.3)
    current = across / 300.0 + 20e-12 * np.gradient(across, time)
    found = waveforms.input_capacitance(time, across / 2, -across / 2, current, 0.0, 10 * PERIOD)
    assert found == pytest.approx(20e-12, rel=0.01)


# peak pin current

@pytest.mark.parametrize("spiked", ["i(vs1)", "i(vs2)"])
def test_peak_current_is_the_larger_pin_inside_the_window(tmp_path, spiked):
    waves = synthetic.rectifier()
    time = waves["time"]
    # 150 mA on one pin in cycle 25, 400 mA on both in cycle 19, which is not measured
    for name, at, size in [(spiked, 24.3, 0.150), ("i(vs1)", 18.3, 0.400), ("i(vs2)", 18.3, -0.400)]:
        pulse = np.abs(time - at * PERIOD) < 0.2e-9
        waves[name] = np.where(pulse, size, waves[name])
    code, figures, _ = run_post(synthetic.write_raw(tmp_path / "spiked.raw", waves))
    assert code == 0
    assert figures["i_peak_ma"] == pytest.approx(150.0, rel=1e-6)
