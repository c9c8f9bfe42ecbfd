import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tests")]

import synthetic

RTL = ROOT / "rtl"
DESIGN = ["fall_delay.v", "adiode_logic.v"]
TESTBENCH = "adiode_logic_tb.v"
FAULT = ROOT / "tests" / "faults" / "rtl_no_oneshot.patch"
STUDY = ROOT / "study" / "logic"
CASES = 9


class BuildError(Exception):
    pass


def tool(name, path):
    found = shutil.which(name, path=path)
    if found is None:
        raise BuildError(f"{name} is not on the path")
    return found


def simulate(folder, sources, top="adiode_logic_tb", parameters=None, path=None):
    """Compile sources with iverilog and run them with vvp in folder, as (return code, output).

    A missing tool or a compile error raises BuildError, so a testbench that can't run never passes.
    """
    path = os.environ.get("PATH", "") if path is None else path
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    compiled = subprocess.run([tool("iverilog", path), "-g2012", "-s", top, "-o", "sim.vvp", *overrides,
                               *[str(source) for source in sources]], cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BuildError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    done = subprocess.run([tool("vvp", path), "-n", "sim.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def copy_rtl(folder):
    target = folder / "rtl"
    shutil.copytree(RTL, target)
    return target


def passed(code, output):
    return code == 0 and "FATAL" not in output and f"adiode_logic_tb: {CASES} cases passed" in output


# testbench

def test_testbench_passes(tmp_path):
    code, output = simulate(tmp_path, [RTL / name for name in DESIGN + [TESTBENCH]])
    assert passed(code, output), output
    for case in range(1, CASES + 1):
        assert f"case {case}," in output


def test_removed_one_shot_fails_the_testbench(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    rtl = copy_rtl(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, output = simulate(tmp_path, [rtl / name for name in DESIGN + [TESTBENCH]])
    assert code != 0
    assert "inside S_block" in output


@pytest.mark.parametrize("block, good", [(14.5, False), (15.5, True), (49.5, True), (50.5, False)])
def test_block_window(tmp_path, block, good):
    code, output = simulate(tmp_path, [RTL / name for name in DESIGN + [TESTBENCH]], parameters={"T_BLOCK": block})
    assert passed(code, output) == good, output
    if not good:
        assert "outside 15.0 ns to 50.0 ns" in output


@pytest.mark.parametrize("block", [29.5, 30.5])
def test_block_width_off_by_half_a_nanosecond_fails(tmp_path, block):
    code, output = simulate(tmp_path, [RTL / name for name in DESIGN + [TESTBENCH]], parameters={"DUT_BLOCK": block})
    assert code != 0
    assert "not T_BLOCK" in output


@pytest.mark.parametrize("gap, good", [(2.5, False), (3.5, True)])
def test_non_overlap_gap(tmp_path, gap, good):
    code, output = simulate(tmp_path, [RTL / name for name in DESIGN + [TESTBENCH]], parameters={"DUT_GAP": gap})
    assert passed(code, output) == good, output
    if not good:
        assert "less than T_GAP" in output


def test_gate_waveform_of_the_logic_bench(tmp_path):
    """The Verilog on the gate pulses of benches/logic.tcl prints the figures that bench prints."""
    code, output = simulate(tmp_path, [RTL / name for name in DESIGN + ["adiode_logic_wave_tb.v"]],
                            top="adiode_logic_wave_tb")
    assert code == 0, output
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    expected = {"block_ns": 30.0, "block_delay_ns": 0.0, "hold_delay_ns": 3.0, "hold_ns": 24.0,
                "hold_end_ns": 3.0, "hold_gap_ns": 3.0, "sample_end_ns": 0.0}
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, abs=0.002), name


WRAPPER = """`timescale 1ns/1ps
module top;
    parameter real T_BLOCK = 30.0;
    parameter real T_GAP = 3.0;
    wire gate_in, s_block, s_hold, s_off_sample, s_on_sample, s_off, s_on;
    adiode_logic #(.T_BLOCK(T_BLOCK), .T_GAP(T_GAP)) dut (1'b0, 1'b0, gate_in, s_block, s_hold, s_off_sample,
                                                         s_on_sample, s_off, s_on);
    initial #1 $display("elaborated");
endmodule
"""


@pytest.mark.parametrize("block, gap, good", [(6.0, 3.0, False), (6.5, 3.0, True), (30.0, 0.0, False), (30.0, 0.5, True)])
def test_parameter_rules(tmp_path, block, gap, good):
    wrapper = tmp_path / "top.v"
    wrapper.write_text(WRAPPER)
    code, output = simulate(tmp_path, [*[RTL / name for name in DESIGN], wrapper], top="top",
                            parameters={"T_BLOCK": block, "T_GAP": gap})
    assert (code == 0 and "elaborated" in output) == good, output


# inputs that can't run

def test_missing_iverilog_fails(tmp_path):
    with pytest.raises(BuildError, match="iverilog is not on the path"):
        simulate(tmp_path, [RTL / name for name in DESIGN + [TESTBENCH]], path=str(tmp_path))


def test_garbled_source_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    text = (rtl / "adiode_logic.v").read_text()
    (rtl / "adiode_logic.v").write_text(text[: len(text) // 2])
    with pytest.raises(BuildError, match="iverilog failed"):
        simulate(tmp_path, [rtl / name for name in DESIGN + [TESTBENCH]])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BuildError, match="iverilog failed"):
        simulate(tmp_path, [RTL / "adiode_logic.v", RTL / TESTBENCH])


# the same logic under Verilator, as d_cosim builds it

def test_verilator_lint(tmp_path):
    sources = [STUDY / "rectifier_logic.v", *[RTL / name for name in DESIGN]]
    done = subprocess.run([tool("verilator", os.environ.get("PATH", "")), "--lint-only", "--timing",
                           *[str(source) for source in sources]], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stderr


# pulse count of the loop study

def run_pulses(raw, first=21, last=30):
    done = subprocess.run([sys.executable, str(STUDY / "pulses.py"), str(raw), "--first", str(first), "--last", str(last)],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures, done.stderr


def extra_pulse(waves, name, at):
    time = waves["time"]
    waves[name] = np.where((time > at * synthetic.PERIOD) & (time < (at + 0.02) * synthetic.PERIOD), 3.0, waves[name])


def test_pulses_one_per_cycle(tmp_path):
    code, figures, error = run_pulses(synthetic.write_raw(tmp_path / "run.raw", synthetic.rectifier()))
    assert code == 0, error
    assert figures["pulses_max"] == "1"


@pytest.mark.parametrize("first, second", [("v(xdut.gn1)", "v(xdut.gn2)"), ("v(xdut.gn2)", "v(xdut.gn1)")])
def test_pulses_worst_side_in_both_orders(tmp_path, first, second):
    waves = synthetic.rectifier()
    extra_pulse(waves, first, 24.9)
    extra_pulse(waves, first, 24.95)
    extra_pulse(waves, second, 26.9)
    code, figures, error = run_pulses(synthetic.write_raw(tmp_path / "run.raw", waves))
    assert code == 0, error
    assert figures["pulses_max"] == "3"


@pytest.mark.parametrize("at, count", [(20.01, 2), (19.99, 1), (29.97, 2)])
def test_pulses_window_edges(tmp_path, at, count):
    waves = synthetic.rectifier()
    extra_pulse(waves, "v(xdut.gn1)", at)
    code, figures, error = run_pulses(synthetic.write_raw(tmp_path / "run.raw", waves))
    assert code == 0, error
    assert figures["pulses_max"] == str(count)


def test_pulses_missing_pulse_reads_zero(tmp_path):
    waves = synthetic.rectifier()
    time = waves["time"]
    waves["v(xdut.gn2)"] = np.where((time > 24.1 * synthetic.PERIOD) & (time < 24.45 * synthetic.PERIOD), 0.0,
                                    waves["v(xdut.gn2)"])
    code, figures, error = run_pulses(synthetic.write_raw(tmp_path / "run.raw", waves))
    assert code == 0, error
    assert figures["pulses_max"] == "0"


def test_pulses_short_run_fails(tmp_path):
    code, figures, error = run_pulses(synthetic.write_raw(tmp_path / "run.raw", synthetic.rectifier()), 22, 31)
    assert code != 0 and "pulses_max" not in figures
    assert "before cycle 31" in error


def test_pulses_bad_inputs_fail(tmp_path):
    waves = synthetic.rectifier()
    del waves["v(xdut.gn2)"]
    short = synthetic.write_raw(tmp_path / "short.raw", waves)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Variables: 2\n\x00\x01")
    for raw, message in [(short, "no vector v(xdut.gn2)"), (garbled, "raw file"), (tmp_path / "none.raw", "no raw file")]:
        code, figures, error = run_pulses(raw)
        assert code != 0 and "pulses_max" not in figures
        assert message in error
    code, figures, error = run_pulses(synthetic.write_raw(tmp_path / "run.raw", synthetic.rectifier()), 30, 21)
    assert code != 0 and "not a range" in error


# driver arguments

@pytest.mark.parametrize("arguments, message", [(["-cycles", "11"], "at least 12"), (["-cycles", "twelve"], "at least 12"),
                                                (["-ioff", "0"], "above 0 A"), (["-ioff", "lots"], "above 0 A"),
                                                (["-cycles"], "usage"), (["-colour", "red"], "usage")])
def test_driver_refuses_bad_arguments(tmp_path, arguments, message):
    done = subprocess.run([tool("tclsh", os.environ.get("PATH", "")), str(STUDY / "oneshot.tcl"), "-out", str(tmp_path),
                           *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("pdk", ["", "nokit"])
def test_driver_refuses_a_missing_kit(tmp_path, pdk):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / pdk) if pdk else "")
    done = subprocess.run([tool("tclsh", os.environ.get("PATH", "")), str(STUDY / "oneshot.tcl"), "-out", str(tmp_path / "run")],
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode != 0
    assert "PDK_ROOT does not hold" in done.stderr
    assert not (tmp_path / "run").exists()
