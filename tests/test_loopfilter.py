import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nitdsm import kit, loopfilter, smallsignal
from nitdsm.smallsignal import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "spice" / "loop_values.spice"
CASES = ROOT / "tests" / "cases" / "loopfilter"


@pytest.fixture(scope="module")
def synthesis():
    return loopfilter.synthesize()


@pytest.fixture(scope="module")
def design(synthesis):
    return synthesis.design


def show(label, result):
    point = result.nominal
    print(f"{label}: H_inf {point.h_inf:.3f}, pole radius {point.pole_radius:.3f}, "
          f"peaks x1 {point.peaks['x1']:.3f} x2 {point.peaks['x2']:.3f} y {point.peaks['y']:.3f} V")


# known answer

def test_ntf_is_the_maximally_flat_one():
    ntf = loopfilter.synthesize_ntf()
    assert loopfilter.ntf_denominator(ntf) == pytest.approx([1.0, -0.7321, 0.2679], abs=1e-4)
    assert np.asarray(ntf.num[0][0], dtype=float) == pytest.approx([1.0, -2.0, 1.0])
    assert loopfilter.transfer_figures(ntf)["h_inf"] == pytest.approx(2.0, abs=1e-3)


def test_ideal_coefficients_are_the_known_answer():
    coefficients = loopfilter.ideal_coefficients()
    assert coefficients["k0"] == pytest.approx(0.567, abs=0.005)
    assert coefficients["l1"] == pytest.approx(1.268, abs=0.005)
    assert coefficients["l2"] == pytest.approx(0.536, abs=0.005)


def test_pulse_responses_of_the_unit_integrators():
    pulses = loopfilter.unit_pulse_responses(5)
    assert pulses[:, 0] == pytest.approx([0, 1, 0, 0, 0])
    assert pulses[:, 1] == pytest.approx([0, 0.5, 1, 1, 1])
    assert pulses[:, 2] == pytest.approx([0, 0.125, 1, 2, 3])


# signs from the circuit's connections

def test_signs_of_the_generated_loop(design):
    coefficients = loopfilter.equivalent_coefficients(loopfilter.build(design))
    print(f"equivalent coefficients: {coefficients}")
    ideal = loopfilter.ideal_coefficients(loopfilter.design_ntf())
    for name in ("k0", "l1", "l2"):
        assert coefficients[name] > 0
        assert coefficients[name] == pytest.approx(ideal[name], rel=0.15)


def rewired(element_test, make):
    # a deliberate wiring error, made on a copy of the loop's connections
    return tuple(make(element) if element_test(element) else element for element in loopfilter.LOOP)


def straight_rff2(element):
    return replace(element, b=loopfilter.MIRROR[element.b])


def dac_on_wrong_side(element):
    return replace(element, b=loopfilter.MIRROR[element.b])


def int2_crossed(element):
    return replace(element, b=loopfilter.MIRROR[element.b])


@pytest.mark.parametrize("name, netlist, coefficient", [
    ("rff2 straight", rewired(lambda e: isinstance(e, loopfilter.Resistor) and e.value == "rff2", straight_rff2), "l2"),
    ("dac p ends on vgm", rewired(lambda e: isinstance(e, loopfilter.Resistor) and e.value == "ru", dac_on_wrong_side), "k0"),
    ("r2 crossed", rewired(lambda e: isinstance(e, loopfilter.Resistor) and e.value == "r2", int2_crossed), "l2"),
])
def test_a_sign_error_in_the_connections_shows(design, name, netlist, coefficient):
    loop = loopfilter.build(design, netlist=netlist)
    coefficients = loopfilter.equivalent_coefficients(loop)
    print(f"{name}: {coefficients}")
    assert coefficients[coefficient] < 0
    assert not loopfilter.check(design, netlist=netlist, grid=False).holds


# weights

