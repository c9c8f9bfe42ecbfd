import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "post"))

import wiring
from wiring import WiringError, figures

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
EXACT = 1e-9


def deck(*lines):
    return "\n".join(["* extracted rectifier", ".subckt rectifier vac1 vac2 vdc vctl gnd", *lines, ".ends rectifier", ""])


def nmos(name, drain, source, width=100, gate="gn1", extra=""):
    return f"{name} {drain} {gate} {source} gnd {NFET} ad=14 pd=100.28 as=14 ps=100.28 w={width} l=0.5 {extra}"


def pmos(name, drain, source, width=100, gate="vac2"):
    return f"{name} {drain} {gate} {source} vdc {PFET} w={width} l=0.5"


def run_script(tmp_path, text, *arguments):
    path = tmp_path / "rectifier.spice"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "post" / "wiring.py"), str(path), *arguments],
                          capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return done.returncode, found, done.stderr


# hand-worked networks

LADDER = [
    "R1 vac1 vac1__a1 1",
    "R2 vac1__a1 vac1__a2 1",
    "R3 vac1__a1 vac1__t1 2",
    "R4 vac1__a2 vac1__t2 2",
    nmos("X1", "vac1__t1", "gnd"),
]


@pytest.mark.parametrize("second, expected", [
    ("w=100", 2.25),  # 1 + 1 (1/2)^2 + 2 (1/2)^2 + 2 (1/2)^2
    ("w=50", 20 / 9),  # 1 + 1 (1/3)^2 + 2 (2/3)^2 + 2 (1/3)^2
    ("w=50 m=2", 2.25),
])
def test_ladder(second, expected):
    text = deck(*LADDER, f"X2 vac1__t2 gn1 gnd gnd {NFET} {second} l=0.5")
    found = figures(text, ["vac1"])
    assert found["vac1_nfet_gnd_ohm"] == pytest.approx(expected, rel=EXACT)
    assert found["vac1_nfet_gnd_short_ohm"] == pytest.approx(2.2, rel=EXACT)  # 1 + 2 || (1 + 2)
    assert found["worst_ohm"] == found["vac1_nfet_gnd_ohm"]


def test_star():
    text = deck(
        "R0 gnd gnd__centre 0.5",
        *(f"R{ohms} gnd__centre gnd__t{ohms} {ohms}" for ohms in (1, 2, 3)),
        *(nmos(f"X{ohms}", "vac1", f"gnd__t{ohms}") for ohms in (1, 2, 3)),
    )
    found = figures(text, ["gnd"])
    assert found["gnd_nfet_vac1_ohm"] == pytest.approx(7 / 6, rel=EXACT)  # 0.5 + (1 + 2 + 3) (1/3)^2
    assert found["gnd_nfet_vac1_short_ohm"] == pytest.approx(23 / 22, rel=EXACT)  # 0.5 + 1 || 2 || 3


def strap(net, squares, sheet, cuts, via):
    """A metal strap of squares in series from the pin, then cuts vias in parallel down to node NET__contact."""
    lines = [f"Rs1 {net} {net}__s1 {sheet}"]
    lines += [f"Rs{index + 1} {net}__s{index} {net}__s{index + 1} {sheet}" for index in range(1, squares)]
    lines += [f"Rv{index} {net}__s{squares} {net}__contact {via}" for index in range(cuts)]
    return lines


def test_metal1_strap_and_via_array():
    # metal1 20 um x 2 um at 0.145 ohm/sq, then 40 cuts of 15 ohm
    text = deck(*strap("vdc", 10, 0.145, 40, 15.0), pmos("X1", "vac1", "vdc__contact"))
    found = figures(text, ["vdc"])
    assert found["vdc_pfet_vac1_ohm"] == pytest.approx(1.825, rel=EXACT)  # 10 x 0.145 + 15 / 40
    assert found["vdc_pfet_vac1_short_ohm"] == pytest.approx(1.825, rel=EXACT)

    single = deck(*strap("vdc", 10, 0.145, 1, 15.0), pmos("X1", "vac1", "vdc__contact"))
    assert figures(single, ["vdc"])["vdc_pfet_vac1_ohm"] == pytest.approx(16.45, rel=EXACT)  # 1.45 + 15


