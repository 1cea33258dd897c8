import argparse
import json
import math
import subprocess
import sys
import tempfile
from dataclasses import asdict
from pathlib import Path

import numpy as np

from nitdsm import blocks, loopfilter, model_run
from nitdsm.smallsignal import MeasurementError, margin

ROOT = model_run.ROOT
RESPONSE = ROOT / "build" / "model" / "nitdsm_opamp_response"
CASES = ROOT / "tests" / "cases"
COMMAND = "PYTHONPATH=python python3 -m nitdsm.model_margins"
BOUND_DEG = 3.0
# the model's response is read at points around the bench's crossover, which the opamp's
# magnitude sets, so the crossing lies inside them
SPAN = np.logspace(-0.3, 0.3, 13)
OPAMP_FIELDS = ("gain_db", "gbw", "input_capacitance", "lead", "lag", "delay")


# the case of one corner, from a model bench run

def case_from_run(folder, corner):
    # folder: the model bench's run at the corner, which holds blocks/ and parameters.txt
    folder = Path(folder)
    devices = blocks.figures((folder / "blocks" / "devices" / "run.log").read_text(),
                             blocks.DEVICE_RESISTORS + blocks.DEVICE_CAPACITORS)
    design = loopfilter.Design(**{name: devices[name] for name in loopfilter.Design.__dataclass_fields__})
    loops = {stage: folder / "blocks" / "loops" / loopfilter.BENCHES[stage] for stage in loopfilter.STAGES}
    figures = {stage: loopfilter.run_figures(loops[stage]) for stage in loopfilter.STAGES}
    fitted = loopfilter.corner_opamps(loops, 1.0, design)
    model = model_run.model_opamps(fitted, design, loopfilter.Conditions(rc=1.0))
    written = model_run.read_parameters(folder / "parameters.txt")
    for stage in loopfilter.STAGES:
        for name, value in model_run.opamp_values(stage, getattr(model, stage)).items():
            if not math.isclose(value, written[name], rel_tol=1e-6, abs_tol=1e-18):
                raise ValueError(f"{name} of the fit is {value:.9g}, but {folder / 'parameters.txt'} holds "
                                 f"{written[name]:.9g}")
    return {
        "generated": f"{COMMAND} --corner {corner} --run RUN, from the model bench's run at the corner "
                     f"(signoff sim signoff/nitdsm.toml model --corner {corner} --out OUT, RUN = OUT/spec/model/{corner})",
        "corner": corner,
        "design": {name: getattr(design, name) for name in loopfilter.Design.__dataclass_fields__},
        "stages": {stage: {"bench": asdict(figures[stage]),
                           "model": {name: getattr(getattr(model, stage), name) for name in OPAMP_FIELDS}}
                   for stage in loopfilter.STAGES},
    }


def case_path(corner):
    return CASES / f"model_margins_{corner}.json"


def read_case(path):
    case = json.loads(Path(path).read_text())
    if sorted(case.get("stages", {})) != sorted(loopfilter.STAGES):
        raise ValueError(f"{path} does not hold the stages {', '.join(loopfilter.STAGES)}")
    return case


# the model opamp's loop margin in its bench

def response(opamp, frequencies, binary=RESPONSE):
    if not Path(binary).is_file():
        raise model_run.ModelError(f"{binary} is not built; run make model")
    values = []
    with tempfile.TemporaryDirectory() as scratch:
        output = Path(scratch) / "response.txt"
        for frequency in frequencies:
            settings = {"output": output, "gain_db": opamp["gain_db"], "gbw": opamp["gbw"], "lead": opamp["lead"],
                        "lag": opamp["lag"], "delay": opamp["delay"], "frequency": frequency}
            done = subprocess.run([str(binary), f"+output={output}",
                                   *(f"+{name}={float(value)!r}" for name, value in settings.items() if name != "output"),
                                   "+verilator+quiet"], capture_output=True, text=True)
            if done.returncode:
                raise model_run.ModelError(f"{Path(binary).name} exited with {done.returncode}: "
                                           f"{(done.stdout + done.stderr).strip()}")
            words = output.read_text().split()
            if len(words) != 2:
                raise model_run.ModelError(f"{Path(binary).name} wrote {words!r}, not a real and an imaginary part")
            values.append(complex(float(words[0]), float(words[1])))
    return np.array(values)


def opamps_of(case):
    return loopfilter.Opamps(**{stage: loopfilter.Opamp(rc=1.0, **case["stages"][stage]["model"])
                                for stage in loopfilter.STAGES})


def model_margin(case, stage, binary=RESPONSE):
    design = loopfilter.Design(**case["design"])
    frequencies = case["stages"][stage]["bench"]["crossover"] * SPAN
    beta = loopfilter.bench(design, opamps_of(case), loopfilter.Conditions(rc=1.0), stage, frequencies).beta
    return margin(frequencies, response(case["stages"][stage]["model"], frequencies, binary) * beta)[0]


def margins(case, binary=RESPONSE):
    return {stage: (model_margin(case, stage, binary), case["stages"][stage]["bench"]["pm_deg"])
            for stage in loopfilter.STAGES}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.model_margins")
    parser.add_argument("--corner", required=True, choices=loopfilter.CORNERS)
    parser.add_argument("--run", type=Path, required=True, help="the model bench's folder at the corner")
    parser.add_argument("--output", type=Path, help="default tests/cases/model_margins_CORNER.json")
    options = parser.parse_args(arguments)
    try:
        case = case_from_run(options.run, options.corner)
        found = margins(case)
    except (MeasurementError, model_run.ModelError, ValueError, OSError) as error:
        print(f"model_margins: {error}", file=sys.stderr)
        return 1
    path = options.output or case_path(options.corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(case, indent=2) + "\n")
    for stage, (model, bench) in found.items():
        print(f"{options.corner} {stage}: model {model:.2f} deg, bench {bench:.2f} deg, "
              f"delay {case['stages'][stage]['model']['delay'] * 1e9:.2f} ns")
    print(f"wrote {path}")
    return 0 if all(abs(model - bench) <= BOUND_DEG for model, bench in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
