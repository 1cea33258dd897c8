import shutil
import subprocess
from pathlib import Path

import pytest

from nitdsm import loopfilter, model_margins

ROOT = Path(__file__).resolve().parents[1]
DOUBLED_DELAY = ROOT / "tests" / "faults" / "opamp_delay.patch"
VERILATOR = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ns/1ps", "--threads", "1",
             "-j", "1", "--top-module", "nitdsm_opamp_response"]
SOURCES = ("nitdsm_values.sv", "nitdsm_opamp.sv", "nitdsm_opamp_response.sv")


@pytest.fixture(scope="module", autouse=True)
def built():
    assert model_margins.RESPONSE.is_file(), f"{model_margins.RESPONSE} is not built: make model"


@pytest.fixture(scope="module")
def doubled_delay(tmp_path_factory):
    copy = tmp_path_factory.mktemp("doubled_delay")
    shutil.copytree(ROOT / "model", copy / "model")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(DOUBLED_DELAY)], cwd=copy, check=True)
    binary = copy / "nitdsm_opamp_response"
    subprocess.run([*VERILATOR, "-Mdir", str(copy / "obj"), "-o", str(binary), *(f"model/{name}" for name in SOURCES)],
                   cwd=copy, check=True, capture_output=True)
    return binary


def show(corner, found):
    for stage, (model, bench) in found.items():
        print(f"{corner} {stage}: model {model:.2f} deg, bench {bench:.2f} deg")


@pytest.mark.parametrize("corner", loopfilter.CORNERS)
def test_each_model_opamp_holds_its_bench_margin(corner):
    case = model_margins.read_case(model_margins.case_path(corner))
    found = model_margins.margins(case)
    show(corner, found)
    for stage, (model, bench) in found.items():
        assert model == pytest.approx(bench, abs=model_margins.BOUND_DEG), stage


@pytest.mark.parametrize("corner", loopfilter.CORNERS)
def test_a_doubled_delay_leaves_the_bound(corner, doubled_delay):
    case = model_margins.read_case(model_margins.case_path(corner))
    found = model_margins.margins(case, doubled_delay)
    show(f"{corner}, delay doubled", found)
    assert all(abs(model - bench) > model_margins.BOUND_DEG for model, bench in found.values())


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_margins.read_case(tmp_path / "model_margins_nokit.json")