def test_zero_ohm_resistors_merge_nodes():
    text = deck("R1 vac1 vac1__a 2", "R2 vac1__a vac1__b 0", "R3 vac1__b vac1__c 0", nmos("X1", "vac1__c", "gnd"))
    assert figures(text, ["vac1"])["vac1_nfet_gnd_ohm"] == pytest.approx(2.0, rel=EXACT)


def test_every_terminal_at_the_pin_fails():
    text = deck("R1 vac1 vac1__a 2", nmos("X1", "vac1", "gnd"), nmos("X2", "vac1", "gnd"))
    with pytest.raises(WiringError, match="every terminal of the group sits on the pin"):
        figures(text, ["vac1"])


def test_one_terminal_at_the_pin():
    # half the current through 2 ohm: P = 0.5^2 * 2; tied, the pin node is itself a terminal
    text = deck("R1 vac1 vac1__a 2", nmos("X1", "vac1", "gnd"), nmos("X2", "vac1__a", "gnd"))
    found = figures(text, ["vac1"])
    assert found["vac1_nfet_gnd_ohm"] == pytest.approx(0.5, rel=EXACT)
    assert found["vac1_nfet_gnd_short_ohm"] == 0.0


@pytest.mark.parametrize("seed", range(5))
def test_shorted_terminals_never_read_more(seed):
    random = np.random.default_rng(seed)
    side = 12
    lines = []
    for row in range(side):
        for column in range(side):
            here = f"gnd__n{row}_{column}"
            if column + 1 < side:
                lines.append(f"Rh{row}_{column} {here} gnd__n{row}_{column + 1} {random.uniform(0.01, 5):.6f}")
            if row + 1 < side:
                lines.append(f"Rv{row}_{column} {here} gnd__n{row + 1}_{column} {random.uniform(0.01, 5):.6f}")
    lines.append("R0 gnd gnd__n0_0 0.1")
    for index, at in enumerate(random.choice(side * side, 8, replace=False)):
        width = random.uniform(40, 200)
        lines.append(nmos(f"X{index}", "vac2", f"gnd__n{at // side}_{at % side}", width=f"{width:.3f}"))
    found = figures(deck(*lines), ["gnd"])
    assert 0 < found["gnd_nfet_vac2_short_ohm"] <= found["gnd_nfet_vac2_ohm"]


# groups and the worst figure

