import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import synthetic
from waveforms import PERIOD

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SEGMENTS = [
    f"Xseg1 vac1__d gn1__g gnd__s gnd {NFET} w=20 l=0.5 m=5",
    f"Xseg2 vac2__d gn2 gnd gnd {NFET} w=20 l=0.5 m=5",
    f"Xseg3 vac1 vac2 vdc__s vdc {PFET} w=20 l=0.5 m=10",
    f"Xseg4 vac2 vac1 vdc vdc {PFET} w=20 l=0.5 m=10",
]
WIRES = ["Rw1 vac1 vac1__d 2", "Rw2 vac2 vac2__d 4", "Rw3 gnd gnd__s 5", "Rw4 vdc vdc__s 2.5", "Rw5 gn1 gn1__g 10"]
BENCH = "* power bench\nvs1 s1 vac1 0\nxdut vac1 vac2 vdc vctl 0 rectifier\nvq vdc vctl 0\n.end\n"
MODELS = {"mn1": NFET, "mn2": NFET, "mp1": PFET, "mp2": PFET}
DRAIN = {label: f"i(@m.xdut.xseg{index}.m{model}[id])" for index, (label, model) in enumerate(MODELS.items(), 1)}
TIME = np.linspace(0.0, 30 * PERIOD, 30 * 200 + 1)
SINE = np.sin(2 * np.pi * TIME / PERIOD)


def steady(changes=None):
    """Steady node voltages and currents, no drain current, with the given waves in place.

    Hand figures in mW: input (2 + 1) x 50 = 150, output 3^2 / 500 = 18, control 3 x 1 = 3, and the wires
    0.1^2 / 2 = 5 and 0.2^2 / 4 = 10 on vac, 0.1^2 / 5 = 2 on gnd, 0.1^2 / 2.5 = 4 on vdc, 0.1^2 / 10 = 1 on gate.
    """
    levels = {"v(vdc)": 3.0, "v(vac1)": 2.0, "v(vac2)": -1.0, "v(xdut.vac1__d)": 1.9, "v(xdut.vac2__d)": -1.2,
              "v(xdut.gnd__s)": 0.1, "v(xdut.vdc__s)": 2.9, "v(xdut.gn1)": 3.0, "v(xdut.gn1__g)": 2.9,
              "v(xdut.gn2)": 0.0, "i(vs1)": 0.05, "i(vq)": 1e-3}
    levels |= {name: 0.0 for name in DRAIN.values()}
    waves = {"time": TIME} | {name: np.full_like(TIME, value) for name, value in levels.items()}
    return waves | (changes or {})


def power_folder(tmp_path, waves, lines=SEGMENTS + WIRES, name="rectifier"):
    (tmp_path / "power.cir").write_text(BENCH)
    cells = [f".subckt {name} vac1 vac2 vdc vctl gnd", *lines, f".ends {name}"]
    (tmp_path / "cells.spice").write_text("\n".join(cells) + "\n")
    if waves is not None:
        synthetic.write_raw(tmp_path / "loss.raw", waves)
    return tmp_path


