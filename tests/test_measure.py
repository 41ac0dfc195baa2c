# ----------------------------------------------------------------------
# test_measure.py  measurement code against known signals
# ----------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from srvco import measure

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 1e-12


def write(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.9e} {signal[index]:.9e}" for signal in signals))
            handle.write("\n")


def tank(envelope, frequency=10.07e9, length=30e-9):
    time = np.arange(0, length, STEP)
    return time, envelope(time) * np.sin(2 * np.pi * frequency * time + 0.3)


def test_sine_frequency_and_amplitude():
    time, current = tank(lambda t: 0.032 + 0 * t)
    assert measure.frequency(time, current, 5e-9) == pytest.approx(10.07e9, rel=1e-4)
    assert measure.settled_amplitude(time, current) == pytest.approx(0.032, rel=2e-3)


def test_amplitude_is_not_peak_to_peak():
    time, current = tank(lambda t: 0.025 + 0 * t)
    assert measure.fundamental(time, current, 5e-9) < 0.026


def test_harmonic_is_not_counted():
    time = np.arange(0, 20e-9, STEP)
    square = 0.1 * np.sign(np.sin(2 * np.pi * 10e9 * time))
    assert measure.fundamental(time, square, 2e-9) == pytest.approx(4 * 0.1 / np.pi, rel=5e-3)


def test_t90_of_known_envelope():
    time, current = tank(lambda t: 0.03 * (1 - np.exp(-np.maximum(t - 1e-9, 0) / 2e-9)), length=40e-9)
    expected = 2e-9 * np.log(10)
    assert measure.t90(time, current, 1e-9) == pytest.approx(expected, abs=0.1e-9)


def test_even_harmonic_is_not_unsettled():
    time, current = tank(lambda t: 0.032 + 0 * t)
    current = current + 0.002 * np.sin(2 * np.pi * 2 * 10.07e9 * time + 1.0)
    assert measure.settled_amplitude(time, current) == pytest.approx(0.032, rel=2e-3)


def test_decaying_tank_fails():
    time, current = tank(lambda t: 0.1 * np.exp(-t / 100e-9))
    with pytest.raises(measure.MeasureError, match="not flat"):
        measure.settled_amplitude(time, current)


def test_growing_envelope_fails():
    time, current = tank(lambda t: 0.025 * (1 + t / 100e-9))
    with pytest.raises(measure.MeasureError, match="not flat"):
        measure.settled_amplitude(time, current)


def test_small_tank_current_fails():
    time, current = tank(lambda t: 0.015 + 0 * t)
    with pytest.raises(measure.MeasureError, match="below"):
        measure.settled_amplitude(time, current)


def test_command_prints_figures(tmp_path, capsys):
    time, current = tank(lambda t: 0.032 * (1 - np.exp(-np.maximum(t - 1e-9, 0) / 1e-9)))
    output = 0.3 * current / 0.032
    power = 0.114 + 0.02 * np.cos(2 * np.pi * 2 * 10.07e9 * time)
    path = tmp_path / "osc.dat"
    write(path, time, current, output, power)
    assert measure.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_ghz"]) == pytest.approx(10.07, rel=1e-4)
    assert float(printed["i_tank_ma"]) == pytest.approx(32, rel=5e-3)
    assert float(printed["swing_mvpp"]) == pytest.approx(600, rel=5e-3)
    assert float(printed["power_mw"]) == pytest.approx(114, rel=1e-3)


def test_supply_mean_is_over_whole_cycles():
    time, current = tank(lambda t: 0.032 + 0 * t)
    ripple = 0.05 * np.sin(2 * np.pi * 10.07e9 * time + 0.3) ** 2
    assert measure.cycle_mean(time, ripple, current, 5e-9) == pytest.approx(0.025, rel=2e-3)


@pytest.mark.parametrize("name, reason", [("truncated.dat", "fields, expected 6"),
                                          ("garbled.dat", "unparsed line")])
def test_bad_ngspice_output_fails(name, reason, capsys):
    assert measure.main([str(CASES / name)]) == 1
    error = capsys.readouterr().err
    assert "refused" in error and reason in error


def test_repeated_breakpoint_is_read(tmp_path):
    time, current = tank(lambda t: 0.032 + 0 * t)
    time = np.insert(time, 5000, time[5000])
    current = np.insert(current, 5000, current[5000])
    path = tmp_path / "repeat.dat"
    write(path, time, current, current)
    read, (values, _) = measure.read_wrdata(path, 2)
    assert len(read) == len(time) - 1 and np.all(np.diff(read) > 0)


def test_backward_time_fails(tmp_path):
    time, current = tank(lambda t: 0.032 + 0 * t)
    time[5000], time[5001] = time[5001], time[5000]
    path = tmp_path / "backward.dat"
    write(path, time, current, current)
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_wrdata(path, 2)


def test_missing_file_fails(capsys):
    assert measure.main([str(CASES / "absent.dat")]) == 1
