"""The offset-branch probe of the active diode (study/adiode/branches.py): its reading of the cells and of
ngspice's output, and its peak current against a square-law hand figure from the switch's own gm and vth."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study" / "adiode"))
import branches  # noqa: E402

SWITCH = "m.xms1a.msky130_fd_pr__pfet_g5v0d10v5"


def test_devices_come_from_the_cell():
    lines = branches.devices((ROOT / "cells" / "rectifier.spice").read_text())
    assert lines["XMS1"].split()[1:4] == ["inject_off", "s_off", "c1"]


def test_a_cell_without_adiode_fails():
    with pytest.raises(ValueError, match="no subckt adiode"):
        branches.devices(".subckt other a b\n.ends other\n")


def test_a_missing_switch_fails():
    text = (ROOT / "cells" / "rectifier.spice").read_text()
    without = re.sub(r"^XMS3 .*\n", "", text, flags=re.M)
    with pytest.raises(ValueError, match="XMS3"):
        branches.devices(without)


def printed(values):
    return "\n".join(f"i({name}) = {value}" for name, value in values.items())


def test_parse_reads_each_source_in_microamperes():
    values = {f"{kind}{number}": (number + 1) * 1e-6 * (2 if kind == "ve" else 1)
              for number in range(3) for kind in ("vd", "ve")}
    found = branches.parse(printed(values))
    assert found["vd0"] == pytest.approx(1.0) and found["ve2"] == pytest.approx(6.0)


@pytest.mark.parametrize("text", ["", "i(vd0) = 1e-6\n", "i(vd0) = 1e-6 i(ve0) = x\n", "garbled"])
def test_a_missing_or_garbled_print_fails(text):
    with pytest.raises(ValueError):
        branches.parse(text)


def test_a_garbled_number_fails():
    values = {f"{kind}{number}": "1e-6" for number in range(3) for kind in ("vd", "ve")}
    values["ve1"] = "1e-6x"
    with pytest.raises(ValueError):
        branches.parse(printed(values))


def test_switch_current_against_square_law(tmp_path):
    # the series pair at tt and 1.8 V: the switch is in saturation, so I = gm (vsg - vth) / 2 by hand
    lines = branches.devices((ROOT / "cells" / "rectifier.spice").read_text())
    deck = branches.deck("tt", 1.8, lines).replace(
        "quit", f"print v(c0) @{SWITCH}[gm] @{SWITCH}[vth]\nquit", 1)
    path = tmp_path / "branches.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, check=True)
    simulated = branches.parse(done.stdout)["vd0"]
    value = {name: float(re.search(rf"^{re.escape(name)}\s*=\s*(\S+)$", done.stdout, re.M).group(1))
             for name in ("v(c0)", f"@{SWITCH}[gm]", f"@{SWITCH}[vth]")}
    hand = value[f"@{SWITCH}[gm]"] * (value["v(c0)"] - value[f"@{SWITCH}[vth]"]) / 2 * 1e6
    assert simulated == pytest.approx(hand, rel=0.3)