def run_loss(folder, *options):
    command = [sys.executable, str(ROOT / "study" / "wiring" / "loss.py"), str(folder), "--rl", "500", "--reuse", *options]
    done = subprocess.run(command, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return done.returncode, found, done.stderr


# wiring

def test_wire_power_by_net_group(tmp_path):
    code, found, error = run_loss(power_folder(tmp_path, steady()))
    assert code == 0, error
    assert found["wiring_vac_mw"] == pytest.approx(15.0, abs=1e-4)  # vac1 5 + vac2 10
    assert found["wiring_gnd_mw"] == pytest.approx(2.0, abs=1e-4)
    assert found["wiring_vdc_mw"] == pytest.approx(4.0, abs=1e-4)
    assert found["wiring_gate_mw"] == pytest.approx(1.0, abs=1e-4)
    groups = sum(found[f"wiring_{group}_mw"] for group in ("vac", "gnd", "vdc", "gate"))
    assert found["wiring_mw"] == pytest.approx(groups, abs=1e-3)


# channel

def test_channel_loss_takes_magnitudes(tmp_path):
    # mn2: v_ds = 0.4 sin and i_d = -0.05 sin, so 0.4 x 0.05 / 2 = 10 mW though their product is negative
    # mp1: |v_ds| = |2.0 - 2.9| = 0.9 and i_d = 20 mA sin, so 0.9 x 20 x 2 / pi = 11.459 mW
    waves = steady({"v(xdut.vac2__d)": 0.4 * SINE, DRAIN["mn2"]: -0.05 * SINE, DRAIN["mp1"]: 0.02 * SINE})
    code, found, error = run_loss(power_folder(tmp_path, waves))
    assert code == 0, error
    assert found["mn_mw"] == pytest.approx(10.0, abs=1e-4)
    assert found["mp_mw"] == pytest.approx(0.9 * 20 * 2 / np.pi, rel=1e-3)


# contacts

def test_contacts_use_the_rms_current(tmp_path):
    # mn1 100 mA peak: 0.1^2 / 2 x 0.5 ohm = 2.5 mW, mp2 steady 20 mA: 0.02^2 x 0.8 ohm = 0.32 mW
    waves = steady({DRAIN["mn1"]: 0.1 * SINE, DRAIN["mp2"]: np.full_like(TIME, -0.02)})
    code, found, error = run_loss(power_folder(tmp_path, waves), "--contacts", "0.5", "0.8")
    assert code == 0, error
    assert found["contacts_mw"] == pytest.approx(2.82, abs=1e-4)
    assert found["metal_vias_diffusion_mw"] == pytest.approx(22.0 - 2.82, abs=1e-4)


def test_contacts_are_left_out_unless_asked(tmp_path):
    code, found, _ = run_loss(power_folder(tmp_path, steady()))
    assert code == 0
    assert "contacts_mw" not in found and "metal_vias_diffusion_mw" not in found


# remainder

def test_drive_other_is_what_the_lines_leave(tmp_path):
    # mn1 |1.9 - 0.1| x 10 mA = 18 mW, mp1 |2.0 - 2.9| x 10 mA = 9 mW
    # 150 in - 18 out - 18 mn - 9 mp - 22 wiring - 3 control = 80 mW
    waves = steady({DRAIN["mn1"]: np.full_like(TIME, 0.01), DRAIN["mp1"]: np.full_like(TIME, -0.01)})
    code, found, error = run_loss(power_folder(tmp_path, waves))
    assert code == 0, error
    expected = {"input_mw": 150.0, "output_mw": 18.0, "mn_mw": 18.0, "mp_mw": 9.0, "wiring_mw": 22.0,
                "control_mw": 3.0, "drive_other_mw": 80.0}
    assert {name: found[name] for name in expected} == pytest.approx(expected, abs=1e-4)
    assert found["pce_pct"] == pytest.approx(12.0, abs=0.01)


def test_window_is_set_by_first_and_last(tmp_path):
    # input current 50 mA doubled over cycles 11 to 15 only: 300 mW there
    waves = steady({"i(vs1)": np.where((TIME > 10 * PERIOD) & (TIME < 15 * PERIOD), 0.1, 0.05)})
    folder = power_folder(tmp_path, waves)
    assert run_loss(folder)[1]["input_mw"] == pytest.approx(150.0, abs=1e-4)
    assert run_loss(folder, "--first", "12", "--last", "14")[1]["input_mw"] == pytest.approx(300.0, abs=1e-4)


# refused input

@pytest.mark.parametrize("lines, name, raw, message", [
    (SEGMENTS + WIRES, "rectifier", False, "no raw file"),
    (SEGMENTS + WIRES, "power_stage", True, "no subckt rectifier"),
    (SEGMENTS, "rectifier", True, "no wire resistor"),
    (SEGMENTS[:3] + WIRES, "rectifier", True, "no segment of mp2"),
], ids=["no_raw", "no_subckt", "no_wires", "no_mp2"])
def test_broken_folder_fails(tmp_path, lines, name, raw, message):
    code, found, error = run_loss(power_folder(tmp_path, steady() if raw else None, lines, name))
    assert code != 0 and not found
    assert message in error
