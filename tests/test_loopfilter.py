import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nitdsm import kit, loopfilter

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "spice" / "loop_values.spice"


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
    ideal = loopfilter.ideal_coefficients()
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
    lambda: loopfilter.Opamp(float("inf"), 60.0, 0.0),
    lambda: loopfilter.Opamp(8e6, "60", 0.0),
    lambda: loopfilter.Opamp(-8e6, 60.0, 0.0),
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


def test_a_garbled_command_line_fails():
    with pytest.raises(SystemExit) as stop:
        loopfilter.main(["--gbw-int1", "fast"])
    assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        loopfilter.main(["--gbw-summer", "-17"])
    assert stop.value.code == 2


def test_a_garbled_include_fails(tmp_path):
    path = tmp_path / "values.spice"
    path.write_text(INCLUDE.read_text().replace("cx=", "cy="))
    with pytest.raises(ValueError, match="cx"):
        loopfilter.read_include(path)
    path.write_text(INCLUDE.read_text().replace("rf=", "rf=1x2"))
    with pytest.raises(ValueError):
        loopfilter.read_include(path)


# RC corners and the GBW spread

@pytest.mark.parametrize("rc", [0.80, 1.24])
def test_rc_corners(design, rc):
    point = loopfilter.evaluate(design, loopfilter.Opamps(), loopfilter.Conditions(rc=rc))
    print(f"RC {rc}: H_inf {point.h_inf:.3f}, pole radius {point.pole_radius:.3f}, in-band {point.inband_db:.1f} dB, "
          f"peaks {', '.join(f'{k} {v:.3f}' for k, v in point.peaks.items())} V")
    assert point.holds


def test_grid_of_rc_and_gbw(design):
    result = loopfilter.check(design)
    print("   RC  product  H_inf  radius   x1 pk   x2 pk    y pk  margin")
    for point in result.grid:
        print(f"  {point.rc:4.2f}   {point.product:4.2f}  {point.h_inf:6.3f}  {point.pole_radius:5.3f}  "
              f"{point.peaks['x1']:6.3f}  {point.peaks['x2']:6.3f}  {point.peaks['y']:6.3f}  {point.margin:6.3f}")
    extremes = loopfilter.worst(result.grid)
    print(f"worst: {extremes}")
    assert len(result.grid) == len(loopfilter.GRID_RC) * len(loopfilter.GRID_PRODUCT)
    assert {point.rc for point in result.grid} >= {0.80, 1.24}
    assert {point.product for point in result.grid} == {0.7, 1.0, 1.3}
    assert result.holds


def test_half_summer_gbw(design):
    opamps = loopfilter.Opamps().scaled("summer", 0.5)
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
xr1 a n1 0 rppd w={{res_w}} l={{rff2_l}}
xr2 n1 n2 0 rppd w={{res_w}} l={{rff2_l}}
xr3 n2 n3 0 rppd w={{res_w}} l={{rff2_l}}
xr4 n3 0 0 rppd w={{res_w}} l={{rff2_l}}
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
