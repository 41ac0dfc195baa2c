# ----------------------------------------------------------------------
# test_enable.py  start-up against the settled tank current
# ----------------------------------------------------------------------
import numpy as np
import pytest

from srvco import enable, measure

STEP = 1e-12
FREQUENCY = 10.07e9


def write_run(path, envelope, length):
    time = np.arange(0, length, STEP)
    current = envelope(time) * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    with open(path, "w") as handle:
        for moment, value in zip(time, current):
            handle.write(f"{moment:.9e} {value:.9e}\n")


def write_case(folder, code, settled_ma, plateau_ma, tau=2e-9):
    write_run(folder / f"enable_{code}_settled.dat",
              lambda t: settled_ma * 1e-3 + 0 * t, 12e-9)
    write_run(folder / f"enable_{code}_start.dat",
              lambda t: plateau_ma * 1e-3 * (1 - np.exp(-np.maximum(t - 1e-9, 0) / tau)),
              25.1e-9)


def test_plateau_short_of_settled(tmp_path):
    write_case(tmp_path, "00", 36.0, 28.8)
    figures = enable.case(tmp_path, "00")
    assert figures["b00_final_ma"] == pytest.approx(36.0, rel=3e-3)
    assert figures["b00_start_ma"] == pytest.approx(28.8, rel=3e-3)
    assert figures["b00_reach_pct"] == pytest.approx(80.0, abs=0.5)


def test_late_start_reads_its_lowest_point(tmp_path):
    # 95 % of the plateau at 20 ns after EN, rising after it
    tau = 20e-9 / np.log(20)
    write_case(tmp_path, "01", 30.0, 30.0, tau)
    assert enable.case(tmp_path, "01")["b01_reach_pct"] == pytest.approx(95.0, abs=0.5)


@pytest.mark.parametrize("settled_ma, plateau_ma", [(36.0, 30.0), (30.0, 36.0)])
def test_ratio_in_both_orders(tmp_path, settled_ma, plateau_ma):
    write_case(tmp_path, "00", settled_ma, plateau_ma)
    reach = enable.case(tmp_path, "00")["b00_reach_pct"]
    assert reach == pytest.approx(100 * plateau_ma / settled_ma, abs=0.5)


def test_unsettled_reference_is_refused(tmp_path):
    write_case(tmp_path, "00", 36.0, 36.0)
    write_run(tmp_path / "enable_00_settled.dat", lambda t: 0.036 * (1 - t / 100e-9), 12e-9)
    with pytest.raises(measure.MeasureError, match="band 00: .*not flat"):
        enable.case(tmp_path, "00")


def test_short_start_run_is_refused(tmp_path):
    write_case(tmp_path, "00", 36.0, 36.0)
    write_run(tmp_path / "enable_00_start.dat", lambda t: 0.036 + 0 * t, 24e-9)
    with pytest.raises(measure.MeasureError, match="ends too early"):
        enable.case(tmp_path, "00")


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    write_case(tmp_path, "00", 36.0, 36.0)
    (tmp_path / "enable_01_settled.dat").write_text("0 1e-3\nnot a number\n" * 10)
    assert enable.main([str(tmp_path)]) == 1
    assert "band 01" in capsys.readouterr().err
    (tmp_path / "enable_01_settled.dat").unlink()
    assert enable.main([str(tmp_path)]) == 1
