import argparse
import math
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from nitdsm import loopfilter, spectrum
from nitdsm.smallsignal import margin

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "nitdsm_model"
PULSE = ROOT / "build" / "model" / "nitdsm_pulse"
INTEGRATOR = ROOT / "build" / "model" / "nitdsm_integrator"

ELEMENTS = 7
STAGES = ("int1", "int2", "summer")
NAMES = (
    ("period", "reference", "rin", "c1", "cg1")
    + tuple(f"ru{i}" for i in range(1, ELEMENTS + 1))
    + ("driver_delay", "line_delay", "r2", "c2", "cvg", "cg2", "rff1", "rff2", "rf", "cx", "cg3")
    + tuple(f"{stage}_{name}" for stage in STAGES for name in ("gain_db", "gbw", "lead", "lag", "delay", "limit"))
    + tuple(f"threshold{k}" for k in range(1, ELEMENTS + 1))
    + ("noise_density",)
)

SUBSTEPS = 256
UNLIMITED = 1e30
RESET_CLOCKS = 64
PULSE_CLOCKS = 128
PULSE_COUNT = 4

# A lead in the model's opamp needs a lag above it so that the output never follows the
# slope of its input. The lag is put at twenty times the lead's frequency, but no shorter than
# MINIMUM_LAG, which keeps it stable at 128 steps a clock, and the delay is then fitted again
# so that each loop bench's margin stays that of the fitted opamp.
LEAD_TO_LAG = 20.0
MINIMUM_LAG = 1.25e-9
MARGIN_FREQUENCIES = np.logspace(4, 9, 2001)


class ModelError(RuntimeError):
    pass


def _finite(value):
    return isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool) \
        and math.isfinite(value)


# parameter file

def write_parameters(path, values, notes=()):
    names = set(values)
    missing = [name for name in NAMES if name not in names]
    unknown = sorted(names - set(NAMES))
    if missing or unknown:
        raise ValueError(f"parameters: missing {', '.join(missing) or 'none'}; unknown {', '.join(unknown) or 'none'}")
    for name in NAMES:
        if not _finite(values[name]):
            raise ValueError(f"parameter {name} must be a finite number, not {values[name]!r}")
    path = Path(path)
    if any("\n" in note for note in notes):
        raise ValueError("a note must be one line")
    path.write_text("".join(f"# {note}\n" for note in notes)
                    + "".join(f"{name} {float(values[name]):.12g}\n" for name in NAMES))
    return path


def read_notes(path):
    return [line[1:].strip() for line in Path(path).read_text().splitlines() if line.startswith("#")]


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise ValueError(f"{path} line {number}: {line!r} is not a new parameter name and a value")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            values[words[0]] = math.nan
        if not math.isfinite(values[words[0]]):
            raise ValueError(f"{path} line {number}: {words[1]!r} is not a finite number")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def bench_margin(opamp, beta, frequencies=MARGIN_FREQUENCIES):
    return margin(frequencies, opamp.response(2j * math.pi * frequencies) * beta)[0]


def model_opamps(opamps, design, conditions=loopfilter.Conditions()):
    found = {}
    for stage in STAGES:
        fitted = getattr(opamps, stage)
        if fitted.lead == 0 or fitted.lag > 0:
            found[stage] = fitted
            continue
        beta = loopfilter.bench(design, opamps, conditions, stage, MARGIN_FREQUENCIES).beta
        target = bench_margin(fitted, beta)
        lagged = replace(fitted, lag=max(fitted.lead / LEAD_TO_LAG, MINIMUM_LAG))

        def excess(delay):
            return bench_margin(replace(lagged, delay=delay), beta) - target

        if excess(0.0) < 0:
            raise ValueError(f"{stage}: the model's lag alone leaves a margin of {excess(0.0) + target:.2f} degrees, "
                             f"below the bench's {target:.2f}")
        found[stage] = replace(lagged, delay=optimize.brentq(excess, 0.0, 4 * fitted.delay + 1e-9, xtol=1e-14))
    return loopfilter.Opamps(**found)


