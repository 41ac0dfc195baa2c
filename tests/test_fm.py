# ----------------------------------------------------------------------
# test_fm.py  frequency-noise paths against known answers
# ----------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from srvco import fm
from srvco.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = 2e-12
REST_HZ = 10.56e9
AMPLITUDE = 0.037
STOP = 83e-9

# probe: time, size (A for a charge pulse, V or A for a source step),
# node step it makes (V), true df/dv (Hz/V or Hz/A)
SCHEDULE = {
    "common": (13e-9, 1e-3, 10e-3, -0.8e9),
    "outer": (17e-9, 0.6e-3, 22e-3, -0.45e9),
    "middle": (21e-9, 0.06e-3, 30e-3, 0.02e9),
    "middle_back": (25e-9, -0.12e-3, -60e-3, 0.02e9),
    "plate1": (29e-9, 0.3e-3, 60e-3, 0.09e9),
    "plate0": (33e-9, 0.15e-3, 60e-3, 0.05e9),
    "cm": (37e-9, 10e-3, None, 1.1e9),
    "vtail": (41e-9, 5e-3, None, -1.3e9),
    "vb": (55e-9, 5e-3, None, 0.45e9),
    "tail": (69e-9, 1e-3, None, -5e9),
}


def close(value, rel=1e-6):
    """Relative match only: pytest.approx would pass any two values under 1e-12."""
    return pytest.approx(value, rel=rel, abs=0)


