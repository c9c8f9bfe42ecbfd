import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "post"))

import reduce
from reduce import ReduceError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
EXACT = 1e-9


def deck(*lines):
    return "\n".join(["* extracted rectifier", ".subckt rectifier vac1 vac2 vdc vctl gnd", *lines, ".ends rectifier", ""])


def nmos(name, drain, source="gnd", width=50, gate="gn1", extra=""):
    return f"{name} {drain} {gate} {source} gnd {NFET} ad=7 pd=50.28 as=7 ps=50.28 w={width} l=0.5 {extra}".rstrip()


def reduced(text, nets, tolerance=0.25):
    return reduce.reduce(reduce.parse(text), nets, tolerance, min_width=40)


def conductances(resistors):
    total = defaultdict(float)
    for a, b, ohms in resistors:
        total[frozenset((a, b))] += 1 / ohms
    return total


def resistance(resistors, first, second):
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    at = {node: index for index, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        laplacian[[at[a], at[b]], [at[a], at[b]]] += 1 / ohms
        laplacian[[at[a], at[b]], [at[b], at[a]]] -= 1 / ohms
    drive = np.zeros(len(nodes))
    drive[at[first]], drive[at[second]] = 1.0, -1.0
    return drive @ np.linalg.pinv(laplacian) @ drive


def run_main(monkeypatch, tmp_path, text, *arguments):
    source, out = tmp_path / "rectifier_full.spice", tmp_path / "rectifier.spice"
    if text is not None:
        source.write_text(text)
    monkeypatch.setattr(sys, "argv", ["reduce.py", str(source), "-o", str(out), "--min-width", "40", *arguments])
    return reduce.main(), out


# wire networks

def test_ladder_keeps_the_path_sums():
    text = deck("R1 vdc vdc__n1 1", "R2 vdc__n1 vdc__n2 2", "R3 vdc__n2 vdc__t1 3",
                nmos("X1", "vdc__t1", width=4), nmos("X2", "vdc__n1", width=4))
    net, summary, _ = reduced(text, ["vdc"])
    assert [device.name for device in net.devices] == ["X1", "X2"] and summary == []

    # vdc -1- n1 -(2 + 3)- t1, nothing straight from vdc to t1
    links = conductances(net.resistors)
    assert links[frozenset(("vdc", "vdc__n1"))] == pytest.approx(1.0, rel=EXACT)
    assert links[frozenset(("vdc__n1", "vdc__t1"))] == pytest.approx(1 / 5, rel=EXACT)
    assert links.get(frozenset(("vdc", "vdc__t1")), 0.0) == pytest.approx(0.0, abs=1e-12)
    assert resistance(net.resistors, "vdc", "vdc__t1") == pytest.approx(6.0, rel=EXACT)
    assert resistance(net.resistors, "vdc", "vdc__n1") == pytest.approx(1.0, rel=EXACT)


def test_star_keeps_pairwise_resistance():
    text = deck("R0 vdc vdc__centre 0.5", "Ra vdc__centre vdc__t1 1", "Rb vdc__centre vdc__t2 2",
                "Rc vdc__centre vdc__t3 4", *(nmos(f"X{n}", f"vdc__t{n}", width=4) for n in (1, 2, 3)))
    net, _, _ = reduced(text, ["vdc"])
    expected = {
        ("vdc", "vdc__t1"): 1.5, ("vdc", "vdc__t2"): 2.5, ("vdc", "vdc__t3"): 4.5,  # R0 + Ra, ...
        ("vdc__t1", "vdc__t2"): 3.0, ("vdc__t1", "vdc__t3"): 5.0, ("vdc__t2", "vdc__t3"): 6.0,  # Ra + Rb, ...
    }
    for (first, second), ohms in expected.items():
        assert resistance(net.resistors, first, second) == pytest.approx(ohms, rel=EXACT)


def test_zero_ohm_joins_nodes():
    text = deck("R1 vdc vdc__a 2", "R2 vdc__a vdc__t1 0", nmos("X1", "vdc__t1", width=4))
    net, _, _ = reduced(text, ["vdc"])
    assert resistance(net.resistors, "vdc", "vdc__t1") == pytest.approx(2.0, rel=EXACT)


# segments of power fingers

@pytest.mark.parametrize("straps, tolerance, expected", [
    ((3, 3, 3), 0.25, 2.0),  # identical wiring: 1 + 3 / 3
    ((2, 4, 6), 1.0, 7 / 3),  # paths 5/3 to 3 ohm: 1 + (2 + 4 + 6) (1/3)^2
])
def test_fingers_merge_with_the_equal_split_resistance(straps, tolerance, expected):
    text = deck("R0 vdc vdc__c 1", *(f"R{n} vdc__c vdc__t{n} {ohms}" for n, ohms in enumerate(straps, 1)),
                *(nmos(f"X{n}", f"vdc__t{n}") for n in (1, 2, 3)))
    net, summary, _ = reduced(text, ["vdc"], tolerance)
    [device] = net.devices
    assert device.name == "Xseg0" and device.parameters["m"] == 3
    assert [parts for *_, parts, _ in summary] == [[3]]
    [terminal] = [node for node in device.nodes if node.startswith("vdc")]
    assert resistance(net.resistors, "vdc", terminal) == pytest.approx(expected, rel=EXACT)


def test_fingers_on_different_gates_stay_apart():
    text = deck("R1 vdc vdc__t1 1", "R2 vdc vdc__t2 1", nmos("X1", "vdc__t1", gate="gn1"), nmos("X2", "vdc__t2", gate="gn2"))
    net, summary, _ = reduced(text, ["vdc"], tolerance=10)
    assert sorted(device.nodes[1] for device in net.devices) == ["gn1", "gn2"]
    assert [device.parameters["m"] for device in net.devices] == [1, 1]
    assert sorted(parts for *_, parts, _ in summary) == [[1], [1]]


@pytest.mark.parametrize("middle, parts", [(8, [2, 1]), (8.000004, [1, 1, 1])])
@pytest.mark.parametrize("backwards", [False, True])
def test_merge_tolerance_edge(middle, parts, backwards):
    # shares of the array current 1/4, 1/4, 1/2 (X3 has m=2), so paths of 4/4 = 1, middle/4 and 16/2 = 8 ohm;
    # at tolerance 1 a path of 2 ohm is exactly on the edge and 2 + 1e-6 is just past it
    lines = ["R1 vdc vdc__t1 4", f"R2 vdc vdc__t2 {middle}", "R3 vdc vdc__t3 16",
             nmos("X1", "vdc__t1"), nmos("X2", "vdc__t2"), nmos("X3", "vdc__t3", extra="m=2")]
    _, summary, _ = reduced(deck(*(lines[::-1] if backwards else lines)), ["vdc"], tolerance=1.0)
    [(_, count, found, spread)] = summary
    assert count == 3 and found == parts
    assert spread == pytest.approx(7.0, rel=EXACT)


UNEVEN = ["R1 vdc vdc__t1 2", "R2 vdc vdc__t2 7", "R3 vdc vdc__t3 8", "R4 vdc vdc__t4 3",
          *(nmos(f"X{n}", f"vdc__t{n}") for n in (1, 2, 3, 4)),
          "R9 vdc vdc__t9 5", nmos("X9", "vdc__t9", width=4)]


def described(net):
    rows = []
    for device in net.devices:
        ohms = [resistance(net.resistors, "vdc", node) for node in device.nodes if node.startswith("vdc__")]
        rows.append((device.parameters.get("m", 1), *np.round(ohms, 9)))
    return sorted(rows)


def test_segments_do_not_depend_on_line_order():
    # paths 0.5, 1.75, 2, 0.75 ohm at a quarter each: t1 with t4 and t2 with t3 at tolerance 1,
    # (2 + 3) / 4 and (7 + 8) / 4 with equal current per finger
    forward, summary, _ = reduced(deck(*UNEVEN), ["vdc"], tolerance=1.0)
    backward, again, _ = reduced(deck(*UNEVEN[::-1]), ["vdc"], tolerance=1.0)
    assert described(forward) == described(backward) == [(1, 5.0), (2, 1.25), (2, 3.75)]
    assert [parts for *_, parts, _ in summary] == [parts for *_, parts, _ in again] == [[2, 2]]


def test_written_text_does_not_depend_on_line_order():
    texts = [reduce.text_of(reduced(deck(*lines), ["vdc"], tolerance=1.0)[0], None, ["rectifier"])
             for lines in (UNEVEN, UNEVEN[::-1])]
    assert texts[0] == texts[1]


def test_junction_areas_stay_on_their_net():
    # the edge fingers of the layout, one written drain first and one source first
    text = deck("R1 vac2 vac2__t1 1", "R2 vac2 vac2__t2 1",
                f"X1 vac2__t1 gn2 gnd gnd {NFET} ad=15.5 pd=50.62 as=31.25 ps=101.25 w=50 l=0.5",
                f"X2 gnd gn2 vac2__t2 gnd {NFET} ad=31.25 pd=101.25 as=15.5 ps=50.62 w=50 l=0.5")
    net, _, _ = reduced(text, ["vac2"])
    [device] = net.devices
    side = "ad" if device.nodes[0].startswith("vac2") else "as"
    assert device.parameters[side] == pytest.approx(15.5, rel=EXACT)


def test_finger_on_the_label_node():
    # paths of 0 and 0.5 ohm, so two segments at any tolerance
    text = deck("R1 gnd gnd__t1 1", nmos("X1", "vdc", source="gnd"), nmos("X2", "vdc", source="gnd__t1"))
    _, summary, _ = reduced(text, ["gnd"], tolerance=1.0)
    assert [parts for *_, parts, _ in summary] == [[1, 1]]


# capacitors

def test_capacitors():
    text = deck("R1 vdc vdc__t1 1", nmos("X1", "vdc__t1", width=4),
                "C1 vdc__t1 gnd 5f", "C2 vdc gnd 2f", "C3 vdc vac2 1f", "C4 vac2 vdc 2f")
    net, _, counts = reduced(text, ["vdc"])
    assert [(a, b) for a, b, _ in net.capacitors] == [("gnd", "vdc"), ("vac2", "vdc")]
    assert [farads for *_, farads in net.capacitors] == pytest.approx([2e-15, 3e-15], rel=EXACT)
    assert counts["spread capacitance dropped"] == pytest.approx(5e-15, rel=EXACT)


def pair(a, b):
    return frozenset((a, b))


def laid_caps(text, nets, cap_nodes):
    net, _, _ = reduce.reduce(reduce.parse(text), nets, 0.25, min_width=40, cap_nodes=cap_nodes)
    return {frozenset((a, b)): farads for a, b, farads in net.capacitors}


# gn1 -1- n1 -3- t1 (a gate): n1's voltage is 3/4 of gn1's and 1/4 of t1's, so its 4 fF of spread copy
# lays 3 fF on gn1 and 1 fF on t1; the lumped 8 fF to gnd and 4 fF to vdc follow that shape
CHAIN = ["R1 gn1 gn1__n1 1", "R2 gn1__n1 gn1__t1 3", "C1 gn1__n1 gnd 4f",
         nmos("X1", "vac1", gate="gn1__t1", width=4), "C2 gn1 gnd 8f", "C3 gn1 vdc 4f"]


def test_capacitance_laid_along_a_net_by_hand():
    caps = laid_caps(deck(*CHAIN), ["gn1"], 4)
    assert caps == pytest.approx({pair("gn1", "gnd"): 6e-15, pair("gnd", "gn1__t1"): 2e-15,
                                  pair("gn1", "vdc"): 3e-15, pair("gn1__t1", "vdc"): 1e-15}, rel=EXACT)


def test_capacitance_follows_the_resistances_in_either_order():
    # the same chain with its two resistors swapped lays 1/4 on gn1 and 3/4 on t1
    swapped = [line.replace("gn1__n1 1", "gn1__n1 3").replace("gn1__t1 3", "gn1__t1 1") for line in CHAIN]
    caps = laid_caps(deck(*swapped), ["gn1"], 4)
    assert caps[pair("gn1", "gnd")] == pytest.approx(2e-15, rel=EXACT)
    assert caps[pair("gnd", "gn1__t1")] == pytest.approx(6e-15, rel=EXACT)


def test_one_cap_node_puts_it_all_on_the_largest_share():
    assert laid_caps(deck(*CHAIN), ["gn1"], 1) == pytest.approx({pair("gn1", "gnd"): 8e-15, pair("gn1", "vdc"): 4e-15}, rel=EXACT)
    swapped = [line.replace("gn1__n1 1", "gn1__n1 3").replace("gn1__t1 3", "gn1__t1 1") for line in CHAIN]
    assert laid_caps(deck(*swapped), ["gn1"], 1) == pytest.approx({pair("gnd", "gn1__t1"): 8e-15, pair("gn1__t1", "vdc"): 4e-15},
                                                                   rel=EXACT)


def test_no_cap_nodes_and_a_port_keep_the_label_node():
    assert laid_caps(deck(*CHAIN), ["gn1"], 0) == pytest.approx({pair("gn1", "gnd"): 8e-15, pair("gn1", "vdc"): 4e-15}, rel=EXACT)
    port = [line.replace("gn1", "vdc").replace("C3 vdc vdc 4f", "C3 vdc vac2 4f") for line in CHAIN]
    assert laid_caps(deck(*port), ["vdc"], 4) == pytest.approx({pair("gnd", "vdc"): 8e-15, pair("vac2", "vdc"): 4e-15}, rel=EXACT)


def test_largest_shares_kept_in_either_line_order():
    # three gates off one node: shares 5:3:2 from the spread copy on each terminal; two cap nodes keep 5:3
    lines = ["R1 gn1 gn1__n1 1", "R2 gn1__n1 gn1__t1 1", "R3 gn1__n1 gn1__t2 1", "R4 gn1__n1 gn1__t3 1",
             "C1 gn1__t1 gnd 5f", "C2 gn1__t2 gnd 3f", "C3 gn1__t3 gnd 2f", "C4 gn1 gnd 16f",
             *(nmos(f"X{n}", "vac1", gate=f"gn1__t{n}", width=4) for n in (1, 2, 3))]
    for order in (lines, lines[::-1]):
        caps = laid_caps(deck(*order), ["gn1"], 2)
        assert caps == pytest.approx({pair("gnd", "gn1__t1"): 10e-15, pair("gnd", "gn1__t2"): 6e-15}, rel=EXACT)


def test_coupling_between_two_laid_nets_is_share_times_share():
    other = [line.replace("gn1", "gn2").replace("X1", "X2").replace("R1 ", "R3 ").replace("R2 ", "R4 ")
             .replace("C1 ", "C4 ").replace("gn2__n1 1", "gn2__n1 1").replace("gn2__t1 3", "gn2__t1 1")
             for line in CHAIN[:4]]
    caps = laid_caps(deck(*CHAIN[:4], *other, "C9 gn1 gn2 8f"), ["gn1", "gn2"], 4)
    # gn1 3/4 : 1/4, gn2 1/2 : 1/2
    assert caps == pytest.approx({pair("gn1", "gn2"): 3e-15, pair("gn1", "gn2__t1"): 3e-15,
                                  pair("gn1__t1", "gn2"): 1e-15, pair("gn1__t1", "gn2__t1"): 1e-15}, rel=EXACT)


def triangle(net, across, gate=False):
    # label -1- t1, label -1- t2, t1 -across- t2: the coupling t1 to t2 is 1/across of the strongest path at both
    devices = [nmos(f"X{net}{n}", "vac1", gate=f"{net}__t{n}", width=4) if gate else nmos(f"X{net}{n}", f"{net}__t{n}", width=4)
               for n in (1, 2)]
    return [f"R{net}1 {net} {net}__t1 1", f"R{net}2 {net} {net}__t2 1", f"R{net}3 {net}__t1 {net}__t2 {across}", *devices]


@pytest.mark.parametrize("across, kept", [(99, True), (101, False)])
def test_a_nets_own_sparsify_share_just_inside_and_just_past(across, kept):
    text = deck(*triangle("gn1", across, gate=True), *triangle("vdc", across))
    net, _, counts = reduce.reduce(reduce.parse(text), ["gn1", "vdc"], 0.25, min_width=40, sparsify=1e-3,
                                   net_sparsify={"gn1": 1e-2})
    links = conductances(net.resistors)
    assert (frozenset(("gn1__t1", "gn1__t2")) in links) == kept
    # vdc keeps the global 1e-3, under which both couplings stay
    assert frozenset(("vdc__t1", "vdc__t2")) in links
    assert counts["gn1"][3] == (0 if kept else 1) and counts["vdc"][3] == 0


def test_a_sparsify_share_for_a_net_not_asked_for_fails():
    with pytest.raises(ReduceError, match="not among the nets asked for"):
        reduce.reduce(reduce.parse(deck(*triangle("gn1", 50, gate=True))), ["gn1"], 0.25, net_sparsify={"gn2": 1e-2})


def test_a_negative_cap_node_count_fails(monkeypatch, tmp_path, capsys):
    code, _ = run_main(monkeypatch, tmp_path, deck(*triangle("gn1", 50, gate=True)), "--net", "gn1", "--cap-nodes", "-1")
    assert code == 1
    assert "--cap-nodes -1" in capsys.readouterr().err


@pytest.mark.parametrize("option", ["gn1", "gn1=", "=1e-2", "gn1=x", "gn1=1", "gn1=-0.1"])
def test_a_garbled_sparsify_option_fails(monkeypatch, tmp_path, capsys, option):
    code, _ = run_main(monkeypatch, tmp_path, deck(*triangle("gn1", 50, gate=True)), "--net", "gn1",
                       "--net-sparsify", option)
    assert code == 1
    assert "--net-sparsify" in capsys.readouterr().err


# broken input

@pytest.mark.parametrize("lines, nets, message", [
    (["R1 a b 1x2"], ["vdc"], "line 3: 1x2 is not a number"),
    (["R1 vdc vdc__t1 -1"], ["vdc"], "line 3: a negative value"),
    (["R1 vdc vdc__t1 1", "R2 vdc__t1 gnd__a 1"], ["vdc"], "joins net vdc to net gnd"),
    (["R1 vdc vdc__t1 1", "R2 gnd gnd__a 1"], ["vdc"], "not among the nets asked for"),
    (["R1 vdc vdc__t1 1", nmos("X1", "vdc__t1", width=4)], ["vdc", "vac2"], "net vac2 carries no resistor"),
    (["R1 vdc vdc__t1 1", nmos("X1", "vdc__t9", width=4)], ["vdc"], "device terminal vdc__t9"),
    (["R1 vdc__a vdc__t1 1", nmos("X1", "vdc__t1", width=4)], ["vdc"], "label node vdc"),
])
def test_broken_netlists_fail(lines, nets, message):
    with pytest.raises(ReduceError, match=message):
        reduced(deck(*lines), nets)


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no subckt rectifier"),
    (".subckt rectifier vdc gnd\nR1 vdc vdc__t1 1\n", "no .ends"),
    (".subckt inverter a y\n.ends\n", "line 1"),
])
def test_broken_decks_fail(text, message):
    with pytest.raises(ReduceError, match=message):
        reduce.parse(text)


