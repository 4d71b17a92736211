"""Tests of the model's measurement code and equations"""

import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from model import blocks, equations, numeric, records  # noqa: E402
from model.numeric import MeasurementError  # noqa: E402
import core  # noqa: E402

FREQUENCY = np.logspace(1, 5, 81)


# zero and level crossings

@pytest.mark.parametrize("root", [1.2013, 1.19937])
def test_crossing_of_rising_line(root):
    x = np.arange(1.14, 1.26, 0.001)
    assert numeric.crossing(x, 173e-6 * (x - root)) == pytest.approx(root, abs=1e-9)


def test_crossing_of_falling_line():
    x = np.linspace(0.0, 3.3, 331)
    y = 5e-3 - 2e-3 * x
    assert numeric.crossing(x, y) == pytest.approx(2.5, abs=1e-9)


def test_crossing_of_level_on_exponential():
    gate = np.arange(1.8, 2.6, 0.002)
    current = 1e-2 * np.exp(-(gate - 1.8) / 0.06)
    expected = 1.8 - 0.06 * math.log(110e-6 / 1e-2)
    assert numeric.crossing(gate, current, 110e-6) == pytest.approx(expected, abs=2e-5)


def test_crossing_takes_the_first_of_two():
    x = np.linspace(0, 4, 401)
    y = (x - 1.0) * (x - 3.0)
    assert numeric.crossing(x, y) == pytest.approx(1.0, abs=1e-3)


def test_crossing_on_a_grid_point():
    assert numeric.crossing([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0]) == 1.0


def test_crossing_from_wrdata_file():
    table = numeric.read_columns(CASES / "model_wrdata_line.txt", 2)
    assert table.shape == (9, 2)
    assert numeric.crossing(table[:, 0], table[:, 1]) == pytest.approx(1.2013, abs=1e-9)
    assert numeric.slope(table[:, 0], table[:, 1]) == pytest.approx(173e-6, rel=1e-9)


def test_crossing_never_reached_raises():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        numeric.crossing(x, x + 0.5)


def test_crossing_rejects_bad_curves():
    with pytest.raises(MeasurementError):
        numeric.crossing([1.0], [0.0])
    with pytest.raises(MeasurementError):
        numeric.crossing([0.0, 1.0, 2.0], [-1.0, 1.0])
    with pytest.raises(MeasurementError):
        numeric.crossing([0.0, 1.0, 2.0], [-1.0, float("nan"), 1.0])


# slopes

def test_slope_of_known_lines():
    x = np.linspace(-0.02, 0.02, 5)
    assert numeric.slope(x, 2.5 - x / 51e6) == pytest.approx(-1 / 51e6, rel=1e-9)
    assert numeric.slope(x[::-1], 3.0 * x[::-1] + 1.0) == pytest.approx(3.0, rel=1e-12)


def test_slope_at_uses_only_the_window():
    x = np.linspace(0.0, 2.0, 201)
    y = np.where(x < 1.0, 2.0 * x, 2.0 + 5.0 * (x - 1.0))
    assert numeric.slope_at(x, y, 0.5, 0.1) == pytest.approx(2.0, rel=1e-9)
    assert numeric.slope_at(x, y, 1.5, 0.1) == pytest.approx(5.0, rel=1e-9)


def test_slope_needs_spread_in_x():
    with pytest.raises(MeasurementError):
        numeric.slope([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError):
        numeric.slope_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 5.0, 0.5)


# noise integrals