# ----------------------------------------------------------------------
# synthetic bench output
# ----------------------------------------------------------------------
def listing(path, devices, frequency=1e6, gain=1.0, scale=1.0):
    """A `print all` listing whose device totals add up to the output."""
    output = math.sqrt(sum(value ** 2 for value in devices.values())) * scale
    lines = [f"frequency = {frequency:.10e}", f"inoise_spectrum = {output / gain:.10e}"]
    for name, value in devices.items():
        lines.append(f"{name} = {value:.10e}")
        lines.append(f"{name}_thermal = {0.9 * value:.10e}")
        lines.append(f"{name}_body 1/f noise = {0.1 * value:.10e}")
        lines.append(f"{name}_flicker = 0.0000000000e+00")
        lines.append(f"{name}_flicker = {0.2 * value:.10e}")
    lines.append(f"onoise_spectrum = {output:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_noise(folder):
    """Listings for every output; returns the node powers they imply."""
    other = {"onoise_rtune": 3e-9, "onoise_q.xdut.xcore.xq1_1.qnpn13g2": 1e-9}
    for node in fm.VAR_NODES:
        listing(folder / f"fm_noise_{node}.txt",
                {"onoise_n.xdut.xvar.xrbias_a.nr1": 3e-9, "onoise_n.xdut.xvar.xrbias_b.nr1": 4e-9,
                 "onoise_r.xdut.xvar.xccommon.r1": 0, **other})
    for plate, gain in zip(fm.PLATES, (0.55, 0.55, 0.8, 0.8)):
        listing(folder / f"fm_noise_{plate}.txt",
                {"onoise_n.xdut.xbank.xrfeed_x1.nr1": 30e-9, "onoise_n.xdut.xbias.xmp_ref": 45e-9,
                 **other}, gain=gain)
    listing(folder / "fm_noise_vvar.txt",
            {"onoise_n.xdut.xbias.xmp_ref.nsg13_lv_pmos": 60e-9,
             "onoise_n.xdut.xbias.xr_v.nr1": 80e-9, "onoise_n.xdut.xbank.xmbias_up1": 5e-9})
    for name, value in (("xy_cm", 5e-9), ("vtail", 9e-9), ("vb", 1.2e-9)):
        listing(folder / f"fm_noise_{name}.txt", {"onoise_n.xdut.xbias.xmn_loop": value})
    for tail, prefix in fm.TAILS.items():
        listing(folder / f"fm_noise_{tail}.txt",
                {f"onoise_n.{prefix}nsg13_lv_nmos": 0.3e-9, "onoise_n.xdut.xbias.xmn_loop": 4e-9})
    return {"var": 25e-18, "vvar": 1e-14, "bank": 900e-18, "xy_cm": 25e-18, "vtail": 81e-18,
            "vb": 1.44e-18, "tail": 0.09e-18}


# settling both runs share after the kick: frequency and the middle node
# drift, 2 MHz/ns and 0.5 mV/ns falling with a 10 ns time constant
DRIFT_HZ_PER_S = 2e6 / 1e-9
DRIFT_V_PER_S = 0.5e-3 / 1e-9
DRIFT_TAU_S = 10e-9


def write_run(path, time, schedule, amplitude, stepped, curvature=0.0):
    ramp = lambda at: np.clip((time - at) / 0.3e-9, 0, 1)
    settling = DRIFT_TAU_S * (1 - np.exp(-time / DRIFT_TAU_S))
    frequency = REST_HZ + DRIFT_HZ_PER_S * settling
    nodes = {"common": 0.72, "outer": 0.0, "middle": 0.36, "plate1": 0.6, "plate0": 0.6}
    columns = {name: np.full_like(time, level) for name, level in nodes.items()}
    columns["middle"] += DRIFT_V_PER_S * settling
    if stepped:
        for name, (at, size, node_step, slope) in schedule.items():
            change = node_step if node_step is not None else size
            frequency = frequency + slope * change * ramp(at)
            node = "middle" if name == "middle_back" else name
            if node in columns:
                columns[node] += node_step * ramp(at)
    offset = columns["middle"] - 0.36 - DRIFT_V_PER_S * settling
    frequency = frequency + curvature * offset ** 2
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    carrier = np.sin(phase + 0.3)
    current = amplitude * carrier
    order = [current] + [columns[name] + 0.1 * carrier for name in nodes]
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {column[index]:.9e}" for column in order) + "\n")


def write_steps(folder, schedule=SCHEDULE, stop=STOP, amplitude=AMPLITUDE, curvature=0.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    write_run(folder / "fm_steps.dat", time, schedule, amplitude, True, curvature)
    write_run(folder / "fm_rest.dat", time, schedule, amplitude, False)
    with open(folder / "fm_schedule.txt", "w") as handle:
        handle.write(f"stop {stop:g} 0\n")
        for name, (at, size, _, _) in schedule.items():
            handle.write(f"{name} {at:g} {size:g}\n")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fm")
    powers = write_noise(folder)
    write_steps(folder)
    return folder, powers


# ----------------------------------------------------------------------
# noise listings
# ----------------------------------------------------------------------
def test_parts_are_dropped_and_groups_add_powers(tmp_path):
    path = tmp_path / "fm_noise_x.txt"
    listing(path, {"onoise_n.xdut.xvar.xr1.nr1": 3e-9, "onoise_n.xdut.xvar.xr2.nr1": 4e-9,
                   "onoise_rtune": 12e-9})
    noise = fm.Noise(path)
    assert set(noise.devices) == {"xdut.xvar.xr1.nr1", "xdut.xvar.xr2.nr1", "rtune"}
    assert noise.power(fm.VAR) == close(25e-18, rel=1e-9)
    assert noise.output == close(13e-9, rel=1e-9)


def test_gain_is_output_over_input(tmp_path):
    path = tmp_path / "fm_noise_plate.txt"
    listing(path, {"onoise_n.xdut.xbank.xr1.nr1": 3e-9}, gain=0.55)
    assert fm.Noise(path).gain == pytest.approx(0.55, rel=1e-9)


def test_shares_that_miss_the_output_fail(tmp_path):
    path = tmp_path / "fm_noise_x.txt"
    listing(path, {"onoise_n.xdut.xvar.xr1.nr1": 3e-9}, scale=1.05)
    with pytest.raises(MeasureError, match="add to"):
        fm.Noise(path)


def test_empty_group_fails(tmp_path):
    path = tmp_path / "fm_noise_x.txt"
    listing(path, {"onoise_n.xdut.xvar.xr1.nr1": 3e-9})
    with pytest.raises(MeasureError, match="no device under"):
        fm.Noise(path).power(fm.BANK)


def test_wrong_frequency_fails(tmp_path):
    path = tmp_path / "fm_noise_x.txt"
    listing(path, {"onoise_n.xdut.xvar.xr1.nr1": 3e-9}, frequency=1e5)
    with pytest.raises(MeasureError, match="not 1 MHz"):
        fm.Noise(path)


def test_garbled_listing_fails(tmp_path):
    path = tmp_path / "fm_noise_x.txt"
    listing(path, {"onoise_n.xdut.xvar.xr1.nr1": 3e-9})
    path.write_text(path.read_text().replace("= 3.0", "= 3.O", 1))
    with pytest.raises(MeasureError, match="unparsed"):
        fm.Noise(path)


def test_truncated_listing_fails(tmp_path):
    path = tmp_path / "fm_noise_x.txt"
    listing(path, {"onoise_n.xdut.xvar.xr1.nr1": 3e-9, "onoise_n.xdut.xvar.xr2.nr1": 4e-9})
    path.write_text("\n".join(path.read_text().splitlines()[:7]) + "\n")
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        fm.Noise(path)


def test_node_powers(bench):
    folder, expected = bench
    power = fm.node_noise(folder)
    assert power["outer_x"] == close(expected["var"])
    assert power["vvar"] == close(expected["vvar"])
    assert power["plate_x0"] == close(expected["bank"] + 0.8 ** 2 * expected["vvar"])
    assert power["tail1"] == close(expected["tail"])
    assert power["tail1_all"] == close(expected["tail"] + 16e-18)
    assert power["vtail"] == close(expected["vtail"])


# ----------------------------------------------------------------------
# steps
# ----------------------------------------------------------------------
def test_slopes_and_signs(bench):
    folder, _ = bench
    slope = fm.slopes(folder)
    for name, (_, _, _, true) in SCHEDULE.items():
        if name == "middle_back":
            continue
        tolerance = 0.05 if name == "middle" else 0.01
        assert slope[name] == pytest.approx(true, rel=tolerance), name
    assert slope["common_step"] == close(10e-3, rel=1e-3)
    assert slope["middle_drift_hz"] > 0.5e6
    rest = REST_HZ + DRIFT_HZ_PER_S * DRIFT_TAU_S * (1 - math.exp(-11.5e-9 / DRIFT_TAU_S))
    assert slope["rest_hz"] == pytest.approx(rest, rel=1e-4)
    assert slope["rest_amplitude"] == pytest.approx(AMPLITUDE, rel=2e-3)


def test_middle_slope_is_centred(tmp_path):
    # -1 GHz/V^2 of curvature: a one-sided 30 mV step reads -30 MHz/V of it
    write_steps(tmp_path, curvature=-1e9)
    slope = fm.slopes(tmp_path)
    assert slope["middle"] == pytest.approx(0.02e9, abs=3e6)
    assert slope["middle_one_sided"] == pytest.approx(0.02e9 - 30e6, abs=3e6)
    assert slope["middle_step"] == close(30e-3, rel=1e-3)


def test_windows_from_settled_point_to_next_step():
    stop, steps = 83e-9, [(name, at, size) for name, (at, size, _, _) in SCHEDULE.items()]
    spans = fm.windows(stop, steps)
    assert spans["common"][0] == pytest.approx((10e-9, 13e-9))
    assert spans["common"][1] == pytest.approx((14e-9, 17e-9))
    assert spans["middle_back"][0] == spans["middle"][1]
    assert spans["vtail"][0] == pytest.approx((38e-9, 41e-9))
    assert spans["vtail"][1] == pytest.approx((49e-9, 55e-9))
    assert spans["vb"][0] == pytest.approx((49e-9, 55e-9))
    assert spans["tail"][1] == pytest.approx((77e-9, 83e-9))


def test_crowded_steps_fail():
    steps = [("vtail", 37e-9, 5e-3), ("vb", 47e-9, 5e-3)]
    with pytest.raises(MeasureError, match="too short"):
        fm.windows(60e-9, steps)


def test_missing_unstepped_run_fails(tmp_path):
    write_steps(tmp_path)
    (tmp_path / "fm_rest.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        fm.slopes(tmp_path)


def test_short_run_fails(tmp_path):
    write_steps(tmp_path, stop=STOP)
    lines = (tmp_path / "fm_steps.dat").read_text().splitlines()
    (tmp_path / "fm_steps.dat").write_text("\n".join(lines[:35000]) + "\n")
    with pytest.raises(MeasureError, match="before"):
        fm.slopes(tmp_path)


def test_incomplete_schedule_fails(tmp_path):
    write_steps(tmp_path, schedule={k: v for k, v in SCHEDULE.items() if k != "vb"})
    with pytest.raises(MeasureError, match="incomplete"):
        fm.slopes(tmp_path)


def test_dead_oscillation_fails(tmp_path):
    write_steps(tmp_path, amplitude=0.015)
    with pytest.raises(MeasureError, match="tank current"):
        fm.slopes(tmp_path)


def test_dead_stepped_run_fails_without_unstepped_run(tmp_path):
    write_steps(tmp_path, amplitude=0.015)
    (tmp_path / "fm_rest.dat").unlink()
    with pytest.raises(MeasureError, match=r"tank current 1[45]\.[0-9]+ mA in 10\.0-13\.0 ns"):
        fm.slopes(tmp_path)


def test_dead_stepped_run_ended_before_its_first_step_fails_on_current(tmp_path):
    write_steps(tmp_path, amplitude=0.015)
    (tmp_path / "fm_rest.dat").unlink()
    first_step = min(at for at, *_ in SCHEDULE.values())
    lines = (tmp_path / "fm_steps.dat").read_text().splitlines()
    kept = [line for line in lines if float(line.split()[0]) <= first_step + STEP]
    (tmp_path / "fm_steps.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match=r"tank current 1[45]\.[0-9]+ mA in 10\.0-13\.0 ns"):
        fm.slopes(tmp_path)


def test_missed_pulse_fails(tmp_path):
    schedule = dict(SCHEDULE, outer=(17e-9, 0.6e-3, 0.5e-3, -0.45e9))
    write_steps(tmp_path, schedule=schedule)
    with pytest.raises(MeasureError, match="pulse not seen"):
        fm.slopes(tmp_path)


# ----------------------------------------------------------------------
# paths
# ----------------------------------------------------------------------
def test_dbc_of_known_density():
    assert fm.dbc(2.0) == pytest.approx(-120, abs=1e-9)


def test_path_arithmetic():
    power = {"outer_x": 1e-18, "outer_y": 1e-18, "middle_x": 4e-16, "middle_y": 4e-16,
             "common": 1e-18, "vvar": 1e-14, "xy_cm": 1e-17, "vtail": 1e-16, "vb": 1e-18,
             "tail1": 1e-19, "tail2": 1e-19}
    for plate in fm.PLATES:
        power[f"{plate}_bank"] = 1e-15
        power[f"{plate}_gain"] = 0.5
    slope = {"outer": 0.5e9, "middle": 0.01e9, "common": -1e9, "plate1": 0.1e9, "plate0": 0.1e9,
             "cm": 1e9, "vtail": -1.3e9, "vb": 0.45e9, "tail": -5e9}
    terms = fm.paths(power, slope)
    assert terms["var_lines"] == pytest.approx(0.25 * 2 + 1e-4 * 800 + 1, rel=1e-9)
    # the plates' VVAR part adds in amplitude: (4 x 0.1e9 x 0.5)^2 x 1e-14
    assert terms["plates"] == pytest.approx(4 * 0.01 * 1e3 + 0.04 * 1e4, rel=1e-9)
    assert terms["common_mode"] == pytest.approx(10, rel=1e-9)
    assert terms["references"] == pytest.approx(169 + 0.2025 + 2 * 2.5, rel=1e-9)

    slope["plate0"] = -0.1e9
    assert fm.paths(power, slope)["plates"] == pytest.approx(40, rel=1e-9)


# ----------------------------------------------------------------------
# the bench's copy of the top level
# ----------------------------------------------------------------------
def test_bench_copy_mirrors_top_level():
    fm.mirror((ROOT / "benches" / "fm_noise.sp").read_text(),
              (ROOT / "spice" / "srvco.spice").read_text())


def test_changed_top_level_is_refused():
    top = (ROOT / "spice" / "srvco.spice").read_text().replace("c=50f", "c=60f")
    with pytest.raises(MeasureError, match="differs"):
        fm.mirror((ROOT / "benches" / "fm_noise.sp").read_text(), top)


def test_changed_pins_are_refused():
    top = (ROOT / "spice" / "srvco.spice").read_text().replace(
        ".subckt srvco VCC", ".subckt srvco VDD")
    with pytest.raises(MeasureError, match="pins"):
        fm.mirror((ROOT / "benches" / "fm_noise.sp").read_text(), top)


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
def test_command_prints_figures(bench, capsys):
    folder, _ = bench
    assert fm.main([str(folder), "--deck", str(ROOT / "benches" / "fm_noise.sp"),
                    "--top", str(ROOT / "spice" / "srvco.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["common_mhz_per_v"]) == pytest.approx(-800, rel=0.01)
    assert float(printed["tail_mhz_per_ma"]) == pytest.approx(-5, rel=0.01)
    assert float(printed["xy_cm_nv"]) == pytest.approx(5, rel=1e-6)
    # X/Y common mode: (1.1e9 x 5e-9)^2 / (2e12)
    expected = 10 * math.log10((1.1e9 * 5e-9) ** 2 / 2e12)
    assert float(printed["pn_common_mode_dbc"]) == pytest.approx(expected, abs=0.05)


def test_command_refuses_garbled_output(bench, tmp_path, capsys):
    folder, _ = bench
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    target = tmp_path / "fm_noise_vtail.txt"
    target.write_text(target.read_text().replace(" = ", " ", 1))
    assert fm.main([str(tmp_path), "--deck", str(ROOT / "benches" / "fm_noise.sp"),
                    "--top", str(ROOT / "spice" / "srvco.spice")]) == 1
    assert "refused" in capsys.readouterr().err