def script_parameters(design, opamps=None, conditions=loopfilter.Conditions(), noise_density=0.0, offsets=None,
                      parasitics=True, line_delay=None, limits=None):
    # The loop-filter script's values at its conditions: the RC spread shared by the
    # resistors and capacitors, each opamp on the same time scale, and the per-side
    # capacitance of each virtual ground from the opamp's input and the resistors' ends.
    opamps = loopfilter.default_opamps(opamps)
    scale = math.sqrt(conditions.rc)
    values = {"period": loopfilter.PERIOD, "reference": loopfilter.FULL_SCALE,
              "driver_delay": conditions.driver_delay, "noise_density": noise_density}
    for name, value in design.values().items():
        values[name] = value * scale
    unit = values.pop("ru")
    values |= {f"ru{i}": unit for i in range(1, ELEMENTS + 1)}
    if line_delay is None:
        line_delay = loopfilter.line_delay(design.ru, loopfilter.SEGMENTS["ru"]) * scale
    values["line_delay"] = line_delay

    def ends(*names, copies=1):
        return sum(loopfilter.segment_capacitance(getattr(design, name), loopfilter.SEGMENTS[name]) / 2
                   for name in names) * copies

    wires = loopfilter.wire_loads() if parasitics else {}
    model = model_opamps(opamps, design, conditions)
    stages = {stage: loopfilter.at_conditions(getattr(model, stage), conditions) for stage in STAGES}
    grounds = {"cg1": ("int1", ends("rin") + ends("ru", copies=ELEMENTS), "int1.vgp"),
               "cg2": ("int2", ends("r2"), "int2.vgp"),
               "cg3": ("summer", ends("rff1", "rff2", "rf"), "sum.vsp")}
    for name, (stage, resistor_ends, node) in grounds.items():
        values[name] = stages[stage].input_capacitance + resistor_ends + wires[node] if parasitics else 0.0
    for stage, opamp in stages.items():
        values |= opamp_values(stage, opamp)
    limits = loopfilter.OUTPUT_LIMITS[loopfilter.FIT_CORNER] if limits is None else limits
    values |= {f"{stage}_limit": limits[stage] for stage in STAGES}
    trips = loopfilter.thresholds() + (0.0 if offsets is None else np.asarray(offsets, dtype=float))
    values |= {f"threshold{k + 1}": float(trip) for k, trip in enumerate(trips)}
    return values


def opamp_values(stage, opamp):
    return {f"{stage}_gain_db": opamp.gain_db, f"{stage}_gbw": opamp.gbw, f"{stage}_lead": opamp.lead,
            f"{stage}_lag": opamp.lag, f"{stage}_delay": opamp.delay}


def ideal_opamps(gain_db=120.0, gbw=1e9):
    opamp = loopfilter.Opamp(gain_db, gbw, 1.0, 0.0)
    return loopfilter.Opamps(opamp, opamp, opamp)


# runs

@dataclass
class Run:
    codes: np.ndarray
    y: np.ndarray
    cpu_seconds: float