@pytest.mark.parametrize("name", ["rff1", "rff2", "cx", "rf", "c1"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_a_weight_is_caught(design, name, factor):
    wrong = replace(design, **{name: getattr(design, name) * factor})
    result = loopfilter.check(wrong, grid=False)
    show(f"{name} x {factor}", result)
    assert not result.nominal_holds
    assert not result.holds


def test_the_fitted_design_holds_at_nominal(design):
    result = loopfilter.check(design, grid=False)
    show("nominal", result)
    assert result.nominal_holds
    assert result.signs_hold
    assert result.swing.margin >= loopfilter.RAIL_MARGIN


# missing or garbled inputs

@pytest.mark.parametrize("make", [
    lambda d: replace(d, cx=float("nan")),
    lambda d: replace(d, rff1=-1.0),
    lambda d: replace(d, rf="100k"),
    lambda d: loopfilter.Design(**{k: v for k, v in d.values().items() if k != "c1"}),
])
def test_a_garbled_design_fails(design, make):
    with pytest.raises((ValueError, TypeError)):
        make(design)


@pytest.mark.parametrize("make", [
    lambda: loopfilter.Opamp(60.0, float("inf"), 1.0, 0.0),
    lambda: loopfilter.Opamp("60", 8e6, 1.0, 0.0),
    lambda: loopfilter.Opamp(60.0, -8e6, 1.0, 0.0),
    lambda: loopfilter.Opamp(60.0, 8e6, 1.0, 0.0, delay=-5e-9),
    lambda: loopfilter.Opamp(60.0, 8e6, 1.0, 0.0, lead=1.0),
    lambda: loopfilter.Figures(60.0, 8e6, 2e6, 70.0, 1.5),
    lambda: loopfilter.Figures(60.0, 8e6, float("nan"), 70.0, 0.4),
    lambda: loopfilter.Conditions(rc=0.0),
    lambda: loopfilter.Conditions(product=float("nan")),
    lambda: loopfilter.Conditions(driver_delay=200e-9).delay,
])
def test_garbled_opamps_or_conditions_fail(make):
    with pytest.raises(ValueError):
        make()


def test_a_netlist_with_a_missing_value_or_one_side_fails(design):
    unknown = loopfilter.LOOP + (loopfilter.Resistor("rg", "sum.vsp", "sum.vsm"),)
    with pytest.raises(ValueError, match="rg"):
        loopfilter.build(design, netlist=unknown)
    one_sided = tuple(e for e in loopfilter.LOOP if not (isinstance(e, loopfilter.Resistor) and e.a == "x2m"))
    with pytest.raises(ValueError, match="symmetric|differ"):
        loopfilter.build(design, netlist=one_sided)


@pytest.mark.parametrize("vin_fs, clocks", [(float("nan"), 10), (1.5, 10), ("0.5", 10), (0.5, 0), (0.5, 2.5)])
def test_garbled_simulation_inputs_fail(design, vin_fs, clocks):
    with pytest.raises(ValueError):
        loopfilter.simulate_codes(vin_fs, clocks, design)


def test_missing_kit_files_fail(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        kit.read_rppd(tmp_path)
    (tmp_path / "resistors_mod.lib").write_text(".subckt rppd 1 2 bn\n.param w=1u\n.ends rppd\n")
    (tmp_path / "cornerRES.lib").write_text(".lib res_typ\n.param rsh_rppd = 260.0\n.endl res_typ\n")
    with pytest.raises(ValueError):
        kit.read_rppd(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        kit.models_folder()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        kit.models_folder()


def test_a_garbled_command_line_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        loopfilter.main(["--driver-delay", "fast"])
    assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        loopfilter.main(["--driver-delay", "400"])
    assert stop.value.code == 2
    assert loopfilter.main(["--figures", str(tmp_path / "missing")]) == 1


def test_a_garbled_include_fails(tmp_path):
    path = tmp_path / "values.spice"
    path.write_text(INCLUDE.read_text().replace("cx=", "cy="))
    with pytest.raises(ValueError, match="cx"):
        loopfilter.read_include(path)
    path.write_text(INCLUDE.read_text().replace("rf=", "rf=1x2"))
    with pytest.raises(ValueError):
        loopfilter.read_include(path)


# opamps from the loop benches

@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
@pytest.mark.parametrize("stage", ["int1", "int2", "summer"])
def test_the_opamp_model_gives_back_its_bench(corner, stage):
    opamps = loopfilter.measured_opamps(corner)
    measured = loopfilter.MEASURED[corner][stage]
    figures = loopfilter.bench_figures(loopfilter.MEASURED_WITH, opamps, stage, loopfilter.corner_rc(corner))
    print(f"{corner} {stage}: {figures} against {measured}")
    assert figures["pm_deg"] == pytest.approx(measured.pm_deg, abs=0.2)
    assert figures["crossover"] == pytest.approx(measured.crossover, rel=0.005)
    assert figures["beta"] == pytest.approx(measured.beta, rel=0.005)


@pytest.mark.parametrize("name, factor", [("lead", 2.0), ("lag", 2.0), ("delay", 2.0), ("input_capacitance", 0.5),
                                          ("gbw", 2.0)])
def test_a_factor_of_two_in_the_opamp_model_shows_on_its_bench(name, factor):
    stage = {"lead": "summer", "lag": "int1", "input_capacitance": "int1"}.get(name, "int2")
    opamps = loopfilter.measured_opamps("typical")
    opamp = getattr(opamps, stage)
    wrong = replace(opamps, **{stage: replace(opamp, **{name: getattr(opamp, name) * factor})})
    measured = loopfilter.MEASURED["typical"][stage]
    figures = loopfilter.bench_figures(loopfilter.MEASURED_WITH, wrong, stage, 1.0)
    print(f"{stage} with {name} x {factor}: {figures}")
    assert (abs(figures["pm_deg"] - measured.pm_deg) > 2 or abs(figures["crossover"] / measured.crossover - 1) > 0.05
            or abs(figures["beta"] / measured.beta - 1) > 0.05)


def test_the_virtual_ground_capacitance_of_int1():
    for corner in ("typical", "slow", "fast"):
        opamps = loopfilter.measured_opamps(corner)
        rc = loopfilter.corner_rc(corner)
        beta = abs(loopfilter.bench(loopfilter.MEASURED_WITH, opamps, loopfilter.Conditions(rc=rc), "int1", 10e6).beta[0])
        total = loopfilter.MEASURED_WITH.c1 * math.sqrt(rc) * (1 / beta - 1)
        print(f"{corner}: {total * 1e12:.2f} pF, input pair {opamps.int1.input_capacitance * 1e12:.2f} pF")
        assert 3.0e-12 < total < 5.0e-12
        assert 2.5e-12 < opamps.int1.input_capacitance < total


def test_the_kit_corners_of_rc():
    assert loopfilter.corner_rc("typical") == pytest.approx(1.0)
    assert loopfilter.corner_rc("slow") == pytest.approx(1.198, abs=0.001)
    assert loopfilter.corner_rc("fast") == pytest.approx(0.827, abs=0.001)
    with pytest.raises(ValueError):
        loopfilter.corner_rc("nokit")


@pytest.mark.parametrize("make, match", [
    (lambda f: replace(f, beta=0.99), "feedback factor"),
    (lambda f: replace(f, pm_deg=179.0), "delay"),
])
def test_bench_figures_that_the_model_cannot_give_fail(make, match):
    figures = make(loopfilter.MEASURED["typical"]["int2"])
    with pytest.raises(ValueError, match=match):
        loopfilter.calibrate("int2", figures, 1.0)


def test_gain_bandwidth_of_a_single_pole():
    frequency = np.logspace(0, 9, 181)
    for pole, answer in ((10e3, 10e6), (20e3, 20e6)):
        gain = 1000 / (1 + 1j * frequency / pole)
        assert loopfilter.gain_bandwidth(frequency, gain) == pytest.approx(answer, rel=0.005)
    with pytest.raises(ValueError):
        loopfilter.gain_bandwidth(frequency, np.full(frequency.size, 1000.0))
    with pytest.raises(ValueError):
        loopfilter.gain_bandwidth(frequency, np.zeros(frequency.size))
    with pytest.raises(ValueError):
        loopfilter.gain_bandwidth(frequency[:-1], 1000 / (1 + 1j * frequency / 10e3))


def write_vectors(path, frequency, *vectors):
    with path.open("w") as stream:
        for k, f in enumerate(frequency):
            stream.write(" ".join(f"{f:.10e} {v[k].real:.10e} {v[k].imag:.10e}" for v in vectors) + "\n")


def write_run(folder, frequency, gain, beta, impedance_ratio=0.2):
    # a loop whose source and load impedances stand in a fixed ratio r: the voltage
    # injection reads T (1 + r) + r and the current injection T (1 + 1/r) + 1/r
    folder.mkdir(parents=True, exist_ok=True)
    for name, voltage_ratio in (("dm", beta * gain), ("cm1", 20 / (1 + 1j * frequency / 1e5))):
        true_ratio = (voltage_ratio - impedance_ratio) / (1 + impedance_ratio)
        current_ratio = true_ratio * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
        vb = 1 / (1 + voltage_ratio)
        va = vb - 1
        current = -current_ratio / (1 + current_ratio)
        vectors = (va, vb, -beta * vb) if name == "dm" else (va, vb)
        write_vectors(folder / f"loop_{name}_v.txt", frequency, *vectors)
        write_vectors(folder / f"loop_{name}_i.txt", frequency, current)


def test_figures_of_a_bench_run():
    frequency = np.logspace(0, 9, 181)
    folder = CASES / "single_pole"
    gain = 1000 / (1 + 1j * frequency / 10e3)
    write_run(folder, frequency, gain, 0.5)
    figures = loopfilter.run_figures(folder)
    pm, crossover = smallsignal.margin(frequency, (0.5 * gain - 0.2) / 1.2)
    print(f"{figures}; the loop gain crosses at {crossover:.4g} Hz with {pm:.2f} deg")
    assert figures.gain_db == pytest.approx(60.0, abs=0.01)
    assert figures.gbw == pytest.approx(10e6, rel=0.005)
    assert figures.beta == pytest.approx(0.5, rel=1e-3)
    assert figures.crossover == pytest.approx(crossover, rel=1e-3)
    assert figures.pm_deg == pytest.approx(pm, abs=0.05)
    assert loopfilter.main(["--figures", str(folder)]) == 0


def test_figures_of_a_damaged_run_fail(tmp_path):
    frequency = np.logspace(0, 9, 181)
    folder = CASES / "damaged"
    write_run(folder, frequency, 1000 / (1 + 1j * frequency / 10e3), 0.5)
    lines = (folder / "loop_dm_v.txt").read_text().splitlines()
    (folder / "loop_dm_v.txt").write_text("\n".join(lines[:50] + ["1e6 nan"] + lines[51:]) + "\n")
    with pytest.raises(MeasurementError):
        loopfilter.run_figures(folder)
    with pytest.raises(MeasurementError):
        loopfilter.run_figures(tmp_path)


def test_wire_loads_of_the_cells(tmp_path):
    loads = loopfilter.wire_loads()
    assert loads == pytest.approx({"int1.vgp": 0.0, "int1.vgm": 0.0, "int2.vgp": 20e-15, "int2.vgm": 20e-15,
                                   "sum.vsp": 20e-15, "sum.vsm": 20e-15}, rel=1e-9)
    for cell in ("integrator1", "integrator2", "summer"):
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        (tmp_path / f"{cell}.spice").write_text(text.replace("xcvgm vgm vss cparasitic", "* xcvgm vgm vss cparasitic"))
    with pytest.raises(ValueError, match="int2.vgm"):
        loopfilter.wire_loads(tmp_path)
    drawn = (ROOT / "spice" / "integrator1.spice").read_text().replace(".ends", "xcvgp vgp vss cparasitic c=30f\n.ends")
    for cell in ("integrator2", "summer"):
        (tmp_path / f"{cell}.spice").write_text((ROOT / "spice" / f"{cell}.spice").read_text())
    (tmp_path / "integrator1.spice").write_text(drawn)
    with pytest.raises(ValueError, match="drawn"):
        loopfilter.wire_loads(tmp_path)


# RC corners and the GBW spread

@pytest.mark.parametrize("rc", [0.80, 1.24])
def test_rc_corners(design, rc):
    point = loopfilter.evaluate(design, loopfilter.measured_opamps("typical"), loopfilter.Conditions(rc=rc))
    print(f"RC {rc}: H_inf {point.h_inf:.3f}, pole radius {point.pole_radius:.3f}, in-band {point.inband_db:.1f} dB, "
          f"peaks {', '.join(f'{k} {v:.3f}' for k, v in point.peaks.items())} V")
    assert point.holds


def test_grid_of_rc_and_gbw(design):
    result = loopfilter.check(design)
    print("  opamps    RC  product  H_inf  radius   x1 pk   x2 pk    y pk  margin")
    for point in result.grid:
        print(f"  {point.corner:<8} {point.rc:4.2f}   {point.product:4.2f}  {point.h_inf:6.3f}  {point.pole_radius:5.3f}  "
              f"{point.peaks['x1']:6.3f}  {point.peaks['x2']:6.3f}  {point.peaks['y']:6.3f}  {point.margin:6.3f}")
    extremes = loopfilter.worst(result.grid)
    print(f"worst: {extremes}")
    assert len(result.grid) == len(loopfilter.CORNERS) * len(loopfilter.GRID_RC) * len(loopfilter.GRID_PRODUCT)
    assert {point.corner for point in result.grid} == {"typical", "slow", "fast"}
    assert {point.rc for point in result.grid} >= {0.80, 1.24}
    assert {point.product for point in result.grid} == {0.7, 1.0, 1.3}
    assert result.holds


def test_half_summer_gbw(design):
    opamps = loopfilter.measured_opamps("typical").scaled("summer", 0.5)
    result = loopfilter.check(opamps=opamps, design=design, grid=False)
    show("summer at half GBW", result)
    print(f"y peak {2 * result.nominal.peaks['y']:.3f} Vpp, rail margin {result.nominal.margin:.3f} V; "
          f"at RC {loopfilter.SWING_RC}: H_inf {result.swing.h_inf:.3f}, y {2 * result.swing.peaks['y']:.3f} Vpp")
    assert result.nominal.pole_radius < 1
    assert result.nominal.margin >= loopfilter.RAIL_MARGIN


# worst picks

def test_smallest_margin_in_either_order():
    assert loopfilter.smallest_margin({"x1": 0.4, "y": 0.7}, 1.08) == pytest.approx(0.19)
    assert loopfilter.smallest_margin({"y": 0.7, "x1": 0.4}, 1.08) == pytest.approx(0.19)
    assert loopfilter.rail_margin(0.0, 1.2) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        loopfilter.smallest_margin({}, 1.08)


def test_worst_grid_point_in_either_order():
    def point(h_inf, radius, margin):
        return loopfilter.Point(1.0, 1.0, h_inf, radius, -40.0, {}, 1.0, margin)

    points = [point(2.0, 0.7, 0.3), point(3.0, 0.5, 0.2)]
    for order in (points, points[::-1]):
        assert loopfilter.worst(order) == {"h_inf": 3.0, "pole_radius": 0.7, "margin": 0.2}
    with pytest.raises(ValueError):
        loopfilter.worst([])


# behavioural code stream

def test_behavioural_code_spread(design):
    codes = loopfilter.simulate_codes(0.5, 320, design)
    spread = loopfilter.code_spread(codes)
    print(f"healthy loop: mean {np.mean(codes[64:320]):.3f}, spread {spread:.3f}")
    assert np.mean(codes[64:320]) == pytest.approx(5.25, abs=0.05)
    assert 0.3 < spread < 0.7
    oscillating = loopfilter.simulate_codes(0.5, 320, replace(design, cx=2 * design.cx))
    print(f"Cx doubled: spread {loopfilter.code_spread(oscillating):.3f}")
    assert loopfilter.code_spread(oscillating) > 1.4
    negative = loopfilter.simulate_codes(-0.5, 320, design)
    assert np.mean(negative[64:320]) == pytest.approx(1.75, abs=0.05)
    with pytest.raises(ValueError):
        loopfilter.code_spread(codes[:300])


def test_behavioural_codes_use_the_include():
    codes = loopfilter.behavioural_codes(0.5, 320, INCLUDE)
    assert np.mean(codes[64:320]) == pytest.approx(5.25, abs=0.05)


# behavioural loop at one corner

def test_a_corner_deck_reaches_the_project(tmp_path):
    bench = ROOT / "benches" / "summer_loop.sp"
    (tmp_path / "cells.spice").write_text(".subckt ota_n inp inm outp outm\n.ends\n")
    lines = loopfilter.corner_deck(bench, tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert lines[0] == bench.read_text().splitlines()[0]
    assert lines[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    includes = [Path(line.split(None, 1)[1].strip('"')) for line in lines[3:] if line.lower().startswith(".include")]
    print(includes)
    assert len(includes) == 3
    assert all(path.is_absolute() and path.is_file() for path in includes)


def test_a_corner_deck_takes_an_extracted_integrator(tmp_path):
    bench = ROOT / "benches" / "int1_loop.sp"
    cells = ["integrator1 inp inm", "bias ibias1 ibias2 ibias3 vdd vss", "vcm vdd vcmo vss"]
    text = "".join(f".subckt {cell}\n.ends\n" for cell in cells)
    (tmp_path / "cells.spice").write_text(text.replace(".ends", "X1 xota_tail xota_pb vss nmos\n.ends", 1))
    deck = loopfilter.corner_deck(bench, tmp_path / "header.spice", tmp_path / "cells.spice")
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert [Path(line.split(None, 1)[1].strip('"')).name for line in includes] == ["header.spice", "cells.spice", "loop_values.spice"]
    assert "xint1.xota_tail" in deck and "xint1.xota_pb" in deck
    assert "xint1.xota.o1p" in deck


def test_corner_codes_take_the_corner_figures(tmp_path, monkeypatch):
    include = tmp_path / "values.spice"
    include.write_text(".param " + " ".join(f"{name}={value:.9g}" for name, value in loopfilter.MEASURED_WITH.values().items()))
    folders = {stage: tmp_path / stage for stage in loopfilter.STAGES}
    monkeypatch.setattr(loopfilter, "run_figures", lambda folder: loopfilter.MEASURED["fast"][Path(folder).name])
    seen = {}

    def simulate_codes(vin_fs, clocks, design, opamps, conditions):
        seen.update(design=design, opamps=opamps, conditions=conditions)
        return np.full(clocks, 5)

    monkeypatch.setattr(loopfilter, "simulate_codes", simulate_codes)
    loopfilter.corner_codes(0.5, 320, folders, "fast", include)
    assert seen["design"] == loopfilter.MEASURED_WITH
    assert seen["opamps"] == loopfilter.measured_opamps("fast")
    assert seen["opamps"] != loopfilter.measured_opamps("typical")
    assert seen["conditions"].rc == pytest.approx(loopfilter.corner_rc("fast"))


def test_a_failed_loop_bench_run_fails(tmp_path):
    def ngspice(log, code=0):
        return lambda command, **options: subprocess.CompletedProcess(command, code, log, "")

    (tmp_path / "cells.spice").write_text(".subckt ota_n inp inm outp outm\n.ends\n")
    for run in (ngspice("Error: summer input pair or tail out of saturation\n"), ngspice("", 1),
                ngspice("Warning: source stepping failed\n")):
        with pytest.raises(MeasurementError):
            loopfilter.run_loop_benches(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "runs", run)
    folders = loopfilter.run_loop_benches(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "runs",
                                          ngspice("no errors\n"))
    assert sorted(folders) == sorted(loopfilter.STAGES)
    with pytest.raises(MeasurementError):
        loopfilter.corner_codes(0.5, 320, folders, "typical")


# generated include

def test_committed_include_is_current():
    assert loopfilter.main(["--check", "--include", str(INCLUDE)]) == 0


def test_check_fails_on_a_changed_or_missing_include(tmp_path):
    changed = tmp_path / "loop_values.spice"
    changed.write_text(INCLUDE.read_text().replace("rff2_l=", "rff2_l=1"))
    assert loopfilter.main(["--check", "--include", str(changed)]) == 1
    assert loopfilter.main(["--check", "--include", str(tmp_path / "missing.spice")]) == 1


def test_include_values_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    models = kit.models_folder()
    osdi = models.parent / "osdi" / "r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    values = loopfilter.read_include(INCLUDE)
    (tmp_path / "values.sp").write_text(f"""check the generated loop values
.lib {models / 'cornerRES.lib'} res_typ
.lib {models / 'cornerCAP.lib'} cap_typ
.include {INCLUDE}
.temp 27
vr a 0 1m
xr a 0 0 rppd w={{res_w}} l={{rff2_l}}
vc b 0 0 ac 1
xc b 0 cap_cmim w={{cx_w}} l={{cx_w}}
.control
op
let resistance = -1m / i(vr)
print resistance
ac lin 1 1meg 1meg
let capacitance = -imag(i(vc)) / (2 * 3.14159265358979 * 1meg)
print capacitance
.endc
.end
""")
    done = subprocess.run([ngspice, "-b", "values.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("resistance", "capacitance"):
            figures[parts[0].strip()] = float(parts[1])
    assert set(figures) == {"resistance", "capacitance"}, done.stdout + done.stderr
    print(f"ngspice: rff2 {figures['resistance']:.1f} Ohm against {values.rff2:.1f}, "
          f"cx {figures['capacitance']:.4e} F against {values.cx:.4e}")
    assert figures["resistance"] == pytest.approx(values.rff2, rel=1e-4)
    assert figures["capacitance"] == pytest.approx(values.cx, rel=1e-4)