def test_flat_density_integral():
    density = np.full_like(FREQUENCY, (25.7e-9) ** 2)
    expected = (25.7e-9) ** 2 * (1e5 - 10)
    assert numeric.integrate_density(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_density_integral():
    corner = 1e-12
    density = corner * 10 / FREQUENCY
    expected = corner * 10 * math.log(1e4)
    assert numeric.integrate_density(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)


def test_flat_plus_one_over_f_on_a_coarse_grid():
    frequency = np.logspace(1, 5, 9)
    white, flicker = 4e-16, 2e-13
    density = white + flicker / frequency
    expected = white * (1e5 - 10) + flicker * math.log(1e4)
    assert numeric.integrate_density(frequency, density) == pytest.approx(expected, rel=0.02)
    assert numeric.rms(frequency, density) == pytest.approx(math.sqrt(expected), rel=0.01)


def test_noise_integral_rejects_bad_input():
    with pytest.raises(MeasurementError):
        numeric.integrate_density(FREQUENCY[::-1], np.ones_like(FREQUENCY))
    with pytest.raises(MeasurementError):
        numeric.integrate_density(FREQUENCY, -np.ones_like(FREQUENCY))
    with pytest.raises(MeasurementError):
        numeric.integrate_density(np.linspace(0, 10, 5), np.ones(5))


# worst of several

@pytest.mark.parametrize("values", [[0.012, -0.031, 0.020], [-0.031, 0.020, 0.012]])
def test_worst_picks_farthest_from_zero(values):
    assert numeric.worst(values) == -0.031


@pytest.mark.parametrize("values", [[1.7892, 1.8076], [1.8076, 1.7892]])
def test_worst_picks_farthest_from_target(values):
    assert numeric.worst(values, 1.8) == 1.7892


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError):
        numeric.worst([])
    with pytest.raises(MeasurementError):
        numeric.worst([1.0, float("nan")])


# ngspice output

def test_parse_values_of_a_run():
    text = (CASES / "model_ngspice_values.log").read_text()
    values = numeric.parse_values(text, ["ground_ua", "vout_light_v", "vout_heavy_v"])
    assert values["ground_ua"] == pytest.approx(49.96268)
    assert values["refss_error_mv"] == pytest.approx(-3.0368e-4)
    assert values["vout_heavy_v"] - values["vout_light_v"] == pytest.approx(-49e-6, abs=1e-9)
    assert values["v(xcore.ready)"] == pytest.approx(3.2999997511)
    assert "reference" not in values


def test_parse_values_missing_name_raises():
    text = (CASES / "model_ngspice_truncated.log").read_text()
    with pytest.raises(MeasurementError, match="vout_light_v"):
        numeric.parse_values(text, ["ground_ua", "vout_light_v"])


def test_parse_values_nan_raises():
    text = (CASES / "model_ngspice_nan.log").read_text()
    with pytest.raises(MeasurementError):
        numeric.parse_values(text)


@pytest.mark.parametrize("name", ["model_wrdata_short_row.txt", "model_wrdata_text.txt",
                                  "model_wrdata_empty.txt"])
def test_garbled_wrdata_raises(name):
    with pytest.raises(MeasurementError):
        numeric.read_columns(CASES / name, 2)


def test_missing_wrdata_raises():
    with pytest.raises(OSError):
        numeric.read_columns(CASES / "model_no_such_file.txt", 2)


# equations

def test_vout_from_offset_and_ratio():
    assert equations.vout(1.2, 1e-3, 2 / 3) == pytest.approx(1.8015, rel=1e-12)
    assert equations.vout(1.2, -1e-3, 0.6) == pytest.approx(1.998333333, rel=1e-9)


def test_load_step_sign_and_size():
    dvos = equations.offset_step(-0.318, equations.ota_gain(173e-6, 56e6))
    assert dvos == pytest.approx(-0.318 / 9688, rel=1e-9)
    assert equations.load_step(dvos, 2 / 3) == pytest.approx(-49.2e-6, rel=0.01)


def test_line_regulation_terms():
    assert equations.line_regulation(0.0, 1.0, 1e4, 2 / 3) == 0.0
    assert equations.line_regulation(86e-6, 1.0, 1e4, 2 / 3) == pytest.approx(129e-6, rel=1e-9)
    assert equations.line_regulation(0.0, 1.05, 1e4, 0.5) == pytest.approx(10e-6, rel=1e-9)
    assert equations.gate_tracking(31e-3, 1.04e-3) == pytest.approx(1.03355, rel=1e-4)


def test_divider_line_sign_and_size():
    # a ratio falling 30 ppm a volt at VFB 1.2 V raises VOUT 1.8 V by 54 uV a volt
    assert equations.divider_line(1.2, 2 / 3, -20e-6) == pytest.approx(54e-6, rel=1e-9)
    assert equations.divider_line(1.2, 1.0, 1e-6) == pytest.approx(-1.2e-6, rel=1e-9)
    assert equations.divider_line(1.2, 2 / 3, 0.0) == 0.0