def _execute(command, binary):
    if not Path(binary).is_file():
        raise ModelError(f"{binary} is not built; run make model")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([str(binary), *command, "+verilator+quiet"], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode:
        raise ModelError(f"{Path(binary).name} exited with {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return cpu


def read_codes(path, clocks, with_y=False):
    codes = []
    y = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != (2 if with_y else 1) or not words[0].isdigit() or int(words[0]) > spectrum.TOP_CODE:
            raise ModelError(f"{path} line {number}: {line!r} is not a code{' and a y' if with_y else ''}")
        codes.append(int(words[0]))
        if with_y:
            value = float(words[1])
            if not math.isfinite(value):
                raise ModelError(f"{path} line {number}: y is not finite")
            y.append(value)
    if len(codes) != clocks:
        raise ModelError(f"{path} holds {len(codes)} codes, not {clocks}")
    return np.array(codes, dtype=int), np.array(y, dtype=float)


def run(parameters, clocks, dc=0.0, amplitude=0.0, cycles=0, seed=1, substeps=SUBSTEPS, reset_clocks=RESET_CLOCKS,
        test_mode=0, test_mode_clock=0, with_y=False, binary=MODEL, folder=None):
    # dc and amplitude are fractions of full scale; the tone makes cycles periods in the record
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        parameters = Path(parameters)
        if not parameters.is_file():
            raise ModelError(f"no parameter file {parameters}")
        output = folder / "codes.txt"
        settings = {"parameters": parameters.resolve(), "output": output, "clocks": clocks, "reset_clocks": reset_clocks,
                    "substeps": substeps, "seed": seed, "dc": dc, "amplitude": amplitude, "cycles": cycles,
                    "test_mode": test_mode, "test_mode_clock": test_mode_clock, "y": int(with_y)}
        cpu = _execute([f"+{name}={value}" for name, value in settings.items()], binary)
        codes, y = read_codes(output, clocks, with_y)
    return Run(codes=codes, y=y, cpu_seconds=cpu)


def run_values(values, clocks, **settings):
    with tempfile.TemporaryDirectory() as scratch:
        path = write_parameters(Path(scratch) / "loop.txt", values)
        return run(path, clocks, **settings)


# open-loop pulse response and the NTF it gives

def _pulse_run(parameters, pulse, clocks, dc, count, substeps, binary):
    # With the selection held the integrators ramp after the pulse and reach any output limit
    # within the record, so the linear loop filter is read with its limits lifted.
    with tempfile.TemporaryDirectory() as scratch:
        output = Path(scratch) / "y.txt"
        values = read_parameters(parameters) | {f"{stage}_limit": UNLIMITED for stage in STAGES}
        linear = write_parameters(Path(scratch) / "linear.txt", values)
        settings = {"parameters": linear, "output": output, "clocks": clocks, "pulse": pulse,
                    "count": count, "dc": dc, "substeps": substeps}
        _execute([f"+{name}={value}" for name, value in settings.items()], binary)
        lines = output.read_text().split()
    y = np.array([float(word) for word in lines])
    if y.size != clocks or not np.all(np.isfinite(y)):
        raise ModelError(f"the pulse run gave {y.size} values, not {clocks} finite ones")
    return y


def pulse_response(parameters, clocks=PULSE_CLOCKS, count=PULSE_COUNT, substeps=SUBSTEPS, binary=PULSE):
    # y at each sample after a decision that selects one more element for one clock,
    # less the same run without it; the input balances the fixed selection
    dc = loopfilter.level(count)
    return (_pulse_run(parameters, 0, clocks, dc, count, substeps, binary)
            - _pulse_run(parameters, -1, clocks, dc, count, substeps, binary))


def ntf_from_pulse(response, thresholds):
    # in DAC levels: one element is 2/7 of a level, and the quantizer's gain is a level
    # step over a threshold step
    trips = np.asarray(thresholds, dtype=float)
    gain = (2 / ELEMENTS) / float(np.mean(np.diff(trips)))
    loop = np.asarray(response, dtype=float) * gain / (2 / ELEMENTS)
    ntf = np.zeros(loop.size)
    ntf[0] = 1.0
    for n in range(1, loop.size):
        ntf[n] = np.dot(loop[1:n + 1], ntf[n - 1::-1])
    return ntf


def impulse_figures(ntf, points=1024):
    # an impulse that has not died away by its end belongs to an unstable or slow loop
    ntf = np.asarray(ntf, dtype=float)
    if np.max(np.abs(ntf[-8:])) > 1e-6 * np.max(np.abs(ntf)):
        return {"h_inf": math.inf, "inband_db": math.inf}
    omega, band = loopfilter.frequencies(points)
    gains = np.abs(np.exp(-1j * np.outer(omega, np.arange(len(ntf)))) @ ntf)
    return {"h_inf": float(np.max(gains)), "inband_db": float(20 * np.log10(np.max(gains[band])))}


# the first integrator alone, with an input of level volts that turns at turn seconds

def integrate(values, level, turn, stop, step=1e-9, binary=INTEGRATOR):
    settings = {"gain_db": values["int1_gain_db"], "gbw": values["int1_gbw"], "lead": values["int1_lead"],
                "lag": values["int1_lag"], "delay": values["int1_delay"], "limit": values["int1_limit"],
                "r": values["rin"], "c": values["c1"], "cg": values["cg1"], "level": level, "turn": turn,
                "stop": stop, "step": step}
    with tempfile.TemporaryDirectory() as scratch:
        output = Path(scratch) / "integrator.txt"
        _execute([f"+output={output}", *(f"+{name}={float(value)!r}" for name, value in settings.items())], binary)
        rows = np.loadtxt(output, ndmin=2)
    if rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ModelError("the integrator run did not give a finite time, output and state at each step")
    return rows.T


# a sine at the loop-filter script's values

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.model_run")
    parser.add_argument("--corner", default="typical", choices=loopfilter.CORNERS,
                        help="the script's opamps and RC of this corner (default typical)")
    parser.add_argument("--level", type=float, default=-2.0, help="tone level in dBFS (default -2)")
    parser.add_argument("--clocks", type=int, default=2**14, help="codes in the record (default 16384)")
    parser.add_argument("--cycles", type=int, default=21, help="tone periods in the record (default 21)")
    parser.add_argument("--noise", type=float, default=0.0, metavar="V_PER_RTHZ",
                        help="first integrator's input noise density, differential (default 0)")
    parser.add_argument("--substeps", type=int, default=SUBSTEPS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--parameters", type=Path, help="write the parameter file here and keep it")
    options = parser.parse_args(arguments)
    if not options.level <= 0:
        parser.error("the level must be at most 0 dBFS")

    conditions = loopfilter.Conditions(rc=loopfilter.corner_rc(options.corner))
    values = script_parameters(loopfilter.read_include(), loopfilter.measured_opamps(options.corner), conditions,
                               noise_density=options.noise, limits=loopfilter.OUTPUT_LIMITS[options.corner])
    settings = dict(amplitude=10 ** (options.level / 20), cycles=options.cycles, seed=options.seed,
                    substeps=options.substeps)
    try:
        if options.parameters:
            result = run(write_parameters(options.parameters, values), options.clocks, **settings)
        else:
            result = run_values(values, options.clocks, **settings)
        figures = spectrum.code_sndr(result.codes, options.cycles)
    except (ModelError, ValueError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    print(f"{options.corner}: {options.level:g} dBFS tone, {options.clocks} codes, noise {options.noise:g} V/rtHz: "
          f"SNDR {figures.sndr_db:.2f} dB, signal {figures.signal_dbfs:.2f} dBFS, "
          f"model CPU {result.cpu_seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
