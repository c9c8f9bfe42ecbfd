import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import synthetic
from waveforms import PERIOD

CASES = ROOT / "tests" / "cases"
CYCLES = 40
STEP = 0.1e-9


def pulse(time, begin, end, high):
    """A gate pulse with 0.5 ns edges, high from begin to end."""
    rise = np.clip((time - begin) / 0.5e-9 + 0.5, 0.0, 1.0)
    fall = np.clip((end - time) / 0.5e-9 + 0.5, 0.0, 1.0)
    return high * np.minimum(rise, fall)


def start(vdc=3.0, first=(5, 5), extra=None, missing=None, vac_peak=3.2, vdc_peak=None, phase=0.0):
    """A start whose sides pulse once a cycle from the cycles in first, with v(vac1, vac2) rising through
    0 V at phase (a fraction of the period) in every cycle. extra is (side, cycle) with a second pulse and
    missing (side, cycle) with none."""
    time = np.arange(0.0, CYCLES * PERIOD + STEP / 2, STEP)
    angle = 2 * np.pi * (time / PERIOD - phase)
    vac1 = vac_peak / 2 * (1 + np.sin(angle)) - 0.3
    vac2 = vac_peak / 2 * (1 - np.sin(angle)) - 0.3
    level = np.full_like(time, vdc)
    if vdc_peak is not None:
        level = level + (vdc_peak - vdc) * np.exp(-((time - 3 * PERIOD) / 20e-9) ** 2)
    gates = {}
    for side, at in (("1", 0.69), ("2", 0.18)):
        gate = np.zeros_like(time)
        for cycle in range(first[int(side) - 1], CYCLES + 1):
            if missing == (int(side), cycle):
                continue
            begin = (cycle - 1 + phase + at) * PERIOD
            gate = np.maximum(gate, pulse(time, begin, begin + 12e-9, vdc))
            if extra == (int(side), cycle):
                gate = np.maximum(gate, pulse(time, begin + 20e-9, begin + 25e-9, vdc))
        gates[side] = gate
    return {"time": time, "v(vdc)": level, "v(vac1)": vac1, "v(vac2)": vac2,
            "v(xdut.gn1)": gates["1"], "v(xdut.gn2)": gates["2"]}


def run(tmp_path, waves, target=3.0, window=10, cycles=CYCLES, back=None):
    raw = synthetic.write_raw(tmp_path / "startup.raw", waves) if isinstance(waves, dict) else waves
    command = [sys.executable, str(ROOT / "post" / "startup.py"), str(raw), "--cycles", str(cycles),
               "--window", str(window), "--target", str(target)]
    command += ["--back", str(back)] if back is not None else []
    done = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_a_clean_start_reads_one_pulse_and_its_vdc_error_by_hand(tmp_path):
    code, figures, _ = run(tmp_path, start(vdc=2.7), target=3.0)
    assert code == 0
    assert figures["pulses_end"] == 1
    assert figures["vdc_end_v"] == pytest.approx(2.7, abs=1e-9)
    assert figures["vdc_end_error_pct"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("vdc, error", [(2.69, 100 * 0.31 / 3.0), (3.31, 100 * 0.31 / 3.0), (3.0, 0.0)])
def test_vdc_error_is_a_magnitude_on_either_side(tmp_path, vdc, error):
    code, figures, _ = run(tmp_path, start(vdc=vdc), target=3.0)
    assert code == 0
    assert figures["vdc_end_error_pct"] == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("side", [1, 2])
def test_a_missing_pulse_in_the_end_window_reads_zero(tmp_path, side):
    code, figures, _ = run(tmp_path, start(missing=(side, 35)))
    assert code == 0
    assert figures["pulses_end"] == 0


@pytest.mark.parametrize("extra, missing", [((1, 34), (2, 36)), ((2, 34), (1, 36))])
def test_a_second_pulse_outranks_a_missing_one_in_either_order(tmp_path, extra, missing):
    code, figures, _ = run(tmp_path, start(extra=extra, missing=missing))
    assert code == 0
    assert figures["pulses_end"] == 2


@pytest.mark.parametrize("cycle, counted", [(30, 0), (31, 2)])
def test_end_window_is_the_last_ten_cycles(tmp_path, cycle, counted):
    code, figures, _ = run(tmp_path, start(extra=(1, cycle)))
    assert code == 0
    assert figures["pulses_end"] == (2 if counted else 1)


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.95])
def test_cycles_follow_the_input_not_the_run(tmp_path, phase):
    code, figures, _ = run(tmp_path, start(phase=phase))
    assert code == 0
    assert figures["pulses_end"] == 1


