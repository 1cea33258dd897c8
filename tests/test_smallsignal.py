import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nitdsm import smallsignal

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "smallsignal"
FREQUENCY = np.logspace(0, 9, 361)


def probe_runs(frequency, dc_gain, pole1, pole2, output_conductance=1e-5, input_conductance=4e-5):
    """What the two injections of Tian's probe read on a transconductor loop whose return ratio is
    dc_gain / ((1 + s/pole1)(1 + s/pole2)), with loading on both sides of the probe."""
    s = 2j * math.pi * frequency
    total = output_conductance + input_conductance
    transconductance = dc_gain * total / (1 + s / (2 * math.pi * pole2))
    output_admittance = output_conductance + s * total / (2 * math.pi * pole1)
    input_admittance = input_conductance
    denominator = output_admittance + input_admittance + transconductance
    vb = output_admittance / denominator
    va = vb - 1
    current = -(output_admittance + transconductance) / denominator
    return va, vb, current


def two_pole_answer(dc_gain, pole1, pole2):
    """Unity crossing and phase margin of dc_gain / ((1 + s/p1)(1 + s/p2)), in closed form."""
    w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - dc_gain**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2))


def write_complex(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_loop(folder, name, frequency, va, vb, current, vi=None):
    write_complex(folder / f"loop_{name}_v.txt", frequency, va, vb, *([] if vi is None else [vi]))
    write_complex(folder / f"loop_{name}_i.txt", frequency, current)


def case(name):
    folder = CASES / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run(command, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT / "python"))
    done = subprocess.run([sys.executable, "-m", "nitdsm.smallsignal", command], env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def test_two_pole_loop_gives_its_margin():
    va, vb, current = probe_runs(FREQUENCY, 1000, 1e3, 10e6)
    ratio = smallsignal.return_ratio(va, vb, current)
    pm, crossover = smallsignal.margin(FREQUENCY, ratio)
    expected_crossover, expected_pm = two_pole_answer(1000, 1e3, 10e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert abs(ratio[0]) == pytest.approx(1000, rel=1e-3)


def far_off(ratio, expected_crossover, expected_pm):
    try:
        pm, crossover = smallsignal.margin(FREQUENCY, ratio)
    except smallsignal.MeasurementError:
        return True
    return abs(pm - expected_pm) > 10 or abs(crossover / expected_crossover - 1) > 0.3


def test_wrong_sign_or_scale_is_caught():
    va, vb, current = probe_runs(FREQUENCY, 1000, 1e3, 10e6)
    expected = two_pole_answer(1000, 1e3, 10e6)
    assert far_off(smallsignal.return_ratio(va, -vb, current), *expected)
    assert far_off(smallsignal.return_ratio(va, vb, -current), *expected)
    assert far_off(smallsignal.return_ratio(-va, vb, current), *expected)
    assert far_off(2 * smallsignal.return_ratio(va, vb, current), *expected)


def test_positive_feedback_has_no_margin():
    va, vb, current = probe_runs(FREQUENCY, 1000, 1e3, 10e6)
    ratio = -smallsignal.return_ratio(va, vb, current)
    pm, _ = smallsignal.margin(FREQUENCY, ratio)
    assert pm < 0


@pytest.mark.parametrize("phase_range, worse", [((120, -60), "rising"), ((60, -150), "falling")])
def test_worst_of_several_crossings_either_order(phase_range, worse):
    log_f = np.log10(FREQUENCY)
    magnitude = 10 ** (1 - np.abs(log_f - 4.5) / 2)
    phase = np.radians(np.interp(log_f, [0, 9], phase_range))
    ratio = magnitude * np.exp(1j * phase)
    crossings = smallsignal.unity_crossings(FREQUENCY, ratio)
    assert [round(math.log10(f), 3) for f, _ in crossings] == [2.5, 6.5]
    margins = [180 - abs(phase) for _, phase in crossings]
    pm, crossover = smallsignal.margin(FREQUENCY, ratio)
    assert pm == pytest.approx(min(margins))
    assert pm == pytest.approx(margins[0] if worse == "rising" else margins[1])
    assert crossover == pytest.approx(10**6.5)


@pytest.mark.parametrize("worse", ["cm1", "cm2"])
def test_loop_command_takes_the_worst_common_mode_loop(worse):
    folder = case(f"worst_{worse}")
    write_loop(folder, "dm", FREQUENCY, *probe_runs(FREQUENCY, 3000, 2e3, 12e6))
    margins = {}
    for name in ("cm1", "cm2"):
        second = 1.5e6 if name == worse else 20e6
        write_loop(folder, name, FREQUENCY, *probe_runs(FREQUENCY, 100, 1e4, second))
        margins[name] = two_pole_answer(100, 1e4, second)[1]
    code, figures = run("loop", folder)
    assert code == 0
    assert figures["pm_cm_deg"] == pytest.approx(margins[worse], abs=0.5)
    assert figures["pm_cm_deg"] < max(margins.values()) - 10
    assert figures["pm_deg"] == pytest.approx(two_pole_answer(3000, 2e3, 12e6)[1], abs=0.5)
    assert figures["ugf_dm_hz"] == pytest.approx(two_pole_answer(3000, 2e3, 12e6)[0], rel=0.01)


def test_opamp_gain_and_feedback_factor():
    folder = case("amplifier")
    s = 2j * math.pi * FREQUENCY
    gain = 2000 / (1 + s / (2 * math.pi * 4e3))
    va, vb, current = probe_runs(FREQUENCY, 1000, 2e3, 30e6)
    vi = -0.25 * vb
    va = gain * vi
    write_loop(folder, "dm", FREQUENCY, va, vb, current, vi)
    write_loop(folder, "cm1", FREQUENCY, *probe_runs(FREQUENCY, 100, 1e4, 20e6))
    code, figures = run("loop", folder)
    assert code == 0
    assert figures["gbw_hz"] == pytest.approx(8e6, rel=0.01)
    assert figures["a0_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert figures["beta"] == pytest.approx(0.25, rel=1e-3)


def test_loop_without_unity_crossing_fails():
    folder = case("no_crossing")
    write_loop(folder, "dm", FREQUENCY, *probe_runs(FREQUENCY, 3000, 2e3, 12e6))
    write_loop(folder, "cm1", FREQUENCY, *probe_runs(FREQUENCY, 0.5, 1e4, 20e6))
    code, figures = run("loop", folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["missing", "text", "short_row", "nan", "frequency", "zero"])
def test_damaged_loop_files_fail(damage):
    folder = case(f"damaged_{damage}")
    write_loop(folder, "dm", FREQUENCY, *probe_runs(FREQUENCY, 3000, 2e3, 12e6))
    write_loop(folder, "cm1", FREQUENCY, *probe_runs(FREQUENCY, 100, 1e4, 20e6))
    target = folder / "loop_dm_i.txt"
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "text":
        lines[10] = lines[10].replace("e", "x", 1)
    elif damage == "short_row":
        lines[10] = " ".join(lines[10].split()[:2])
    elif damage == "nan":
        words = lines[10].split()
        words[1] = "nan"
        lines[10] = " ".join(words)
    elif damage == "frequency":
        lines[10], lines[11] = lines[11], lines[10]
    elif damage == "zero":
        words = lines[10].split()
        words[1:3] = ["-1", "0"]
        lines[10] = " ".join(words)
    if damage != "missing":
        target.write_text("\n".join(lines) + "\n")
    code, figures = run("loop", folder)
    assert code != 0
    assert figures == {}


def test_missing_common_mode_loop_fails():
    folder = case("no_common_mode")
    write_loop(folder, "dm", FREQUENCY, *probe_runs(FREQUENCY, 3000, 2e3, 12e6))
    code, figures = run("loop", folder)
    assert code != 0
    assert figures == {}


def test_noise_of_white_and_flicker_densities():
    frequency = np.logspace(math.log10(20), math.log10(24e3), 62)
    white = np.full_like(frequency, 10e-9)
    assert smallsignal.integrated_noise(frequency, white) == pytest.approx(10e-9 * math.sqrt(24e3 - 20), rel=1e-9)
    flicker = 100e-9 * np.sqrt(1e3 / frequency)
    assert smallsignal.integrated_noise(frequency, flicker) == pytest.approx(100e-9 * math.sqrt(1e3 * math.log(24e3 / 20)), rel=1e-6)


def test_noise_is_integrated_over_the_band_only():
    frequency = np.logspace(0, 6, 121)
    white = np.full_like(frequency, 20e-9)
    assert smallsignal.integrated_noise(frequency, white) == pytest.approx(20e-9 * math.sqrt(24e3 - 20), rel=1e-9)


def test_noise_command():
    folder = case("noise")
    frequency = np.logspace(math.log10(20), math.log10(24e3), 62)
    np.savetxt(folder / "noise_in.txt", np.column_stack([frequency, np.full_like(frequency, 50e-9)]), fmt="%.10e")
    code, figures = run("noise", folder)
    assert code == 0
    assert figures["noise_uv"] == pytest.approx(0.05 * math.sqrt(24e3 - 20), rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "narrow", "text"])
def test_damaged_noise_file_fails(damage):
    folder = case(f"noise_{damage}")
    frequency = np.logspace(math.log10(20), math.log10(10e3 if damage == "narrow" else 24e3), 62)
    np.savetxt(folder / "noise_in.txt", np.column_stack([frequency, np.full_like(frequency, 50e-9)]), fmt="%.10e")
    if damage == "missing":
        (folder / "noise_in.txt").unlink()
    elif damage == "text":
        text = (folder / "noise_in.txt").read_text().splitlines()
        text[5] = "20.0 overflow"
        (folder / "noise_in.txt").write_text("\n".join(text) + "\n")
    code, figures = run("noise", folder)
    assert code != 0
    assert figures == {}