def test_missing_file_fails(monkeypatch, tmp_path, capsys):
    code, out = run_main(monkeypatch, tmp_path, None, "--net", "vdc")
    assert code == 1 and not out.exists()
    assert "rectifier_full.spice" in capsys.readouterr().err


@pytest.mark.parametrize("island", [
    pytest.param(["R2 vdc__t2 vdc__x 1"], id="dangling"),
    pytest.param(["R2 vdc__t2 vdc__x 1", "R3 vdc__x vdc__y 0.3"], id="chain"),
])
def test_terminal_without_a_path_to_the_label_fails(monkeypatch, tmp_path, capsys, island):
    text = deck("R1 vdc vdc__t1 1", nmos("X1", "vdc__t1", width=4), *island, nmos("X2", "vdc__t2", width=4))
    code, out = run_main(monkeypatch, tmp_path, text, "--net", "vdc")
    assert code == 1 and not out.exists()
    assert capsys.readouterr().err


def test_ports_that_are_not_the_extraction_fail(monkeypatch, tmp_path, capsys):
    text = deck("R1 vdc vdc__t1 1", nmos("X1", "vdc__t1", width=4))
    code, _ = run_main(monkeypatch, tmp_path, text, "--net", "vdc", "--ports", "vac1", "vdc")
    assert code == 1
    assert "are not the extraction's" in capsys.readouterr().err


