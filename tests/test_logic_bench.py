import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1e9 / 13.56e6
# the bench's gate pulses: 5 ns start, 1 ns edges, 13 ns high, so vdc/2 is crossed at 5.5 ns rising and 19.5 ns falling
RISE, FALL = 5.5, 19.5


def ramp(points, time, low, high):
    points += [(time - 0.05, low), (time + 0.05, high)]


def stand_in(block=30.0, block_delay=0.8, hold_delay=4.0, gap=3.0, sample_end=0.5):
    """A logic subcircuit whose phases are sources timed from the bench's gate, in ns."""
    block_points, hold_points, sample_points = [(0, 0)], [(0, 0)], [(0, 1)]
    ramp(sample_points, RISE + sample_end, 1, 0)
    for cycle in range(4):
        fall = FALL + cycle * PERIOD
        ramp(block_points, fall + block_delay, 0, 1)
        ramp(block_points, fall + block_delay + block, 1, 0)
        ramp(hold_points, fall + hold_delay, 0, 1)
        ramp(hold_points, fall + block_delay + block, 1, 0)
        ramp(sample_points, fall + block_delay + block + gap, 0, 1)
        ramp(sample_points, RISE + (cycle + 1) * PERIOD + sample_end, 1, 0)

    def pwl(points):
        return "pwl(" + " ".join(f"{time:.4f}n {{{value}*vdd}}" for time, value in points) + ")"

    return "\n".join([".subckt logic gn out vbp vctl gnd s_block s_hold s_on_sample s_off s_on",
                      f"vblock s_block gnd {pwl(block_points)}", f"vhold s_hold gnd {pwl(hold_points)}",
                      f"vsample s_on_sample gnd {pwl(sample_points)}",
                      "rout out gnd 1k", "roff s_off gnd 1k", "ron s_on gnd 1k", ".ends logic", ""])


def run_bench(tmp_path, netlist_text, vdd=3.0, netlist=True):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd={vdd}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist_text)
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(vdd), "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells) if netlist else ""}
    done = subprocess.run(["tclsh", "benches/logic.tcl"], cwd=ROOT, env=os.environ | settings,
                          capture_output=True, text=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def test_figures_of_known_phases(tmp_path):
    done, figures = run_bench(tmp_path, stand_in())
    assert done.returncode == 0, done.stderr
    expected = {"block_ns": 30.0, "block_delay_ns": 0.8, "hold_delay_ns": 4.0, "hold_ns": 26.8,
                "hold_gap_ns": 3.0, "sample_end_ns": 0.5}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.02), name
    # the stand-in holds the output with 1 kohm against the bench's 100 kohm
    assert figures["out_low_v"] == pytest.approx(3.0 / 101, rel=0.01)


@pytest.mark.parametrize("hold_delay, passes", [(0.05, True), (-0.05, False)])
def test_hold_just_after_and_just_before_the_gate_fall(tmp_path, hold_delay, passes):
    done, figures = run_bench(tmp_path, stand_in(hold_delay=hold_delay))
    assert (done.returncode == 0) is passes, done.stderr
    if passes:
        assert figures["hold_delay_ns"] == pytest.approx(hold_delay, abs=0.02)
    else:
        assert "is not within the cycle" in done.stderr and not figures


def test_missing_netlist_fails(tmp_path):
    done, figures = run_bench(tmp_path, stand_in(), netlist=False)
    assert done.returncode != 0 and not figures
    assert "SIGNOFF_NETLIST" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    done, figures = run_bench(tmp_path, (ROOT / "tests" / "cases" / "garbled_raw.txt").read_text())
    assert done.returncode != 0 and not figures
