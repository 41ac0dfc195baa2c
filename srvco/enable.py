# ----------------------------------------------------------------------
# enable.py  start-up from EN against the settled tank current
# ----------------------------------------------------------------------
"""Prints, for each case of the enable bench, how far the tank current
started from EN has come against the same macro settled.

The settled run starts from the enabled operating point, where every
megohm-fed node is at rest, and must hold at least 20 mA flat within 1 %
over its last 5 ns. The start-up run is judged on its lowest half-cycle
pair from 20 ns after the EN edge to its end, at least 4 ns later.
"""

import argparse
import pathlib
import sys

import numpy as np

from srvco.measure import (MeasureError, cycle_envelope, fundamental, print_figures,
                           read_wrdata, settled_amplitude)

CASES = ("00", "01")
WINDOW_S = 5e-9
ENABLE_S = 1e-9
LIMIT_S = 20e-9
JUDGED_S = 4e-9


def settled_level(time, current, window=WINDOW_S):
    """Fundamental and mean half-cycle-pair peak over the last `window`, refused unless settled."""
    amplitude = settled_amplitude(time, current, window)
    times, peaks = cycle_envelope(time, current)
    return amplitude, float(np.mean(peaks[times >= time[-1] - window]))


def reach(time, current, level, judged_from):
    """Lowest half-cycle-pair peak from `judged_from` to the end, as a fraction of `level`."""
    times, peaks = cycle_envelope(time, current)
    late = peaks[times >= judged_from]
    if len(late) < 8:
        raise MeasureError("too few half cycles after the judged time")
    return float(np.min(late)) / level


def case(folder, code, enable=ENABLE_S, limit=LIMIT_S):
    figures = {}
    try:
        time, (current,) = read_wrdata(folder / f"enable_{code}_settled.dat", 1)
        amplitude, level = settled_level(time, current)
        figures[f"b{code}_final_ma"] = 1e3 * amplitude

        time, (current,) = read_wrdata(folder / f"enable_{code}_start.dat", 1)
        if time[-1] < enable + limit + JUDGED_S:
            raise MeasureError("start-up run ends too early")
        figures[f"b{code}_start_ma"] = 1e3 * fundamental(time, current, time[-1] - WINDOW_S)
        figures[f"b{code}_reach_pct"] = 100 * reach(time, current, level, enable + limit)
    except MeasureError as error:
        raise MeasureError(f"band {code}: {error}") from error
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args(argv)
    figures, status = {}, 0
    for code in CASES:
        try:
            figures.update(case(args.folder, code))
        except (MeasureError, OSError) as error:
            print(f"enable: refused: {error}", file=sys.stderr)
            status = 1
    print_figures(figures)
    return status


if __name__ == "__main__":
    sys.exit(main())