# written netlist

def test_written_netlist(monkeypatch, tmp_path):
    text = deck("R1 vdc vdc__t1 1", f"X1 a_1_1# gn1 vdc__t1 gnd {NFET} w=4 l=0.5", "C1 a_1_1# gnd 1f")
    code, out = run_main(monkeypatch, tmp_path, text, "--net", "vdc", "--ports", "gnd", "vdc", "vctl", "vac2", "vac1")
    assert code == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* ") and "extracted by the project" in lines[0]
    assert ".subckt rectifier gnd vdc vctl vac2 vac1" in lines
    assert f"X1 a_1_1 gn1 vdc__t1 gnd {NFET} w=4 l=0.5" in lines
    assert "Rw0 vdc vdc__t1 1" in lines and "Cw0 a_1_1 gnd 1e-15" in lines
    assert "#" not in out.read_text() and lines[-1] == ".ends rectifier"


# poly resistors drawn in segments

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"


def joined(*lines):
    return reduce.joined_segments(reduce.parse(deck(*lines)))


def test_two_segments_become_one_device():
    netlist, merges = joined(f"X1 mid x gnd {XHIGH} l=25", f"X2 mid gnd__t3 gnd {XHIGH} l=25",
                             f"X3 x vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2",
                             "C1 mid gnd 0.8f", "C2 mid vdc 0.1f")
    resistors = [device for device in netlist.devices if "res_" in device.model]
    assert len(resistors) == 1 and resistors[0].parameters["l"] == pytest.approx(50, rel=EXACT)
    assert sorted(resistors[0].nodes[:2]) == ["gnd__t3", "x"]
    assert merges == [("X1", "X2", "mid")]
    # the joint's capacitance goes to the end that is not a wire piece; the one to gnd stays
    assert sorted((a, b) for a, b, _ in netlist.capacitors) == [("x", "gnd"), ("x", "vdc")]


