# ----------------------------------------------------------------------
# fm.py  frequency-noise paths from the fm_noise bench
# ----------------------------------------------------------------------
"""Prints the fm_noise figures from what the bench wrote in its folder.

Each path's term is S_f / (2 df^2) at df = 1 MHz, with S_f the sum over
its nodes of (df/dv)^2 S_v. The bench's copy of the top level must match
spice/srvco.spice apart from its probe elements, else the run is refused.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from srvco.measure import (ENVELOPE_FLAT, ENVELOPE_MIN_A, MeasureError, cycle_envelope,
                           cycle_mean, print_figures, read_wrdata, rising_crossings)

OFFSET_HZ = 1e6
SHARE_TOLERANCE = 0.02
MIN_WINDOW_S = 2e-9
FIRST_WINDOW_S = 3e-9
MIN_CYCLES = 10
MIN_NODE_STEP_V = 2e-3

VAR = "xdut.xvar."
BANK = "xdut.xbank."
BIAS = "xdut.xbias."
TAILS = {"tail1": "xdut.xcore.xmt1.", "tail2": "xdut.xcore.xmt2."}

VAR_NODES = ("outer_x", "outer_y", "middle_x", "middle_y", "common")
PLATES = {"plate_x1": "plate1", "plate_y1": "plate1", "plate_x0": "plate0", "plate_y0": "plate0"}
OUTPUTS = VAR_NODES + tuple(PLATES) + ("vvar", "xy_cm", "vtail", "vb", "tail1", "tail2")

# probe: wrdata column of the node it charges (None for a source step),
# and the settling time before its after-window
PROBES = {
    "common": (1, 1e-9),
    "outer": (2, 1e-9),
    "middle": (3, 1e-9),
    "middle_back": (3, 1e-9),
    "plate1": (4, 1e-9),
    "plate0": (5, 1e-9),
    "cm": (None, 1e-9),
    "vtail": (None, 8e-9),
    "vb": (None, 8e-9),
    "tail": (None, 8e-9),
}
STEP_COLUMNS = 6

PROBE_ELEMENT = re.compile(r"^[vih]probe", re.IGNORECASE)
PROBE_SUFFIX = re.compile(r"_probe\b", re.IGNORECASE)


# ----------------------------------------------------------------------
# noise listings
# ----------------------------------------------------------------------
def read_listing(path):
    """Name and value of every line of an ngspice `print all` listing."""
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            name, equals, value = text.rpartition(" = ")
            try:
                if not equals or not name:
                    raise ValueError
                entries.append((name, float(value)))
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line {text[:60]!r}")
    return entries


def device_path(name):
    """Instance path of a share: onoise_n.xdut.xvar.xr1.nr1 -> xdut.xvar.xr1.nr1."""
    rest = name[len("onoise_"):]
    if len(rest) > 2 and rest[1] == ".":
        return rest[2:]
    return rest


class Noise:
    """One .noise point: its output and input noise and each device's total.

    ngspice lists a device's total and then its parts under the total's
    name plus a suffix (_thermal, _ic, "_body thermal noise" ...); the parts
    are dropped. The totals must add up to the output noise.
    """

    def __init__(self, path):
        entries = read_listing(path)
        values = {}
        for name, value in entries:
            values.setdefault(name, []).append(value)
        for required in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            if len(values.get(required, [])) != 1:
                raise MeasureError(f"{path}: no single {required}")
        if not math.isclose(values["frequency"][0], OFFSET_HZ, rel_tol=1e-6):
            raise MeasureError(f"{path}: noise at {values['frequency'][0]:g} Hz, not 1 MHz")
        self.output = values["onoise_spectrum"][0]
        self.input = values["inoise_spectrum"][0]
        if not (self.output > 0 and math.isfinite(self.output)):
            raise MeasureError(f"{path}: output noise {self.output!r}")

        names = {name for name in values if name.startswith("onoise_")} - {"onoise_spectrum"}
        self.devices = {}
        for name in names:
            if any(name[:index] in names for index, char in enumerate(name) if char == "_"):
                continue
            if len(values[name]) != 1:
                raise MeasureError(f"{path}: device {name} listed twice")
            value = values[name][0]
            if not (value >= 0 and math.isfinite(value)):
                raise MeasureError(f"{path}: device {name} reads {value!r}")
            self.devices[device_path(name)] = value
        if not self.devices:
            raise MeasureError(f"{path}: no device shares")
        listed = sum(value ** 2 for value in self.devices.values())
        if abs(listed / self.output ** 2 - 1) > SHARE_TOLERANCE:
            raise MeasureError(f"{path}: device shares add to {math.sqrt(listed):.4g} V/rtHz "
                               f"against {self.output:.4g}")

    def power(self, prefix):
        """Noise power of the devices under one instance path."""
        shares = [value ** 2 for path, value in self.devices.items() if path.startswith(prefix)]
        if not shares:
            raise MeasureError(f"no device under {prefix}")
        return sum(shares)

    @property
    def gain(self):
        """Magnitude of the gain from the input source to the output."""
        if not (self.input > 0 and math.isfinite(self.input)):
            raise MeasureError(f"input noise {self.input!r}, no gain")
        return self.output / self.input


def node_noise(folder):
    """Noise power at 1 MHz on each node, V^2/Hz (A^2/Hz for the tails)."""
    noise = {name: Noise(folder / f"fm_noise_{name}.txt") for name in OUTPUTS}
    power = {name: noise[name].power(VAR) for name in VAR_NODES}
    vvar = noise["vvar"].power(BIAS)
    power["vvar"] = vvar
    for plate in PLATES:
        power[f"{plate}_bank"] = noise[plate].power(BANK)
        power[f"{plate}_gain"] = noise[plate].gain
        power[plate] = power[f"{plate}_bank"] + power[f"{plate}_gain"] ** 2 * vvar
    for name in ("xy_cm", "vtail", "vb"):
        power[name] = noise[name].output ** 2
    for tail, prefix in TAILS.items():
        power[tail] = noise[tail].power(prefix)
        power[f"{tail}_all"] = noise[tail].output ** 2
    return power


# ----------------------------------------------------------------------
# steps
# ----------------------------------------------------------------------
def read_schedule(path):
    """Stop time and, in run order, each probe's time and size."""
    stop, steps = None, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 3:
                    raise ValueError
                name, moment, size = fields[0], float(fields[1]), float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}")
            if name == "stop":
                stop = moment
            elif name in PROBES:
                steps.append((name, moment, size))
            else:
                raise MeasureError(f"{path}:{number}: unknown probe {name}")
    if stop is None or sorted(name for name, _, _ in steps) != sorted(PROBES):
        raise MeasureError(f"{path}: schedule incomplete")
    steps.sort(key=lambda step: step[1])
    return stop, steps


