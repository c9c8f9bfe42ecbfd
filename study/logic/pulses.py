import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "post"))

from waveforms import PERIOD, PostError, load, pulses, worst_pulses

GATES = ("v(xdut.gn1)", "v(xdut.gn2)")


def counts(path, first, last):
    """Rising vdc/2 crossings of each gate in each cycle from first to last, keyed by gate."""
    waves = load(path, ["v(vdc)", *GATES])
    if waves["time"][-1] < last * PERIOD * (1 - 1e-9):
        raise PostError(f"{path}: the run ends at {waves['time'][-1] * 1e9:.1f} ns, before cycle {last} does")
    return {gate: pulses(waves["time"], waves[gate], waves["v(vdc)"], first, last) for gate in GATES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", type=Path)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--last", type=int, required=True)
    options = parser.parse_args()
    if not 1 <= options.first <= options.last:
        sys.exit(f"pulses.py: cycles {options.first} to {options.last} are not a range of the run")

    try:
        found = counts(options.raw, options.first, options.last)
    except PostError as error:
        sys.exit(f"pulses.py: {error}")

    print(f"{'cycle':>5} " + " ".join(f"{gate:>12}" for gate in GATES))
    for index, cycle in enumerate(range(options.first, options.last + 1)):
        print(f"{cycle:>5} " + " ".join(f"{found[gate][index]:>12}" for gate in GATES))
    print(f"pulses_max = {worst_pulses([count for gate in GATES for count in found[gate]])}")


if __name__ == "__main__":
    main()