def test_a_chain_of_three_segments_in_either_order():
    lines = [f"X1 a b gnd {XHIGH} l=10", f"X2 b c gnd {XHIGH} l=20", f"X3 c d gnd {XHIGH} l=30",
             f"X4 a vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2", f"X5 d vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2"]
    for order in (lines, lines[::-1]):
        netlist, merges = joined(*order)
        resistors = [device for device in netlist.devices if "res_" in device.model]
        assert len(resistors) == 1 and len(merges) == 2
        assert resistors[0].parameters["l"] == pytest.approx(60, rel=EXACT)
        assert sorted(resistors[0].nodes[:2]) == ["a", "d"]


@pytest.mark.parametrize("extra, second", [
    pytest.param(["X3 mid vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2"], f"X2 mid y gnd {XHIGH} l=25", id="device-on-joint"),
    pytest.param([], f"X2 mid y gnd sky130_fd_pr__res_xhigh_po_1p41 l=25", id="other-width"),
    pytest.param([], f"X2 mid y gnd {XHIGH} l=25 m=2", id="other-multiplier"),
    pytest.param(["R1 mid vdc 1"], f"X2 mid y gnd {XHIGH} l=25", id="wire-on-joint"),
    pytest.param([], f"X2 vdc y gnd {XHIGH} l=25", id="joint-is-a-port"),
])
def test_segments_that_meet_more_than_each_other_stay_apart(extra, second):
    first = f"X1 {'vdc' if 'X2 vdc' in second else 'mid'} x gnd {XHIGH} l=25"
    netlist, merges = joined(first, second, *extra)
    assert merges == []
    assert len([device for device in netlist.devices if "res_" in device.model]) == 2
