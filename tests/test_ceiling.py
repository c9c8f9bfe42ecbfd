"""The post step of the ceiling study (study/ceiling/post.py): its figures on synthetic runs, the settled
rule at each limit and the choice of the best run."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests"), str(ROOT / "study" / "ceiling")]

import post
import synthetic
import waveforms
from waveforms import PERIOD, PostError

FIRST, LAST = 21, 30
SCRIPT = ROOT / "study" / "ceiling" / "post.py"


def run(args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = value
    return done.returncode, found, done.stderr


def with_offsets(vsg=(1.20, 1.45, 1.25, 1.50), iq=120e-6, **options):
    """A synthetic power run (tests/synthetic.py) with its V_ea below vdc by vsg and a steady iq."""
    waves = synthetic.rectifier(**options)
    vdc = waves["v(vdc)"]
    names = ["v(ea_off1)", "v(ea_on1)", "v(ea_off2)", "v(ea_on2)"]
    return waves | {name: vdc - value for name, value in zip(names, vsg)} | {"i(vq)": np.full_like(vdc, iq)}


def raw_of(tmp_path, waves):
    return synthetic.write_raw(tmp_path / "run.raw", waves)


def test_figures_of_a_synthetic_run(tmp_path):
    code, found, error = run([raw_of(tmp_path, with_offsets()), "--rl", 500, "--vdd", 3.0, "--first", FIRST,
                              "--last", LAST])
    assert code == 0, error
    assert float(found["vsg_off1"]) == pytest.approx(1.20)
    assert float(found["vsg_on2"]) == pytest.approx(1.50)
    assert float(found["iq_ua"]) == pytest.approx(120.0)
    assert float(found["on_delay_signed_ns"]) == pytest.approx(0.7, abs=0.05)
    assert found["settled"] == "1"


def test_vcr_by_hand():
    # a steady 3.0 V over a 3.2 V peak difference
    time = np.linspace(0.0, 30 * PERIOD, 30001)
    across = 3.2 * np.sin(2 * np.pi * time / PERIOD)
    start, stop = waveforms.cycle_window(FIRST, LAST)
    assert post.vcr(time, np.full_like(time, 3.0), across / 2, -across / 2, start, stop) == pytest.approx(3.0 / 3.2, rel=1e-4)


def test_vcr_of_an_empty_window_fails():
    time = np.linspace(0.0, 5 * PERIOD, 101)
    with pytest.raises(PostError, match="no samples"):
        post.vcr(time, time, time, time, 10 * PERIOD, 11 * PERIOD)


def figures_of(**changes):
    found = {"vdc_error_mv": 5.0, "vdc_drift_mv": 5.0, "off_delay_ns": 0.3, "on_delay_ns": 0.4, "pulses_max": 1}
    return found | changes


@pytest.mark.parametrize("changes, steady", [
    ({}, True),
    ({"vdc_error_mv": 9.99}, True), ({"vdc_error_mv": 10.01}, False),
    ({"vdc_drift_mv": 9.99}, True), ({"vdc_drift_mv": 10.01}, False),
    ({"pulses_max": 2}, False), ({"pulses_max": 0}, False),
    ({"off_delay_ns": float("nan")}, False), ({"on_delay_ns": float("nan")}, False),
])
def test_settled_rule_at_its_limits(changes, steady):
    assert post.settled(figures_of(**changes)) is steady


def test_an_unsettled_run_is_marked(tmp_path):
    # VDC 20 mV over the row's value
    code, found, _ = run([raw_of(tmp_path, with_offsets(offset=0.020)), "--rl", 500, "--vdd", 3.0, "--first", FIRST,
                          "--last", LAST])
    assert code == 0
    assert found["settled"] == "0"


def table(tmp_path, rows, columns=("run", "kind", "pce_pct", "settled")):
    path = tmp_path / "rows.csv"
    path.write_text(",".join(columns) + "\n" + "".join(",".join(map(str, row)) + "\n" for row in rows))
    return path


@pytest.mark.parametrize("rows, chosen", [
    ([("loops", "settling", 85.1, 1), ("fixed1", "on +0.030", 85.4, 1)], "fixed1"),
    ([("fixed1", "on +0.030", 85.4, 1), ("loops", "settling", 85.1, 1)], "fixed1"),
    ([("loops", "settling", 85.1, 1), ("fixed1", "on +0.030", 86.0, 0)], "loops"),
    ([("fixed1", "on +0.030", 86.0, 0), ("loops", "settling", 85.1, 1)], "loops"),
    ([("loops", "settling", 85.1, 1), ("fixed1", "on +0.030", 85.1, 1)], "loops"),
])
def test_best_is_the_settled_run_of_highest_pce(tmp_path, rows, chosen):
    assert post.best(table(tmp_path, rows)) == chosen
    code, found, _ = run(["--best", table(tmp_path, rows)])
    assert code == 0 and found["best"] == chosen


@pytest.mark.parametrize("rows, columns, message", [
    ([("loops", "settling", 85.1, 0)], ("run", "kind", "pce_pct", "settled"), "no run is settled"),
    ([], ("run", "kind", "pce_pct", "settled"), "no runs"),
    ([("loops", "settling", "high", 1)], ("run", "kind", "pce_pct", "settled"), "no number"),
    ([("loops", "settling", 85.1, 2)], ("run", "kind", "pce_pct", "settled"), "settled = 2"),
    ([("loops", "settling", 85.1)], ("run", "kind", "pce_pct"), "lacks"),
])
def test_best_of_a_bad_table_fails(tmp_path, rows, columns, message):
    with pytest.raises(PostError, match=message):
        post.best(table(tmp_path, rows, columns))
    code, _, error = run(["--best", table(tmp_path, rows, columns)])
    assert code == 1 and message in error


def test_missing_raw_fails(tmp_path):
    code, _, error = run([tmp_path / "none.raw", "--rl", 500, "--vdd", 3.0, "--first", FIRST, "--last", LAST])
    assert code == 1 and "ceiling:" in error


def test_a_run_without_its_offset_voltages_fails(tmp_path):
    waves = with_offsets()
    del waves["v(ea_on2)"]
    code, _, error = run([raw_of(tmp_path, waves), "--rl", 500, "--vdd", 3.0, "--first", FIRST, "--last", LAST])
    assert code == 1 and "ea_on2" in error


def test_missing_table_fails(tmp_path):
    with pytest.raises(PostError, match="cannot read"):
        post.best(tmp_path / "none.csv")