@pytest.mark.parametrize("nfet_ohms, pfet_ohms", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_the_larger_group_in_either_order(nfet_ohms, pfet_ohms):
    text = deck(
        f"R1 vac1 vac1__n {nfet_ohms}",
        f"R2 vac1 vac1__p {pfet_ohms}",
        nmos("X1", "vac1__n", "gnd"),
        pmos("X2", "vac1__p", "vdc"),
    )
    found = figures(text, ["vac1"])
    assert found["vac1_nfet_gnd_ohm"] == pytest.approx(nfet_ohms, rel=EXACT)
    assert found["vac1_pfet_vdc_ohm"] == pytest.approx(pfet_ohms, rel=EXACT)
    assert found["worst_ohm"] == pytest.approx(2.0, rel=EXACT)


def test_groups_split_by_model_and_far_net():
    text = deck(
        "R1 gnd gnd__a 1", "R2 gnd gnd__b 3",
        nmos("X1", "vac1", "gnd__a"),
        nmos("X2", "gnd__b", "vac2"),
    )
    found = figures(text, ["gnd"])
    assert found["gnd_nfet_vac1_ohm"] == pytest.approx(1.0, rel=EXACT)
    assert found["gnd_nfet_vac2_ohm"] == pytest.approx(3.0, rel=EXACT)
    assert found["worst_ohm"] == pytest.approx(3.0, rel=EXACT)


def test_narrow_device_draws_no_current():
    text = deck("R1 vac1 vac1__a 1", "R2 vac1__a vac1__b 5", nmos("X1", "vac1__a", "gnd"),
                nmos("X2", "vac1__b", "gnd", width=20), nmos("X3", "vac1__island", "gnd", width=20))
    assert figures(text, ["vac1"])["vac1_nfet_gnd_ohm"] == pytest.approx(1.0, rel=EXACT)
    with pytest.raises(WiringError, match="x3 terminal"):
        figures(text, ["vac1"], min_width=10)


def test_gate_and_body_terminals_are_ignored():
    text = deck("R1 vac1 vac1__a 1", "R2 vac1 vac1__gate 100", nmos("X1", "vac1__a", "gnd"),
                pmos("X2", "vac2", "vdc", gate="vac1__gate"), pmos("X3", "vac2", "vdc", gate="vac1__floating"),
                f"X4 vac2 gn2 gnd vac1__body {NFET} w=100 l=0.5")
    found = figures(text, ["vac1"])
    assert list(found) == ["vac1_nfet_gnd_ohm", "vac1_nfet_gnd_short_ohm", "worst_ohm"]
    assert found["vac1_nfet_gnd_ohm"] == pytest.approx(1.0, rel=EXACT)


def test_continuation_and_upper_case_keys():
    text = deck("R1 vac1 vac1__a 1", "R2 vac1 vac1__b 1",
                nmos("X1", "vac1__a", "gnd"), f"X2 vac1__b gn1 gnd gnd {NFET}", "+ W=50 L=0.5", "+ M=2")
    assert figures(text, ["vac1"])["vac1_nfet_gnd_ohm"] == pytest.approx(0.5, rel=EXACT)  # 1 (1/2)^2 + 1 (1/2)^2


@pytest.mark.parametrize("value, ohms", [("1.5k", 1500.0), ("2m", 2e-3), ("3u", 3e-6), ("4meg", 4e6), ("1e3", 1e3), ("0.25", 0.25)])
def test_values_with_suffixes(value, ohms):
    text = deck(f"R1 vac1 vac1__a {value}", nmos("X1", "vac1__a", "gnd"))
    assert figures(text, ["vac1"])["vac1_nfet_gnd_ohm"] == pytest.approx(ohms, rel=EXACT)


def test_width_in_metres():
    text = deck("R1 vac1 vac1__a 1", "R2 vac1 vac1__b 1", nmos("X1", "vac1__a", "gnd", width="100u"),
                nmos("X2", "vac1__b", "gnd", width="30e-6"))
    assert figures(text, ["vac1"])["vac1_nfet_gnd_ohm"] == pytest.approx(1.0, rel=EXACT)


# sense taps

@pytest.mark.parametrize("tap, expected", [
    ("gnd__s4", 0.0),
    ("gnd__s2", 0.5),  # two segments of 0.25 between tap and contacts
    ("gnd__s1", 0.75),
])
def test_sense_tap_along_a_strap(tap, expected):
    text = deck(
        *strap("gnd", 4, 0.25, 1, 0),
        nmos("X1", "vac1", "gnd__contact"),
        f"X2 xdiode1_inject_on__d xdiode1_inject_on__g {tap} gnd {NFET} w=4 l=0.5",
        f"X3 xdiode1_out xdiode1_inject_on vac1 gnd {NFET} w=4 l=0.5",
    )
    found = figures(text, ["gnd"], senses=["kelvin1:gnd:xdiode1_inject_on:gnd_nfet_vac1"])
    assert found["gnd_nfet_vac1_ohm"] == pytest.approx(1.0, rel=EXACT)
    assert found["kelvin1"] == pytest.approx(expected, rel=EXACT, abs=1e-12)
    assert found["worst_sense_ohm"] == found["kelvin1"]


def test_sense_against_the_mean_of_the_fingers():
    text = deck(
        "R1 gnd gnd__a 1", "R2 gnd gnd__b 3",
        nmos("X1", "vac1", "gnd__a"), nmos("X2", "vac1", "gnd__b"),
        f"X3 xdiode1_inject_on xdiode1_inject_on gnd gnd {NFET} w=4 l=0.5",
    )
    found = figures(text, ["gnd"], senses=["kelvin1:gnd:xdiode1_inject_on:gnd_nfet_vac1"])
    assert found["kelvin1"] == pytest.approx(1.0, rel=EXACT)  # tap at the pin, fingers at 0.5 and 1.5 V per ampere


def test_sense_by_reference_of_a_side():
    # each side's reference is the diode-connected device whose gate also gates a device on its vac;
    # side 1 taps the strap half way (0.5), side 2 at the contacts (0)
    text = deck(
        *strap("gnd", 4, 0.25, 1, 0),
        nmos("X1", "vac1", "gnd__contact"),
        f"X2 a_1_1# a_1_1# gnd__s2 gnd {NFET} w=4 l=0.5",
        f"X3 a_5_5# a_1_1# vac1 gnd {NFET} w=4 l=0.5",
        f"X4 a_2_2# a_2_2# gnd__s4 gnd {NFET} w=4 l=0.5",
        f"X5 a_6_6# a_2_2# vac2 gnd {NFET} w=4 l=0.5",
    )
    one = figures(text, ["gnd"], senses=["kelvin1:gnd:@vac1:gnd_nfet_vac1"])
    two = figures(text, ["gnd"], senses=["kelvin2:gnd:@vac2:gnd_nfet_vac1"])
    assert one["kelvin1"] == pytest.approx(0.5, rel=EXACT)
    assert two["kelvin2"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("tap, expected", [("gnd__s2", 0.5), ("gnd__s4", 0.0)])
@pytest.mark.parametrize("diode", ["a_1_1# a_1_1# a_3_3#", "a_3_3# a_1_1# a_1_1#"])
def test_sense_by_reference_through_its_switch(tap, expected, diode):
    # the reference diode returns to gnd through a node a_3_3# and a switch; its sense is the switch's
    # end, whichever end of the diode Magic lists as its source
    text = deck(
        *strap("gnd", 4, 0.25, 1, 0),
        nmos("X1", "vac1", "gnd__contact"),
        f"X2 {diode} gnd {NFET} w=4 l=0.5",
        f"X3 a_5_5# a_1_1# vac1 gnd {NFET} w=4 l=0.5",
        f"X4 a_3_3# a_7_7# {tap} gnd {NFET} w=8 l=0.5",
    )
    found = figures(text, ["gnd"], senses=["kelvin1:gnd:@vac1:gnd_nfet_vac1"])
    assert found["kelvin1"] == pytest.approx(expected, rel=EXACT, abs=1e-12)


def test_sense_by_reference_whose_return_misses_the_net_fails():
    text = deck("R1 gnd gnd__a 1", nmos("X1", "vac1", "gnd__a"),
                f"X2 a_1_1# a_1_1# a_3_3# gnd {NFET} w=4 l=0.5", f"X3 a_5_5# a_1_1# vac1 gnd {NFET} w=4 l=0.5",
                f"X4 a_3_3# a_7_7# a_8_8# gnd {NFET} w=8 l=0.5")
    with pytest.raises(WiringError, match="no device gated"):
        figures(text, ["gnd"], senses=["kelvin1:gnd:@vac1:gnd_nfet_vac1"])


def test_sense_by_reference_needs_a_diode():
    text = deck("R1 gnd gnd__a 1", nmos("X1", "vac1", "gnd__a"),
                f"X2 a_5_5# a_1_1# vac1 gnd {NFET} w=4 l=0.5", f"X3 a_1_1# a_9_9# gnd gnd {NFET} w=4 l=0.5")
    with pytest.raises(WiringError, match="no device gated"):
        figures(text, ["gnd"], senses=["kelvin1:gnd:@vac1:gnd_nfet_vac1"])


@pytest.mark.parametrize("spec, message", [
    ("kelvin1:gnd:xdiode2_inject_on:gnd_nfet_vac1", "no device gated"),
    ("kelvin1:gnd:xdiode1_inject_on:gnd_nfet_vac2", "no group"),
    ("kelvin1:vdc:xdiode1_inject_on:gnd_nfet_vac1", "not among the nets"),
    ("kelvin1:gnd:xdiode1_inject_on", "NAME:NET:GATE_NET:GROUP"),
    ("gnd_nfet_vac1_ohm:gnd:xdiode1_inject_on:gnd_nfet_vac1", "taken"),
])
def test_bad_sense_specs_fail(spec, message):
    text = deck("R1 gnd gnd__a 1", nmos("X1", "vac1", "gnd__a"),
                f"X2 xdiode1_inject_on xdiode1_inject_on gnd gnd {NFET} w=4 l=0.5")
    with pytest.raises(WiringError, match=message):
        figures(text, ["gnd"], senses=[spec])


def test_sense_tap_off_the_pin_fails():
    text = deck("R1 gnd gnd__a 1", nmos("X1", "vac1", "gnd__a"),
                f"X2 xdiode1_inject_on xdiode1_inject_on gnd__island gnd {NFET} w=4 l=0.5")
    with pytest.raises(WiringError, match="sense kelvin1 at gnd__island"):
        figures(text, ["gnd"], senses=["kelvin1:gnd:xdiode1_inject_on:gnd_nfet_vac1"])


# failures

def test_net_without_resistor_fails():
    text = deck("R1 vac1 vac1__a 1", nmos("X1", "vac1__a", "gnd"), nmos("X2", "vac2", "gnd"))
    with pytest.raises(WiringError, match="net vac2 carries no resistor"):
        figures(text, ["vac1", "vac2"])


def test_net_with_only_zero_ohm_resistors_fails():
    text = deck("R1 vac1 vac1__a 0", nmos("X1", "vac1__a", "gnd"))
    with pytest.raises(WiringError, match="carries no resistor"):
        figures(text, ["vac1"])


def test_terminal_not_joined_to_the_pin_fails():
    text = deck("R1 vac1 vac1__a 1", "R2 vac1__b vac1__c 1", nmos("X1", "vac1__a", "gnd"), nmos("X2", "vac1__c", "gnd"))
    with pytest.raises(WiringError, match="x2 terminal at vac1__c has no resistor path"):
        figures(text, ["vac1"])


def test_resistor_between_two_nets_fails():
    text = deck("R1 vac1 vac1__a 1", "R2 vac1__a vdc__b 1", nmos("X1", "vac1__a", "gnd"))
    with pytest.raises(WiringError, match="line 4: resistor r2 joins net vac1 to net vdc"):
        figures(text, ["vac1"])


def test_net_without_a_wide_device_fails():
    text = deck("R1 vac1 vac1__a 1", nmos("X1", "vac1__a", "gnd", width=20))
    with pytest.raises(WiringError, match="no drain or source"):
        figures(text, ["vac1"])


def test_pin_off_the_resistors_fails():
    text = deck("R1 vac1__a vac1__b 1", nmos("X1", "vac1__a", "gnd"))
    with pytest.raises(WiringError, match="pin node vac1"):
        figures(text, ["vac1"])


@pytest.mark.parametrize("line", [
    "R5 vac1__a vac1__b",
    "R5 vac1__a vac1__b 1.2.3",
    "R5 vac1__a vac1__b abc",
    "R5 vac1__a vac1__b -1",
    "C5 vac1__a gnd 1x",
    "Q5 vac1__a gn1 gnd npn",
    f"X5 vac1__t gn1 gnd {NFET} w=100 l=0.5",
    f"X5 vac1__t gn1 gnd gnd {NFET} w=1OO l=0.5",
    f"X5 vac1__t gn1 gnd gnd {NFET} l=0.5",
    f"X5 vac1__t gn1 gnd gnd {NFET} w = 100",
    ".include other.spice",
    ".subckt rectifier vac1 vac2 vdc vctl gnd",
])
def test_garbled_line_fails_naming_it(line):
    text = deck(line, "R1 vac1 vac1__a 1", nmos("X1", "vac1__a", "gnd"))
    with pytest.raises(WiringError, match="line 3: "):
        figures(text, ["vac1"])


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no subckt rectifier"),
    (".subckt rectifier vac1 gnd\nR1 vac1 vac1__a 1\n", "no .ends"),
    (".subckt inverter a y\n.ends\n", "line 1"),
    ("R1 vac1 vac1__a 1\n", "line 1: a statement outside the subckt"),
    ("+ w=100\n", "line 1: a continuation"),
])
def test_broken_decks_fail(text, message):
    with pytest.raises(WiringError, match=message):
        figures(text, ["vac1"])


