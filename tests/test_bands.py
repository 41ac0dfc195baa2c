# ----------------------------------------------------------------------
# test_bands.py  coverage and pushing from known runs
# ----------------------------------------------------------------------
import numpy as np
import pytest

from srvco import bands

STEP = 1e-12


def write_run(path, frequency, amplitude=0.032, length=15e-9, growth=0.0):
    time = np.arange(0, length, STEP)
    envelope = amplitude * (1 + growth * time / length)
    current = envelope * np.sin(2 * np.pi * frequency * time + 0.2)
    with open(path, "w") as handle:
        for moment, value in zip(time, current):
            handle.write(f"{moment:.9e} {value:.9e} {moment:.9e} {10 * value:.9e}\n")


SPANS = {"00": (10.20e9, 10.90e9), "01": (9.90e9, 10.50e9),
         "10": (9.60e9, 10.10e9), "11": (9.10e9, 9.70e9)}


def test_coverage_of_known_spans():
    low, high, overlap = bands.coverage(SPANS)
    assert low == 9.10e9 and high == 10.90e9
    assert overlap == pytest.approx(0.10e9)


def test_gap_is_negative_overlap():
    spans = dict(SPANS, **{"10": (9.60e9, 9.85e9)})
    assert bands.coverage(spans)[2] == pytest.approx(-0.05e9)


@pytest.mark.parametrize("swap", [False, True])
def test_least_overlap_in_both_orders(swap):
    spans = dict(SPANS)
    if swap:
        spans["00"], spans["11"] = (10.30e9, 10.90e9), (9.10e9, 9.65e9)
    overlap = bands.coverage(spans)[2]
    assert overlap == pytest.approx(0.05e9 if swap else 0.10e9)


@pytest.mark.parametrize("low, high, expected", [
    ({"00": 10.000e9, "11": 9.000e9}, {"00": 10.006e9, "11": 9.003e9}, 50e6),
    ({"00": 10.000e9, "11": 9.000e9}, {"00": 10.003e9, "11": 8.994e9}, 50e6),
])
def test_pushing_takes_the_worst_band_in_both_orders(low, high, expected):
    assert bands.pushing(low, high, 0.12) == pytest.approx(expected)


def write_spans(folder):
    for code, (f_low, f_high) in SPANS.items():
        write_run(folder / f"tune_{code}_0.dat", f_high)
        write_run(folder / f"tune_{code}_1.2.dat", f_low)


def test_tune_folder(tmp_path):
    write_spans(tmp_path)
    figures = bands.tune(tmp_path)
    assert figures["f_min_ghz"] == pytest.approx(9.10, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(10.90, rel=1e-4)
    assert figures["overlap_min_mhz"] == pytest.approx(100, abs=2)
    assert figures["i_tank_b11_hi_ma"] == pytest.approx(32, rel=5e-3)


def test_dead_point_refuses_the_bench(tmp_path, capsys):
    write_spans(tmp_path)
    write_run(tmp_path / "tune_10_1.2.dat", 9.6e9, amplitude=0.004)
    assert bands.main(["tune", str(tmp_path)]) == 1
    assert "below" in capsys.readouterr().err


def test_growing_point_refuses_the_bench(tmp_path, capsys):
    write_spans(tmp_path)
    write_run(tmp_path / "tune_01_0.dat", 10.5e9, growth=0.05)
    assert bands.main(["tune", str(tmp_path)]) == 1
    assert "not flat" in capsys.readouterr().err


def test_missing_point_refuses_the_bench(tmp_path):
    assert bands.main(["tune", str(tmp_path)]) == 1
