"""Compares the power bench on the netlist that is signed off with the same bench on signoff's full rc
extraction, point by point, and fails past the plan's tolerances (make rc_compare, doc/layout.md).

    python3 post/rc_compare.py --point "ss_hot 1.8 V" OWN_LOG FULL_LOG [--point ...]

Each log is the power bench's output (command.log of `signoff sim ... power`), lines "name = value".
A difference is the signed-off netlist's figure less the full extraction's, so a positive PCE difference
means the signed-off netlist is optimistic. Delays are the signed ones.
"""
import argparse
import math
import re
import sys

# figure, printed name, tolerance on |own - full|; None is printed only
FIGURES = [
    ("pce_pct", "PCE (%)", 0.5),
    ("vcr", "VCR", 0.005),
    ("off_delay_signed_ns", "off-delay (ns)", 0.2),
    ("on_delay_signed_ns", "on-delay (ns)", 0.2),
    ("vdc_v", "mean VDC (V)", None),
    ("iq_ua", "iq (uA)", None),
]
NAMES = {name for name, *_ in FIGURES}


class CompareError(Exception):
    pass


def read_figures(text, source):
    """The figures of one power log; a missing, doubled or garbled figure is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise CompareError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CompareError(f"{source}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise CompareError(f"{source}: {name} is not finite: {value}")
        found[name] = number
    missing = [name for name, *_ in FIGURES if name not in found]
    if missing:
        raise CompareError(f"{source}: no {', '.join(missing)}")
    return found


def compare(points):
    """Rows (point, figure, own, full, difference, tolerance, within) and the list of misses."""
    rows, misses = [], []
    for point, own, full in points:
        for name, label, tolerance in FIGURES:
            difference = own[name] - full[name]
            within = tolerance is None or abs(difference) <= tolerance
            rows.append((point, label, own[name], full[name], difference, tolerance, within))
            if not within:
                misses.append(f"{point}: {label} differs by {difference:+.4g}, past {tolerance:g}")
    return rows, misses


def table(rows):
    lines = ["| point, 500 ohm | figure | signed off | full rc | difference | tolerance |", "|---|---|---|---|---|---|"]
    for point, label, own, full, difference, tolerance, within in rows:
        limit = "" if tolerance is None else f"{tolerance:g}" + ("" if within else " **missed**")
        lines.append(f"| {point} | {label} | {own:.4g} | {full:.4g} | {difference:+.4g} | {limit} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--point", nargs=3, action="append", required=True, metavar=("NAME", "OWN_LOG", "FULL_LOG"),
                        help="a point's name and the power logs of the signed-off and the full netlist")
    options = parser.parse_args(argv)
    try:
        points = []
        for name, own_path, full_path in options.point:
            figures = []
            for path in (own_path, full_path):
                try:
                    with open(path) as handle:
                        figures.append(read_figures(handle.read(), path))
                except OSError as error:
                    raise CompareError(f"{path}: {error.strerror}") from None
            points.append((name, *figures))
        rows, misses = compare(points)
    except CompareError as error:
        print(f"rc_compare: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    for miss in misses:
        print(f"missed: {miss}")
    print(f"{len(points)} points, {len(misses)} figures past their tolerance")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