def test_other_instances_are_read_and_skipped():
    text = deck("R1 vac1 vac1__a 1", nmos("X1", "vac1__a", "gnd"),
                "X2 xbias_z gnd__t14 sky130_fd_pr__cap_mim_m3_1 l=40 w=40",
                "X3 gnd__t94 xbias_x gnd__t93 sky130_fd_pr__res_xhigh_po_0p35 l=50",
                "C1 vac1__a gnd 1.2e-15")
    assert figures(text, ["vac1"])["worst_ohm"] == pytest.approx(1.0, rel=EXACT)


def test_piece_rule():
    assert wiring.net_of("vac1__label2xt90") == "vac1"
    assert wiring.net_of("xdiode1_inject_on__a_910_50132t1") == "xdiode1_inject_on"
    assert wiring.net_of("gn2") == "gn2"
    assert wiring.kind(NFET) == "nfet"
    assert wiring.kind("sky130_fd_pr__special_nfet_latch") == "nfet"
    assert wiring.kind("sky130_fd_pr__cap_mim_m3_1") == "cap"


# command line

def test_command_line_prints_every_figure(tmp_path):
    text = deck(
        "R1 vac1 vac1__n 1", "R2 vac1 vac1__p 2", "R3 vdc vdc__a 3", "R4 gnd gnd__a 0.5",
        nmos("X1", "vac1__n", "gnd__a"), pmos("X2", "vac1__p", "vdc__a"),
        f"X3 xdiode1_inject_on xdiode1_inject_on gnd gnd {NFET} w=4 l=0.5",
    )
    code, found, error = run_script(tmp_path, text, "--net", "vac1", "--net", "vdc", "--net", "gnd",
                                     "--sense", "kelvin1:gnd:xdiode1_inject_on:gnd_nfet_vac1")
    assert code == 0, error
    assert list(found) == ["vac1_nfet_gnd_ohm", "vac1_nfet_gnd_short_ohm", "vac1_pfet_vdc_ohm", "vac1_pfet_vdc_short_ohm",
                           "vdc_pfet_vac1_ohm", "vdc_pfet_vac1_short_ohm", "gnd_nfet_vac1_ohm", "gnd_nfet_vac1_short_ohm",
                           "kelvin1", "worst_ohm", "worst_sense_ohm"]
    assert found["worst_ohm"] == pytest.approx(3.0)
    assert found["worst_sense_ohm"] == pytest.approx(0.5)