@pytest.mark.parametrize("first, since", [((5, 12), 12), ((17, 9), 17)])
def test_switching_cycle_is_the_later_side(tmp_path, first, since):
    code, figures, _ = run(tmp_path, start(first=first))
    assert code == 0
    assert figures["switching_cycle"] == since


def test_switching_cycle_restarts_after_a_missed_pulse(tmp_path):
    code, figures, _ = run(tmp_path, start(missing=(2, 33)))
    assert code == 0
    assert figures["switching_cycle"] == 34


def test_a_block_that_never_switches_reads_zero_pulses_and_no_switching_cycle(tmp_path):
    code, figures, _ = run(tmp_path, start(first=(CYCLES + 1, CYCLES + 1)))
    assert code == 0
    assert figures["pulses_end"] == 0
    assert np.isnan(figures["switching_cycle"])


@pytest.mark.parametrize("vac_peak, vdc_peak, peak", [(3.2, 4.1, 4.1), (4.6, 3.5, 4.3)])
def test_peak_is_the_higher_of_vdc_and_the_pins(tmp_path, vac_peak, vdc_peak, peak):
    code, figures, _ = run(tmp_path, start(vac_peak=vac_peak, vdc_peak=vdc_peak))
    assert code == 0
    assert figures["peak_v"] == pytest.approx(peak, abs=0.01)
    assert figures["vac_low_v"] == pytest.approx(-0.3, abs=0.01)


def test_vdc_at_the_return_of_the_primary(tmp_path):
    waves = start()
    waves["v(vdc)"] = 3.0 - 2.0 * np.clip(waves["time"] / (20 * PERIOD), 0.0, 1.0)
    code, figures, _ = run(tmp_path, waves, back=11)
    assert code == 0
    assert figures["vdc_back_v"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("options", [{"back": 0}, {"back": CYCLES}, {"window": CYCLES}, {"window": 0},
                                     {"target": 0.0}, {"target": -3.0}, {"cycles": CYCLES + 1}])
def test_options_outside_the_run_fail(tmp_path, options):
    code, figures, error = run(tmp_path, start(), **options)
    assert code != 0
    assert not figures
    assert error.startswith("startup:")


def test_a_dead_input_fails(tmp_path):
    waves = start()
    waves["v(vac1)"] = np.full_like(waves["time"], 0.1)
    waves["v(vac2)"] = np.full_like(waves["time"], 0.1)
    code, figures, error = run(tmp_path, waves)
    assert code != 0
    assert "fundamental" in error


def test_extra_crossings_of_a_shorted_input_keep_the_grid(tmp_path):
    """Pins held near gnd cross 0 V several times a cycle; the grid follows the fundamental."""
    waves = start(missing=(1, 36))
    angle = 2 * np.pi * waves["time"] / PERIOD
    ripple = 0.3 * np.sin(5 * angle)
    waves["v(vac1)"] = 0.05 * np.sin(angle) + ripple
    waves["v(vac2)"] = -0.05 * np.sin(angle) - ripple
    code, figures, _ = run(tmp_path, waves)
    assert code == 0
    assert figures["pulses_end"] == 0


def test_a_missing_gate_fails(tmp_path):
    waves = start()
    del waves["v(xdut.gn2)"]
    code, figures, error = run(tmp_path, waves)
    assert code != 0
    assert "v(xdut.gn2)" in error


def test_missing_and_garbled_raw_files_fail(tmp_path):
    for raw in (tmp_path / "none.raw", CASES / "garbled_raw.txt"):
        code, figures, error = run(tmp_path, raw)
        assert code != 0
        assert not figures