def windows(stop, steps):
    """Before and after windows of each step, each from a settled point to the next step."""
    result = {}
    for index, (name, moment, _) in enumerate(steps):
        if index == 0:
            begin = moment - FIRST_WINDOW_S
        else:
            previous, earlier, _ = steps[index - 1]
            begin = earlier + PROBES[previous][1]
        end = steps[index + 1][1] if index + 1 < len(steps) else stop
        before, after = (begin, moment), (moment + PROBES[name][1], end)
        for window in (before, after):
            if window[1] - window[0] < MIN_WINDOW_S:
                raise MeasureError(f"{name}: window {1e9 * window[0]:.1f}-{1e9 * window[1]:.1f} ns "
                                   "too short")
        result[name] = before, after
    return result


def window_frequency(crossings, window):
    inside = crossings[(crossings >= window[0]) & (crossings <= window[1])]
    if len(inside) < MIN_CYCLES + 1:
        raise MeasureError(f"{len(inside)} crossings in {1e9 * window[0]:.1f}-{1e9 * window[1]:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settled_window(time, current, window):
    """Tank-current amplitude over a window, refused unless alive and flat."""
    times, peaks = cycle_envelope(time, current)
    peaks = peaks[(times >= window[0]) & (times <= window[1])]
    label = f"{1e9 * window[0]:.1f}-{1e9 * window[1]:.1f} ns"
    if len(peaks) < 2 * MIN_CYCLES:
        raise MeasureError(f"too few half cycles in {label}")
    if np.min(peaks) < ENVELOPE_MIN_A:
        raise MeasureError(f"tank current {1e3 * np.min(peaks):.2f} mA in {label}")
    spread = (np.max(peaks) - np.min(peaks)) / np.mean(peaks)
    if spread > ENVELOPE_FLAT:
        raise MeasureError(f"tank-current envelope not flat in {label}: {100 * spread:.2f} %")
    return float(np.mean(peaks))


def window_mean(time, signal, current, window):
    inside = (time >= window[0]) & (time <= window[1])
    return cycle_mean(time[inside], signal[inside], current[inside], window[0])


def read_run(folder, name, stop=None):
    """Time, tank current, probe-node columns and rising crossings of one run.

    With `stop` the run must reach it; without, check_end is left to the caller.
    """
    if not (folder / name).is_file():
        raise MeasureError(f"{name}: missing")
    time, columns = read_wrdata(folder / name, STEP_COLUMNS)
    run = time, columns, rising_crossings(time, columns[0])
    if stop is not None:
        check_end(run, name, stop)
    return run


def check_end(run, name, stop):
    """Refuses a run that ends before `stop`."""
    time = run[0]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: run ends at {1e9 * time[-1]:.2f} ns, before {1e9 * stop:.2f} ns")


def slopes(folder):
    """df/dv of each probe in Hz/V (Hz/A for the tail current), and the rest point.

    Each step's frequency and node changes are taken against the same windows
    of an unstepped run from the same kick, so that the settling the two runs
    share (amplitude after the kick, the slow nodes) drops out.
    """
    stop, steps = read_schedule(folder / "fm_schedule.txt")
    spans = windows(stop, steps)
    stepped = read_run(folder, "fm_steps.dat")

    # The deck ends a dead stepped run before its first step and skips the
    # unstepped run, so that case is refused here on the first window, before
    # the run's length is checked or the unstepped run is read.
    settled_window(stepped[0], stepped[1][0], spans[steps[0][0]][0])
    check_end(stepped, "fm_steps.dat", stop)
    unstepped = read_run(folder, "fm_rest.dat", stop)

    def change_in(run, name, window_pair):
        time, columns, crossings = run
        current = columns[0]
        before, after = window_pair
        for window in (before, after):
            settled_window(time, current, window)
        shift = window_frequency(crossings, after) - window_frequency(crossings, before)
        column = PROBES[name][0]
        if column is None:
            return shift, None
        move = (window_mean(time, columns[column], current, after)
                - window_mean(time, columns[column], current, before))
        return shift, move

    result = {}
    for name, _, size in steps:
        shift, move = change_in(stepped, name, spans[name])
        drift, creep = change_in(unstepped, name, spans[name])
        if move is None:
            change = size
        else:
            change = move - creep
            if abs(change) < MIN_NODE_STEP_V:
                raise MeasureError(f"{name}: node moved {1e3 * change:.3f} mV, pulse not seen")
        result[name] = (shift - drift) / change
        result[f"{name}_step"] = change
        result[f"{name}_drift_hz"] = drift

    # The middle node is balanced, so its one-sided step reads the curvature
    # as much as the slope: its df/dv is the centred one, from +dv to -dv.
    result["middle_one_sided"] = result["middle"]
    result["middle"] = result.pop("middle_back")
    result["middle_step"] = -result.pop("middle_back_step") / 2
    result["middle_drift_hz"] = result.pop("middle_back_drift_hz")

    time, columns, crossings = unstepped
    first = spans[steps[0][0]][0]
    result["rest_hz"] = window_frequency(crossings, first)
    result["rest_amplitude"] = settled_window(time, columns[0], first)
    return result


# ----------------------------------------------------------------------
# paths
# ----------------------------------------------------------------------
def dbc(frequency_noise):
    """Phase noise at 1 MHz from a frequency-noise density in Hz^2/Hz."""
    return 10 * math.log10(frequency_noise / (2 * OFFSET_HZ ** 2))


def paths(power, slope):
    """Frequency-noise density of each path, Hz^2/Hz.

    Powers add within a path, so correlations are left out: what one device
    puts on two nodes (a line's noise reaching the next node through the
    varactors), the X/Y common mode that VTAIL and VB also drive through the
    core (counted in the common-mode and again in the reference path), and
    the tails' VTAIL part (left out of the tail terms, which keep only the
    tails' own devices). The y side reuses the x side's df/dv by symmetry.
    VVAR is one node feeding all four plates, so its part adds in amplitude,
    as if the four plates moved in phase.
    """
    lines = (slope["outer"] ** 2 * (power["outer_x"] + power["outer_y"])
             + slope["middle"] ** 2 * (power["middle_x"] + power["middle_y"])
             + slope["common"] ** 2 * power["common"])
    reference = sum(slope[PLATES[plate]] * power[f"{plate}_gain"] for plate in PLATES)
    plates = (sum(slope[PLATES[plate]] ** 2 * power[f"{plate}_bank"] for plate in PLATES)
              + reference ** 2 * power["vvar"])
    common_mode = slope["cm"] ** 2 * power["xy_cm"]
    references = (slope["vtail"] ** 2 * power["vtail"] + slope["vb"] ** 2 * power["vb"]
                  + slope["tail"] ** 2 * (power["tail1"] + power["tail2"]))
    return {"var_lines": lines, "plates": plates, "common_mode": common_mode,
            "references": references}


def figures(folder):
    power = node_noise(folder)
    slope = slopes(folder)
    terms = paths(power, slope)

    result = {
        "f_rest_ghz": slope["rest_hz"] / 1e9,
        "i_tank_rest_ma": 1e3 * slope["rest_amplitude"],
    }
    for path in ("var_lines", "common_mode", "plates", "references"):
        result[f"pn_{path}_dbc"] = dbc(terms[path])
    result["pn_fm_total_dbc"] = dbc(sum(terms.values()))
    result["xy_cm_nv"] = 1e9 * math.sqrt(power["xy_cm"])

    for node in VAR_NODES + tuple(PLATES) + ("vvar", "vtail", "vb"):
        result[f"{node}_nv"] = 1e9 * math.sqrt(power[node])
    for tail in TAILS:
        result[f"{tail}_pa"] = 1e12 * math.sqrt(power[tail])
        result[f"{tail}_all_pa"] = 1e12 * math.sqrt(power[f"{tail}_all"])
    for plate in PLATES:
        result[f"{plate}_vvar_gain"] = power[f"{plate}_gain"]

    for probe in ("outer", "middle", "common", "plate1", "plate0", "cm", "vtail", "vb"):
        result[f"{probe}_mhz_per_v"] = slope[probe] / 1e6
    result["tail_mhz_per_ma"] = slope["tail"] / 1e9
    for probe in ("outer", "middle", "common", "plate1", "plate0"):
        result[f"{probe}_step_mv"] = 1e3 * slope[f"{probe}_step"]
    result["middle_one_sided_mhz_per_v"] = slope["middle_one_sided"] / 1e6
    for probe in PROBES:
        if probe != "middle_back":
            result[f"{probe}_drift_mhz"] = slope[f"{probe}_drift_hz"] / 1e6
    return result


# ----------------------------------------------------------------------
# the bench's copy of the top level
# ----------------------------------------------------------------------
def subcircuit(text, name):
    """Pins and element lines of one .subckt, comments dropped, case folded."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    body, pins = None, None
    for line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name.lower():
            body, pins = [], fields[2:]
        elif body is not None and fields[0] == ".ends":
            return pins, body
        elif body is not None:
            body.append(" ".join(fields))
    raise MeasureError(f"no complete .subckt {name}")


def mirror(deck_text, top_text):
    """Refuses a bench copy that differs from the top level but for its probes."""
    pins, body = subcircuit(deck_text, "srvco_fm")
    top_pins, top_body = subcircuit(top_text, "srvco")
    copied = [PROBE_SUFFIX.sub("", line) for line in body if not PROBE_ELEMENT.match(line)]
    if pins != top_pins:
        raise MeasureError(f"bench copy pins {pins} differ from srvco {top_pins}")
    if copied != top_body:
        extra = sorted(set(copied) - set(top_body))
        missing = sorted(set(top_body) - set(copied))
        raise MeasureError(f"bench copy differs from spice/srvco.spice: extra {extra}, "
                           f"missing {missing}")


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--deck", type=pathlib.Path, default=pathlib.Path("benches/fm_noise.sp"))
    parser.add_argument("--top", type=pathlib.Path, default=pathlib.Path("spice/srvco.spice"))
    args = parser.parse_args(argv)
    try:
        mirror(args.deck.read_text(), args.top.read_text())
        result = figures(args.folder)
    except (MeasureError, OSError) as error:
        print(f"fm: refused: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
