import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import oppoint
import synthetic
from waveforms import PERIOD, PostError


@pytest.mark.parametrize("mean, drift, expected", [
    (3.0 + 0.9998e-3, 0.0, True), (3.0 + 1.0002e-3, 0.0, False),
    (3.0 - 0.9998e-3, 0.0, True), (3.0 - 1.0002e-3, 0.0, False),
    (3.0, 0.4998e-3, True), (3.0, 0.5002e-3, False),
    (3.0, -0.4998e-3, True), (3.0, -0.5002e-3, False),
])
def test_settled_rule_just_inside_and_just_past(mean, drift, expected):
    assert oppoint.settled(mean, drift, 3.0) is expected


@pytest.mark.parametrize("mean, drift", [(float("nan"), 0.0), (3.0, float("inf")), ("3.0x", 0.0)])
def test_settled_refuses_what_is_not_a_number(mean, drift):
    with pytest.raises((PostError, ValueError)):
        oppoint.settled(mean, drift, 3.0)


@pytest.mark.parametrize("iq_ua, kept", [(999.9, True), (1000.1, False), (0.1, True), (-0.1, False),
                                         (1750.0, False), (-1350.0, False)])
def test_a_state_outside_the_working_bias_is_refused(iq_ua, kept):
    if kept:
        oppoint.working_bias(iq_ua)
    else:
        with pytest.raises(PostError, match="working solution"):
            oppoint.working_bias(iq_ua)


@pytest.mark.parametrize("iq_ua", [float("nan"), float("inf"), "75x"])
def test_working_bias_refuses_what_is_not_a_number(iq_ua):
    with pytest.raises((PostError, ValueError)):
        oppoint.working_bias(iq_ua)


def link_run(path, slope, iq=75e-6, bias=True):
    """Forty cycles with VDC rising by slope volts per cycle through 3.0 V at cycle 34, the middle of the
    ten cycles before the last rising zero crossing of v(vac1, vac2) at cycle 39."""
    time = np.linspace(0.0, 40 * PERIOD, 40 * 2000 + 1)
    phase = 2 * np.pi * time / PERIOD
    across = 3.6 * np.sin(phase)
    waves = {"time": time, "v(vdc)": 3.0 + slope * (time / PERIOD - 34.0), "v(s1)": 1.5 + across / 2,
             "v(s2)": 1.5 - across / 2, "v(p1)": 5.0 * np.cos(phase), "v(p2)": np.zeros_like(time),
             "i(vsl1)": 0.2 * np.sin(phase), "i(vsl2)": 0.1 * np.cos(phase),
             "i(vs1)": 40e-12 * 3.6 * 2 * np.pi / PERIOD * np.cos(phase), "v(xdut.vbp)": np.full_like(time, 1.6),
             "i(vq)": np.full_like(time, iq)}
    if bias:
        waves |= {f"v(xdut.bias_{name})": np.full_like(time, level) for name, level in zip("xyz", (0.93, 0.86, 0.87))}
    return synthetic.write_raw(path, waves)


def run_oppoint(raw, out, *extra, bias=True):
    command = [sys.executable, str(ROOT / "post" / "oppoint.py"), str(raw), "--corner", "tt", "--vdd", "3.0",
               "--rl", "500", "--c2", "415.319", "--cin", "43.881", "--after", "20", "--amp", "0.53", "--out", str(out)]
    if bias:
        command += [f"--bias=bias_{name}_v=xdut.bias_{name}" for name in "xyz"]
    return subprocess.run(command + list(extra), capture_output=True, text=True)


@pytest.mark.parametrize("slope, settled", [(0.04e-3, 1), (0.06e-3, 0)])
def test_state_row_holds_mean_drift_and_netlist(tmp_path, slope, settled):
    out = tmp_path / "state.csv"
    done = run_oppoint(link_run(tmp_path / "link.raw", slope), out, "--netlist", "extracted")
    assert done.returncode == 0, done.stderr
    (row,) = list(csv.DictReader(out.open()))
    assert list(row) == oppoint.COLUMNS
    assert row["netlist"] == "extracted"
    assert float(row["vdc_mean_v"]) == pytest.approx(3.0, abs=1e-6)
    assert float(row["drift_mv"]) == pytest.approx(10 * slope * 1e3, rel=1e-3)
    assert float(row["cin_measured_pf"]) == pytest.approx(40.0, rel=1e-3)
    assert [float(row[f"bias_{name}_v"]) for name in "xyz"] == pytest.approx([0.93, 0.86, 0.87], abs=1e-6)
    assert f"settled = {settled}" in done.stdout.splitlines()


def test_a_run_without_the_bias_inner_nets_writes_no_state(tmp_path):
    out = tmp_path / "state.csv"
    done = run_oppoint(link_run(tmp_path / "link.raw", 0.0, bias=False), out, "--netlist", "extracted")
    assert done.returncode != 0 and not out.exists()
    assert "v(xdut.bias_x)" in done.stderr


def test_state_without_its_netlist_is_not_written(tmp_path):
    out = tmp_path / "state.csv"
    done = run_oppoint(link_run(tmp_path / "link.raw", 0.0), out)
    assert done.returncode != 0 and not out.exists()
    done = run_oppoint(link_run(tmp_path / "link.raw", 0.0), out, "--netlist", "layout")
    assert done.returncode != 0 and not out.exists()


def test_a_run_in_a_spurious_bias_solution_writes_no_state(tmp_path):
    out = tmp_path / "state.csv"
    done = run_oppoint(link_run(tmp_path / "link.raw", 0.0, iq=1.75e-3), out, "--netlist", "extracted")
    assert done.returncode != 0 and not out.exists()
    assert "working solution" in done.stderr


def test_garbled_raw_file_writes_no_state(tmp_path):
    out = tmp_path / "state.csv"
    done = run_oppoint(ROOT / "tests" / "cases" / "garbled_raw.txt", out, "--netlist", "extracted")
    assert done.returncode != 0 and not out.exists()
    assert "oppoint:" in done.stderr


def test_bias_vectors_name_each_inner_net_once():
    pairs = ["bias_y_v=xdut.xbias.y", "bias_x_v=xdut.xbias.x", "bias_z_v=xdut.xbias.z"]
    assert oppoint.bias_vectors(pairs) == {"bias_y_v": "v(xdut.xbias.y)", "bias_x_v": "v(xdut.xbias.x)",
                                           "bias_z_v": "v(xdut.xbias.z)"}


@pytest.mark.parametrize("pairs", [
    None,
    ["bias_x_v=xdut.bias_x", "bias_y_v=xdut.bias_y"],
    ["bias_x_v=xdut.bias_x", "bias_y_v=xdut.bias_y", "bias_y_v=xdut.bias_z"],
    ["bias_x_v=xdut.bias_x", "bias_y_v=xdut.bias_y", "bias_w_v=xdut.bias_z"],
    ["bias_x_v=xdut.bias_x", "bias_y_v=xdut.bias_y", "bias_z_v"],
    ["bias_x_v=xdut.bias_x", "bias_y_v=xdut.bias_y", "bias_z_v="],
])
def test_bias_vectors_refuse_a_missing_repeated_or_garbled_net(pairs):
    with pytest.raises(PostError):
        oppoint.bias_vectors(pairs)


def test_a_run_without_its_bias_arguments_writes_no_state(tmp_path):
    out = tmp_path / "state.csv"
    done = run_oppoint(link_run(tmp_path / "link.raw", 0.0), out, "--netlist", "extracted", bias=False)
    assert done.returncode != 0 and not out.exists()
    assert "--bias" in done.stderr
