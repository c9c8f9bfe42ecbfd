import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "post"))

import rc_compare
from rc_compare import CompareError, read_figures

BASE = {"pce_pct": 50.0, "vcr": 0.7, "off_delay_signed_ns": 8.0, "on_delay_signed_ns": 5.0, "vdc_v": 1.8, "iq_ua": 70.0}


def log(values, extra=""):
    lines = ["row pce_500 is printed by signoff, not read", *(f"{name} = {value}" for name, value in values.items())]
    return "\n".join(lines) + "\n" + extra


def run(tmp_path, own, full, name="ss_hot 1.8 V"):
    own_path, full_path = tmp_path / "own.log", tmp_path / "full.log"
    own_path.write_text(own)
    full_path.write_text(full)
    return rc_compare.main(["--point", name, str(own_path), str(full_path)])


@pytest.mark.parametrize("name,tolerance", [("pce_pct", 0.5), ("vcr", 0.005), ("off_delay_signed_ns", 0.2),
                                            ("on_delay_signed_ns", 0.2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_past_each_tolerance(tmp_path, capsys, name, tolerance, sign):
    inside = dict(BASE, **{name: BASE[name] + sign * tolerance * 0.98})
    assert run(tmp_path, log(inside), log(BASE)) == 0
    assert "0 figures past" in capsys.readouterr().out
    past = dict(BASE, **{name: BASE[name] + sign * tolerance * 1.02})
    assert run(tmp_path, log(past), log(BASE)) == 1
    out = capsys.readouterr().out
    assert "1 figures past" in out and "missed: ss_hot 1.8 V" in out
    # the same difference with the two netlists swapped
    assert run(tmp_path, log(BASE), log(past)) == 1


def test_difference_is_signed_own_less_full():
    own = dict(BASE, pce_pct=50.3)
    rows, misses = rc_compare.compare([("p", own, BASE)])
    assert rows[0][4] == pytest.approx(0.3) and not misses
    rows, _ = rc_compare.compare([("p", BASE, own)])
    assert rows[0][4] == pytest.approx(-0.3)


def test_vdc_and_iq_are_printed_and_never_fail():
    far = dict(BASE, vdc_v=1.0, iq_ua=700.0)
    rows, misses = rc_compare.compare([("p", far, BASE)])
    assert not misses and len(rows) == len(rc_compare.FIGURES)


def test_a_miss_at_one_of_several_points_fails(tmp_path):
    good = tmp_path / "good.log"
    good.write_text(log(BASE))
    bad = tmp_path / "bad.log"
    bad.write_text(log(dict(BASE, vcr=0.71)))
    assert rc_compare.main(["--point", "a", str(good), str(good), "--point", "b", str(bad), str(good)]) == 1
    assert rc_compare.main(["--point", "a", str(bad), str(good), "--point", "b", str(good), str(good)]) == 1


def test_missing_figure_fails(tmp_path, capsys):
    short = {name: value for name, value in BASE.items() if name != "on_delay_signed_ns"}
    assert run(tmp_path, log(short), log(BASE)) == 1
    assert "no on_delay_signed_ns" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["nan", "inf", "12.3ns", ""])
def test_garbled_figure_fails(tmp_path, value):
    garbled = log({name: (value if name == "vcr" else number) for name, number in BASE.items()})
    assert run(tmp_path, log(BASE), garbled) == 1


def test_figure_printed_twice_fails():
    with pytest.raises(CompareError, match="twice"):
        read_figures(log(BASE, "pce_pct = 51\n"), "x")


def test_missing_or_empty_log_fails(tmp_path, capsys):
    (tmp_path / "empty.log").write_text("")
    assert rc_compare.main(["--point", "p", str(tmp_path / "empty.log"), str(tmp_path / "empty.log")]) == 1
    assert rc_compare.main(["--point", "p", str(tmp_path / "none.log"), str(tmp_path / "none.log")]) == 1
    assert "none.log" in capsys.readouterr().err
