"""The offset of the active diode per microampere of offset current, against small-signal hand figures.

The schematic adiode of cells/rectifier.spice runs at tt and 3.0 V with its bias cell. Its static trip point
is the vac at which the comparator output crosses vctl/2, swept in DC: rising for the off edge, falling for
the on edge. Each offset device is stepped from off (V_ea at vctl) to a V_ea that gives it a few microamperes,
and the trip moves by that current over the transconductance at its injection node:
- off: current into inject_off must be taken by MN2, whose source is the input, so the trip falls by
  I / (gm + gmbs + gds) of MN2 at the trip point;
- on: current into ref flows through rref, which lifts the common gate with ref, and the current of MC4 into
  the common gate flows through the reference diode MN1 and rref as well, so the trip rises by
  (I3 + I4) x rref + I4 / gm of MN1 (the mean of its gm without and with the currents), with
  rref = 2 kohm/sq x (L - 0.06 um) / (W - 0.06 um) from the kit's sheet resistance and its effective length
  and width.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "study" / "sizing" / "corner_tt.spice"
CELLS = ROOT / "cells" / "rectifier.spice"
RREF = 2000.0 * (1.5 - 0.06) / (0.35 - 0.06)
MN2 = "@m.xd.xcomparator.xmn2.msky130_fd_pr__nfet_g5v0d10v5"
MN1 = "@m.xd.xcomparator.xmn1.msky130_fd_pr__nfet_g5v0d10v5"


def trip(tmp_path, name, edge, ea_off=3.0, ea_on=3.0, s_on=3.0):
    """The trip point in volts, the offset device currents and MN2's conductances at the trip."""
    sweep = "dc vac -0.1 0.1 0.0002" if edge == "fall" else "dc vac 0.4 -0.1 -0.0002"
    deck = f"""* adiode trip point
.include "{HEADER}"
.include "{CELLS}"
vdd vdc 0 3.0
vctl vctl 0 3.0
xb vbp vctl 0 hold bias
vac vac 0 0
veaoff eaoff 0 {ea_off}
veaon eaon 0 {ea_on}
vsoff soff 0 0
vson son 0 {s_on}
xd vac gn vbp vdc vctl 0 eaoff eaon soff son 0 adiode
.control
set num_threads=1
{sweep}
meas dc trip when v(xd.out)=1.5 {edge}=1
alter vac dc=trip
op
print @m.xd.xmc1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xd.xmc3.msky130_fd_pr__pfet_g5v0d10v5[id]
print @m.xd.xmc4.msky130_fd_pr__pfet_g5v0d10v5[id]
print {MN2}[gm] {MN2}[gmbs] {MN2}[gds]
print {MN1}[gm] {MN1}[gmbs] {MN1}[gds]
quit
.endc
.end
"""
    path = tmp_path / f"{name}.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300,
                          env=os.environ | {"HOME": str(tmp_path)})
    values = {}
    for key, pattern in [("trip", r"^trip\s*=\s*(\S+)"), ("ioff", r"xmc1\.\S+\[id\] = (\S+)"),
                         ("ion", r"xmc3\.\S+\[id\] = (\S+)"), ("ifast", r"xmc4\.\S+\[id\] = (\S+)"),
                         ("gm", r"xmn2\.\S+\[gm\] = (\S+)"), ("gmbs", r"xmn2\.\S+\[gmbs\] = (\S+)"),
                         ("gds", r"xmn2\.\S+\[gds\] = (\S+)"), ("gm1", r"xmn1\.\S+\[gm\] = (\S+)"),
                         ("gmbs1", r"xmn1\.\S+\[gmbs\] = (\S+)"), ("gds1", r"xmn1\.\S+\[gds\] = (\S+)")]:
        found = re.search(pattern, done.stdout, re.M)
        assert found, f"{name}: no {key} in the ngspice output\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
        values[key] = float(found.group(1))
    return values


def test_off_offset_per_microampere(tmp_path):
    without = trip(tmp_path, "off0", "fall")
    offset = trip(tmp_path, "off1", "fall", ea_off=2.0)
    current = offset["ioff"] - without["ioff"]
    assert 0.1e-6 < current < 2e-6
    slope = (without["trip"] - offset["trip"]) / current
    hand = 1.0 / (without["gm"] + without["gmbs"] + without["gds"])
    # the off-offset trips it earlier on a rising vac: the trip falls
    assert slope > 0
    assert slope == pytest.approx(hand, rel=0.2)


def test_on_offset_per_microampere(tmp_path):
    without = trip(tmp_path, "on0", "rise", s_on=0.0)
    offset = trip(tmp_path, "on1", "rise", ea_on=1.9, s_on=0.0)
    current = offset["ion"] - without["ion"]
    fast = offset["ifast"] - without["ifast"]
    # near threshold the short MC4 (2/0.5) carries about as much as MC3 (2 x 8/1)
    assert 5e-6 < current < 40e-6 and 0 < fast < 2 * current
    shift = offset["trip"] - without["trip"]
    hand = (current + fast) * RREF + fast / ((without["gm1"] + offset["gm1"]) / 2)
    # the on-offset trips it earlier on a falling vac: the trip rises
    assert shift > 0
    assert shift == pytest.approx(hand, rel=0.2)


def test_on_offset_is_shut_outside_its_window(tmp_path):
    without = trip(tmp_path, "shut0", "rise")
    offset = trip(tmp_path, "shut1", "rise", ea_on=1.8)
    assert abs(offset["ion"]) < 1e-9 and abs(offset["ifast"]) < 1e-9
    assert offset["trip"] == pytest.approx(without["trip"], abs=1e-3)