def test_command_line_prints_nothing_when_a_net_fails(tmp_path):
    text = deck("R1 vac1 vac1__a 1", nmos("X1", "vac1__a", "gnd"), nmos("X2", "vac2", "gnd"))
    code, found, error = run_script(tmp_path, text, "--net", "vac1", "--net", "vac2")
    assert code != 0 and not found
    assert "net vac2 carries no resistor" in error


def test_command_line_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "post" / "wiring.py"), str(tmp_path / "none.spice"), "--net", "vac1"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout
    assert "none.spice" in done.stderr


def test_command_line_garbled_file_fails(tmp_path):
    code, found, error = run_script(tmp_path, deck("R1 vac1 vac1__a 1k5"), "--net", "vac1")
    assert code != 0 and not found
    assert "line 3" in error


# nets that must carry resistance though they get no figure

def test_carrier_with_a_resistor_passes():
    text = deck(*LADDER, "R9 gn1 gn1__a1 3", nmos("X2", "vac1__t2", "gnd"))
    assert figures(text, ["vac1"], carriers=["gn1"])["vac1_nfet_gnd_ohm"] > 0


@pytest.mark.parametrize("extra", [[], ["R9 gn1 gn1__a1 0"]])
def test_carrier_without_a_resistor_fails(extra):
    text = deck(*LADDER, *extra, nmos("X2", "vac1__t2", "gnd"))
    with pytest.raises(WiringError, match="net gn1 carries no resistor"):
        figures(text, ["vac1"], carriers=["gn1"])


def test_command_line_carrier_without_a_resistor_fails(tmp_path):
    code, found, error = run_script(tmp_path, deck(*LADDER, nmos("X2", "vac1__t2", "gnd")),
                                    "--net", "vac1", "--carries", "gn2")
    assert code == 1 and not found and "gn2 carries no resistor" in error