def test_sigma_adds_in_quadrature():
    assert equations.sigma_vout(3e-3, 0.0, 0.75, 1.8) == pytest.approx(4e-3)
    assert equations.sigma_vout(0.0, 1e-3, 0.6, 1.8) == pytest.approx(3e-3)
    assert equations.sigma_vout(3e-3, 1e-3, 0.6, 1.8) == pytest.approx(math.hypot(5e-3, 3e-3))


def test_output_noise_scales_by_one_over_beta():
    density = np.full_like(FREQUENCY, 1e-16)
    expected = math.sqrt(1e-16 * (1e5 - 10)) * 1.5
    assert equations.output_noise(FREQUENCY, [density], 2 / 3) == pytest.approx(expected, rel=1e-9)
    both = equations.output_noise(FREQUENCY, [density, 3 * density], 2 / 3)
    assert both == pytest.approx(2 * expected, rel=1e-9)


def test_agreement_ratio_floor_and_fraction():
    assert equations.agreement_ratio(-48e-6, -49e-6) == pytest.approx(1e-6 / 0.3e-3)
    assert equations.agreement_ratio(-1.0e-3, -2.0e-3) == pytest.approx(2.0)
    assert equations.agreement_ratio(-2.0e-3, -1.0e-3) == pytest.approx(1e-3 / 0.3e-3)
    assert equations.agreement_ratio(49e-6, -49e-6) == pytest.approx(98e-6 / 0.3e-3)


def test_rejection_of_line_spread():
    assert equations.rejection_db(1.2, 1.2e-3) == pytest.approx(60.0)
    assert equations.rejection_db(1.2, -1.2e-4) == pytest.approx(80.0)


# simulator harness

