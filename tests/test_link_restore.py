"""The restore cards of benches/link.tcl: the bias line and the bias's inner nets held by .ic where the
state has them, the line steered by .nodeset where it has none of them, and a state with some of them or a
garbled one refused; and its regulated primary with and without the damping term."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STATE = {"amp_v": "0.56", "phase_deg": "10", "vdc_v": "2.9", "vac1_v": "2.4", "vac2_v": "2.4", "vc1_v": "-19",
         "il1_a": "0.01", "il2_a": "-0.15", "vbp_v": "1.6", "bias_x_v": "0.93", "bias_y_v": "0.86", "bias_z_v": "0.87"}


LABELLED = ".subckt rectifier vac1 vac2 vdc vctl gnd\nR1 bias_x bias_y 1k\nR2 bias_z gnd 1k\n.ends\n"


def restored(tmp_path, state, title="* rectifier, extracted by the project", body=LABELLED):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(title + "\n" + body)
    pairs = " ".join(f"{key} {{{value}}}" for key, value in state.items())
    script = tmp_path / "restore.tcl"
    script.write_text(f"source {ROOT / 'benches' / 'link.tcl'}\n"
                      f"puts [lindex [link::restored [dict create {pairs}]] 1]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)})


def test_extracted_state_holds_the_bias_and_its_inner_nets(tmp_path):
    done = restored(tmp_path, STATE)
    assert done.returncode == 0, done.stderr
    assert ".ic v(xdut.vbp)=1.6 v(xdut.bias_x)=0.93 v(xdut.bias_y)=0.86 v(xdut.bias_z)=0.87" in done.stdout
    assert ".nodeset" not in done.stdout


def test_signoffs_extraction_names_the_inner_nets_after_the_schematic(tmp_path):
    body = LABELLED.replace("bias_", "xbias_")
    done = restored(tmp_path, STATE, "* rectifier, extracted by Magic", body)
    assert done.returncode == 0, done.stderr
    assert ".ic v(xdut.vbp)=1.6 v(xdut.xbias_x)=0.93 v(xdut.xbias_y)=0.86 v(xdut.xbias_z)=0.87" in done.stdout


@pytest.mark.parametrize("body", ["", LABELLED.replace("R2 bias_z", "R2 bias_zz"),
                                  LABELLED.replace("R2 bias_z", "R2 xbias_z")])
def test_extracted_netlist_without_all_three_inner_nets_fails(tmp_path, body):
    done = restored(tmp_path, STATE, body=body)
    assert done.returncode != 0
    assert "names neither bias_x, bias_y and bias_z nor xbias_x" in done.stderr


def test_schematic_state_names_the_nets_of_xbias(tmp_path):
    done = restored(tmp_path, STATE, "* rectifier")
    assert done.returncode == 0, done.stderr
    assert ".ic v(xdut.vbp)=1.6 v(xdut.xbias.x)=0.93 v(xdut.xbias.y)=0.86 v(xdut.xbias.z)=0.87" in done.stdout


def test_state_without_the_inner_nets_is_steered_by_the_bias_line(tmp_path):
    state = {key: value for key, value in STATE.items() if not key.startswith("bias_")}
    done = restored(tmp_path, state)
    assert done.returncode == 0, done.stderr
    assert ".nodeset v(xdut.vbp)=1.6" in done.stdout
    assert "xdut.bias_" not in done.stdout


@pytest.mark.parametrize("change, message", [
    ({"bias_y_v": None}, "only some of the bias's inner nets"),
    ({"bias_z_v": "0.87x"}, "bias_z_v is not a number"),
    ({"vbp_v": None}, "no number for vbp_v"),
])
def test_partial_or_garbled_bias_is_refused(tmp_path, change, message):
    state = dict(STATE)
    for key, value in change.items():
        if value is None:
            del state[key]
        else:
            state[key] = value
    done = restored(tmp_path, state)
    assert done.returncode != 0
    assert message in done.stderr


def regulated(tmp_path, *arguments):
    script = tmp_path / "regulated.tcl"
    script.write_text(f"source {ROOT / 'benches' / 'link.tcl'}\nputs [link::regulated {' '.join(arguments)}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def test_regulated_primary_without_damping_names_no_filter_node(tmp_path):
    done = regulated(tmp_path, "3.0", "5e4", "1e-5", "10")
    assert done.returncode == 0, done.stderr
    assert "bp p0 0 v = max(v(amp), 0) * sin(" in done.stdout
    assert "rgdv" not in done.stdout and "rgf" not in done.stdout


def test_regulated_primary_with_damping_filters_vdc_through_four_poles(tmp_path):
    done = regulated(tmp_path, "3.0", "2e4", "1e-5", "10", "1e-7")
    assert done.returncode == 0, done.stderr
    assert "v(amp) - (time < 1e-5 ? 1e-7 * v(rgdv) : 0)" in done.stdout
    assert sum(line.startswith("crgf") for line in done.stdout.splitlines()) == 4
    assert "brgd rgdv 0 v = ddt(v(rgvf))" in done.stdout


def test_bias_arguments_follow_the_netlist(tmp_path):
    for title, names in [("* rectifier, extracted by the project", ("xdut.bias_x", "xdut.bias_y", "xdut.bias_z")),
                         ("* rectifier", ("xdut.xbias.x", "xdut.xbias.y", "xdut.xbias.z"))]:
        netlist = tmp_path / "netlist.spice"
        netlist.write_text(title + "\n" + LABELLED)
        script = tmp_path / "args.tcl"
        script.write_text(f"source {ROOT / 'benches' / 'link.tcl'}\nputs [link::bias_args]\n")
        done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_NETLIST": str(netlist)})
        assert done.returncode == 0, done.stderr
        assert done.stdout.split() == [word for column, name in zip(("bias_x_v", "bias_y_v", "bias_z_v"), names)
                                       for word in ("--bias", f"{column}={name}")]


def next_target(tmp_path, *arguments):
    script = tmp_path / "target.tcl"
    script.write_text(f"source {ROOT / 'benches' / 'link.tcl'}\nputs [link::next_target {' '.join(arguments)}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


@pytest.mark.parametrize("target, mean, expected", [
    ("3.3", "3.3025", 3.2975),      # ended high: aim as far low
    ("3.3", "3.2975", 3.3025),      # ended low: aim as far high
    ("3.2975", "3.3010", 3.2965),   # a second correction adds to the first
    ("3.3", "3.3199", 3.2801),      # just inside the limit
    ("3.3", "3.3201", 3.28),        # just past it: held at the limit
    ("3.3", "3.2799", 3.32),
    ("3.3", "3.2801", 3.3199),
    ("3.3", "3.2", 3.32),
])
def test_regulated_set_point_moves_against_the_last_miss(tmp_path, target, mean, expected):
    done = next_target(tmp_path, target, mean, "3.3", "0.02")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("mean", ["", "3.3x", "nan"])
def test_regulated_set_point_refuses_a_garbled_mean(tmp_path, mean):
    done = next_target(tmp_path, "3.3", f"{{{mean}}}", "3.3", "0.02")
    assert done.returncode != 0
    assert "is not a number" in done.stderr
