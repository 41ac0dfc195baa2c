# ----------------------------------------------------------------------
# bands.py  band coverage and pushing from ngspice data
# ----------------------------------------------------------------------
"""Prints coverage figures from the tune bench or pushing from the push bench.

Every point must hold a settled oscillation over its last 5 ns: at least
20 mA and flat within 1 %. A dead or unsettled point refuses the whole bench.
"""

import argparse
import pathlib
import sys

from srvco.measure import MeasureError, frequency, print_figures, read_wrdata, settled_amplitude

CODES = ("00", "01", "10", "11")
WINDOW_S = 5e-9


# The runs stop 12 ns after the kick, so the window is their last 5 ns
# (50 cycles); the flatness test refuses a point still growing after 7 ns.
def point(path):
    """Frequency and tank-current amplitude of one run, refused unless settled."""
    time, (current, _) = read_wrdata(path, 2)
    try:
        amplitude = settled_amplitude(time, current, WINDOW_S)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from error
    return frequency(time, current, time[-1] - WINDOW_S), amplitude


def coverage(spans):
    """Lowest, highest and least adjacent overlap of band spans.

    `spans` maps a band code to (f_low, f_high). Code 00 is the highest band,
    so band k+1 lies below band k and must reach up to band k's low end.
    """
    low = min(span[0] for span in spans.values())
    high = max(span[1] for span in spans.values())
    overlaps = [spans[lower][1] - spans[upper][0]
                for upper, lower in zip(CODES[:-1], CODES[1:])]
    return low, high, min(overlaps)


def pushing(low_supply, high_supply, step):
    """Largest |df/dV| over the bands, from frequencies at two supplies."""
    return max(abs(high_supply[code] - low_supply[code]) / step for code in low_supply)


def tune(folder):
    figures, spans = {}, {}
    for code in CODES:
        ends = []
        for side, tune in (("lo", "0"), ("hi", "1.2")):
            freq, amplitude = point(folder / f"tune_{code}_{tune}.dat")
            figures[f"i_tank_b{code}_{side}_ma"] = 1e3 * amplitude
            ends.append(freq)
        spans[code] = (min(ends), max(ends))
    low, high, overlap = coverage(spans)
    figures.update(f_min_ghz=low / 1e9, f_max_ghz=high / 1e9, overlap_min_mhz=overlap / 1e6)
    return figures


def push(folder, low_supply, high_supply):
    figures, low, high = {}, {}, {}
    for code in ("00", "11"):
        for supply, table in (("lo", low), ("hi", high)):
            volts = f"{low_supply if supply == 'lo' else high_supply:g}"
            freq, amplitude = point(folder / f"push_{code}_{volts}.dat")
            figures[f"i_tank_b{code}_{supply}_ma"] = 1e3 * amplitude
            table[code] = freq
    figures["pushing_mhz_per_v"] = pushing(low, high, high_supply - low_supply) / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("tune", "push"))
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--supplies", type=float, nargs=2, default=(1.14, 1.26))
    args = parser.parse_args(argv)
    try:
        if args.bench == "tune":
            figures = tune(args.folder)
        else:
            figures = push(args.folder, *args.supplies)
    except (MeasureError, OSError) as error:
        print(f"bands: refused: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