def corner(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return blocks.Corner("typical", 3.3, 27, header, netlist, tmp_path / "run")


def test_deck_adds_core_only_when_missing(tmp_path):
    schematic = blocks.Simulator(corner(tmp_path, ".subckt ota VIN VSS inp inn out\n.ends\n"))
    assert "cells/core.spice" in schematic.deck("t", "r1 a 0 1k")
    flat = blocks.Simulator(corner(tmp_path, ".SUBCKT core VIN VSS EN VREF VFB GATE HOLD\n.ends\n"))
    deck = flat.deck("t", "r1 a 0 1k", mismatch=True)
    assert "cells/core.spice" not in deck
    assert deck.splitlines()[0].startswith("* ")
    assert ".param MC_MM_SWITCH=1" in deck


def test_environment_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.SimulationError):
        blocks.Corner.from_environment()


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_returns_values(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ground_ua = 4.99e+01")
    sim = blocks.Simulator(corner(tmp_path, "* cells\n"))
    assert sim.run("probe", "probe", "r1 a 0 1k", ["ground_ua"]) == {"ground_ua": 49.9}


@pytest.mark.parametrize("output, code", [
    ("ground_ua = 4.99e+01", 1),
    ("Error: measure  vfb0  when(WHEN) : out of interval\nground_ua = 4.99e+01", 0),
    ("doAnalyses: Too many iterations without convergence\nground_ua = 4.99e+01", 0),
    ("ground_min_ua = 4.99e+01", 0),
])
def test_run_fails_on_a_failed_simulation(tmp_path, monkeypatch, output, code):
    fake_ngspice(tmp_path, monkeypatch, output, code)
    sim = blocks.Simulator(corner(tmp_path, "* cells\n"))
    with pytest.raises(blocks.SimulationError):
        sim.run("probe", "probe", "r1 a 0 1k", ["ground_ua"])


@pytest.mark.parametrize("current, ready", [(0.4, 3.3), (39.9, 0.0)])
def test_dead_core_raises(current, ready):
    with pytest.raises(blocks.SimulationError):
        blocks.check_alive({"core_ua_x": current, "ready_v_x": ready}, "x", 3.3)


def test_live_core_passes():
    assert blocks.check_alive({"core_ua_x": 39.9, "ready_v_x": 3.3}, "x", 3.3) == 39.9


# records over corners

def records_model(**changes):
    model = {"ota": {"light": {"vos": 1e-3}}, "sigma_vos": 0.0, "beta": 2 / 3, "sigma_beta": 0.0,
             "step": -50e-6, "line": 100e-6, "vdd": 3.3}
    model.update(changes)
    return model


def test_vout_draws_without_spread_span_load_and_line():
    low, high = records.vout_draws(records_model(), np.random.default_rng(1))
    base = 1.201 / (2 / 3) - 1.8
    assert low.min() == pytest.approx(base - 50e-6 - 0.9 * 100e-6, abs=1e-12)
    assert high.max() == pytest.approx(base + 0.3 * 100e-6, abs=1e-12)


def test_vout_draws_follow_the_offset_spread():
    low, high = records.vout_draws(records_model(sigma_vos=2e-3), np.random.default_rng(1))
    assert np.std(low) == pytest.approx(3e-3, rel=0.02)


def test_regulation_samples_grouped_by_sample(tmp_path):
    folder = tmp_path / "regulation" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text((CASES / "model_regulation_values.csv").read_text())
    samples = records.regulation_samples(tmp_path)
    assert samples["typical temp=-40 sample 2"] == {"vout_low": 1.8028674688, "vout_high": 1.8031}
    assert len(samples) == 3
    assert records.regulation_samples(tmp_path / "missing") is None


def test_regulation_samples_leave_out_the_1v2_range(tmp_path):
    folder = tmp_path / "regulation" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text((CASES / "model_regulation_values_ranges.csv").read_text())
    samples = records.regulation_samples(tmp_path)
    assert sorted(samples) == ["slow temp=125 sample 1", "typical temp=-40 sample 1"]
    assert samples["typical temp=-40 sample 1"] == {"vout_low": 1.7904295666, "vout_high": 1.7906324819}


# output range

def test_range_defaults_to_1v8_without_sel(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEL", raising=False)
    assert blocks.range_from_environment() == 0


@pytest.mark.parametrize("text, sel", [("0", 0), ("1", 1), ("1.0", 1), (" 1 ", 1)])
def test_range_from_sel(monkeypatch, text, sel):
    monkeypatch.setenv("SIGNOFF_SEL", text)
    assert blocks.range_from_environment() == sel


@pytest.mark.parametrize("text", ["2", "x", "", "0.5", "-1", "nan"])
def test_bad_sel_raises(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEL", text)
    with pytest.raises(blocks.SimulationError, match="SIGNOFF_SEL"):
        blocks.range_from_environment()


@pytest.mark.parametrize("text, sel", [(None, 0), ("1", 1)])
def test_corner_carries_the_range(tmp_path, monkeypatch, text, sel):
    for name, value in {"CORNER": "typical", "VDD": "3.3", "TEMP": "27", "HEADER": "h.spice",
                        "NETLIST": "cells.spice", "DIR": str(tmp_path)}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    if text is None:
        monkeypatch.delenv("SIGNOFF_SEL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEL", text)
    assert blocks.Corner.from_environment().sel == sel


@pytest.mark.parametrize("sel, beta, vout", [(0, 2 / 3, 1.8), (1, 1.0, 1.2)])
def test_expected_vout_of_each_range(sel, beta, vout):
    assert blocks.NOMINAL_BETA[sel] == pytest.approx(beta, rel=1e-12)
    assert blocks.nominal_vout(sel) == pytest.approx(vout, rel=1e-12)
    assert equations.vout(blocks.VREF, 0.0, blocks.NOMINAL_BETA[sel]) == pytest.approx(vout, rel=1e-12)
    assert f"{blocks.nominal_vout(sel):.6g}" == f"{vout:g}"


@pytest.mark.parametrize("sel, switches", [(0, ("0", "vin")), (1, ("vin", "0"))])
def test_divider_switches_of_each_range(sel, switches):
    assert blocks.divider_switches(sel, "vin") == switches


def subckts(*extra):
    """The cells of cells/ and any extra netlists, read as layout/core.py reads them."""
    return core.read_subckts([*sorted((ROOT / "cells").glob("*.spice")), *extra])


def blocks_of(subckt, rename=None):
    """Subcircuit instances of one subcircuit as {instance: (cell, nets)}, lower case, with
    its ports renamed by rename."""
    ports, elements = subckt
    rename = dict(zip(ports, rename or ports))
    return {name.lower(): (cell.lower(), [rename.get(net, net).lower() for net in nets])
            for name, nets, cell, _ in elements if name.lower().startswith("x")}


@pytest.mark.parametrize("sel", [0, 1])
def test_regulator_holds_the_blocks_of_olera(tmp_path, sel):
    deck = tmp_path / "regulator.spice"
    deck.write_text(f".subckt regulator\n{blocks.regulator(sel)}.ends\n")
    cells = subckts(deck)
    regulator = blocks_of(cells["regulator"])
    olera = blocks_of(cells["olera"], ["vin", "0", "en", "vref", "vout", "selpin"])
    # the output discharge is off in regulation, and the regulator leaves it out
    assert set(olera) - set(regulator) == {"xdis"}
    for name, (cell, nets) in regulator.items():
        if name == "xcl":
            continue
        assert (cell, nets) == olera[name], name
        assert len(nets) == len(cells[cell][0]), name


@pytest.mark.parametrize("sel, gain", [(0, "0"), (1, "1")])
def test_regulator_drives_sel_for_its_range(sel, gain):
    lines = blocks.regulator(sel).splitlines()
    assert f"esel selsrc 0 vin 0 {gain}" in lines
    assert "rsel selsrc selpin 10k" in lines
    assert "{" not in blocks.regulator(sel)


def test_regulator_of_no_range_raises():
    with pytest.raises(blocks.SimulationError):
        blocks.regulator(2)


LINE_POINTS = "echo 'ratio_line_low = 0.66679'\necho 'ratio_line_high = 0.66676'\n"


def fake_divider_ngspice(tmp_path, monkeypatch, line_points=LINE_POINTS):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nprintf '10 1e-9\\n100000 1e-9\\n' > divider_noise.txt\n"
                      f"echo 'ratio = 1.0'\necho 'r_total = 3e10'\n{line_points}")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("sel, vout, divider", [(0, "1.8", "xdut vout vfb 0 0 on divider"),
                                                (1, "1.2", "xdut vout vfb 0 on 0 divider")])
def test_divider_deck_of_each_range(tmp_path, monkeypatch, sel, vout, divider):
    fake_divider_ngspice(tmp_path, monkeypatch)
    sim = blocks.Simulator(corner(tmp_path, "* cells\n"))
    result = blocks.measure_divider(sim, sel)
    lines = (sim.directory / "divider.sp").read_text().splitlines()
    assert f"vo vout 0 dc {vout} ac 1" in lines
    assert "von on 0 3.3" in lines
    assert divider in lines
    assert result["beta"] == 1.0


def test_divider_deck_reads_the_ratio_at_both_ends_of_the_line(tmp_path, monkeypatch):
    fake_divider_ngspice(tmp_path, monkeypatch)
    sim = blocks.Simulator(corner(tmp_path, "* cells\n"))
    result = blocks.measure_divider(sim, 0)
    lines = (sim.directory / "divider.sp").read_text().splitlines()
    low, high = lines.index("alter von dc = 2.4"), lines.index("alter von dc = 3.6")
    assert lines[low + 1:low + 3] == ["op", "let ratio_line_low = v(vfb)/v(vout)"]
    assert lines[high + 1:high + 3] == ["op", "let ratio_line_high = v(vfb)/v(vout)"]
    assert lines.index("wrdata divider_noise.txt onoise_spectrum") < low < high
    assert result["beta_line_low"] == pytest.approx(0.66679)
    assert result["beta_line_high"] == pytest.approx(0.66676)


def test_divider_without_line_points_raises(tmp_path, monkeypatch):
    fake_divider_ngspice(tmp_path, monkeypatch, line_points="echo 'ratio_line_low = 0.66679'\n")
    sim = blocks.Simulator(corner(tmp_path, "* cells\n"))
    with pytest.raises(blocks.SimulationError, match="ratio_line_high"):
        blocks.measure_divider(sim, 0)
