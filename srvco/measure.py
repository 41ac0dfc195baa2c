# ----------------------------------------------------------------------
# measure.py  frequency, amplitude and settling from ngspice data
# ----------------------------------------------------------------------
"""Reads ngspice `wrdata` output and prints `name = number` figures.

A figure is refused (exit status 1, message on stderr) when the
tank-current envelope has not settled: over the last 10 ns it must be at
least 20 mA and flat within 1 %.
"""

import argparse
import sys

import numpy as np

ENVELOPE_MIN_A = 20e-3
ENVELOPE_FLAT = 0.01
SETTLE_WINDOW_S = 10e-9


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------
def read_wrdata(path, columns):
    """Reads a wrdata file of (time, value) pairs, one pair per vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                values = [float(field) for field in text.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line {text[:60]!r}")
            if len(values) != 2 * columns:
                raise MeasureError(
                    f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
            rows.append(values)
    if len(rows) < 16:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice writes a breakpoint twice; keep the later row
    data = data[np.append(step > 0, True)]
    time = data[:, 0]
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], time):
            raise MeasureError(f"{path}: vector {column + 1} has its own time axis")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return time, [data[:, 2 * column + 1] for column in range(columns)]


# ----------------------------------------------------------------------
# crossings and cycles
# ----------------------------------------------------------------------
def rising_crossings(time, signal):
    """Interpolated times at which the signal (mean removed) rises through zero."""
    centred = signal - np.mean(signal)
    index = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    fraction = -centred[index] / (centred[index + 1] - centred[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_cycles(time, signal, start):
    """First and last rising crossing after `start`, and the cycle count between."""
    crossings = rising_crossings(time, signal)
    crossings = crossings[crossings >= start]
    if len(crossings) < 3:
        raise MeasureError("fewer than two whole cycles in the window")
    return crossings[0], crossings[-1], len(crossings) - 1


def frequency(time, signal, start):
    first, last, cycles = whole_cycles(time, signal, start)
    return cycles / (last - first)


def cycle_mean(time, signal, reference, start):
    """Mean of `signal` over the whole cycles of `reference` after `start`."""
    first, last, cycles = whole_cycles(time, reference, start)
    grid = np.linspace(first, last, 64 * cycles, endpoint=False)
    return float(np.mean(np.interp(grid, time, signal)))


def fundamental(time, signal, start):
    """Amplitude of the fundamental over whole cycles after `start`."""
    first, last, cycles = whole_cycles(time, signal, start)
    grid = np.linspace(first, last, 64 * cycles, endpoint=False)
    values = np.interp(grid, time, signal)
    omega = 2 * np.pi * cycles / (last - first)
    in_phase = 2 * np.mean(values * np.cos(omega * (grid - first)))
    quadrature = 2 * np.mean(values * np.sin(omega * (grid - first)))
    return float(np.hypot(in_phase, quadrature))


# ----------------------------------------------------------------------
# envelope
# ----------------------------------------------------------------------
def envelope(time, signal):
    """Peak magnitude of each half cycle, at the time of that peak."""
    centred = signal - np.mean(signal[len(signal) // 2:])
    sign = np.sign(centred)
    edges = np.nonzero(np.diff(sign) != 0)[0]
    if len(edges) < 4:
        raise MeasureError("signal does not oscillate")
    times, peaks = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        part = np.abs(centred[begin + 1:end + 1])
        if len(part) == 0:
            continue
        peak = int(np.argmax(part))
        times.append(time[begin + 1 + peak])
        peaks.append(part[peak])
    return np.array(times), np.array(peaks)


def cycle_envelope(time, signal):
    """Half-cycle peaks averaged in adjacent pairs.

    A tank current with even harmonics has unequal positive and negative
    peaks; pairing them keeps that alternation out of the flatness test.
    """
    times, peaks = envelope(time, signal)
    return 0.5 * (times[:-1] + times[1:]), 0.5 * (peaks[:-1] + peaks[1:])


def settled_amplitude(time, current, window=SETTLE_WINDOW_S):
    """Tank-current amplitude, refused unless settled over the last `window` seconds."""
    if time[-1] - time[0] < window:
        raise MeasureError(f"run shorter than the {1e9 * window:g} ns settling window")
    start = time[-1] - window
    times, peaks = cycle_envelope(time, current)
    last = peaks[times >= start]
    if len(last) < 8:
        raise MeasureError("too few half cycles in the settling window")
    if np.min(last) < ENVELOPE_MIN_A:
        raise MeasureError(
            f"tank current {1e3 * np.min(last):.2f} mA below {1e3 * ENVELOPE_MIN_A:.0f} mA")
    spread = (np.max(last) - np.min(last)) / np.mean(last)
    if spread > ENVELOPE_FLAT:
        raise MeasureError(f"tank-current envelope not flat: {100 * spread:.2f} % spread")
    return fundamental(time, current, start)


def t90(time, current, start):
    """Time from `start` until the envelope last crosses 90 % of its final value."""
    final = settled_amplitude(time, current)
    times, peaks = cycle_envelope(time, current)
    below = np.nonzero(peaks < 0.9 * final)[0]
    if len(below) == 0:
        raise MeasureError("envelope never below 90 %: no start-up seen")
    index = below[-1]
    if index + 1 >= len(peaks):
        raise MeasureError("envelope ends below 90 %")
    low, high = peaks[index], peaks[index + 1]
    fraction = (0.9 * final - low) / (high - low)
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    return crossing - start


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file: tank current, OUTP - OUTN, supply power")
    parser.add_argument("--enable", type=float, default=1e-9, help="EN edge time, s")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    try:
        time, (current, output, power) = read_wrdata(args.data, 3)
        amplitude = settled_amplitude(time, current)
        start = time[-1] - SETTLE_WINDOW_S
        figures = {
            "f_ghz": frequency(time, current, start) / 1e9,
            "i_tank_ma": 1e3 * amplitude,
            "swing_mvpp": 2e3 * fundamental(time, output, start),
            "t90_ns": 1e9 * t90(time, current, args.enable),
            "power_mw": 1e3 * cycle_mean(time, power, current, start),
        }
    except (MeasureError, OSError) as error:
        print(f"measure: refused: {error}", file=sys.stderr)
        return 1
    print_figures(figures, args.prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
