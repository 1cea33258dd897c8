import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from nitdsm import blocks, loopfilter, measure, model_run
from nitdsm.smallsignal import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ["loop_values", "integrator2", "summer", "quantizer", "dac", "modulator"]
LOGIC = ROOT / "build" / "logic" / "nitdsm_cosim.so"

CLOCK_PERIOD = 1 / 3.072e6
LAST_CLOCK = measure.WINDOW[1]
SUPPLY_RAMP = 5e-6
RESET_RELEASE = 12e-6
FIRST_EDGE = 100e-9
CLOCK_EDGE = 1e-9
# The transistors' code spread may differ from the model's at the same corner by this share of the
# model's. The corners' own differences came to 0.5% (typical) and 20% (fast), and a loop with Cx
# open spreads four to six times as wide in the model.
SPREAD_BOUND = 0.3
PHASE_BIN = 10e-9

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed", re.I | re.M)


def required(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"modulator_dc: {name} is not set")
    return value


def deck(header, netlist, vdd, vin_fs):
    inp, inm = measure.applied_input(vin_fs)
    stop = RESET_RELEASE + (LAST_CLOCK + 2.5) * CLOCK_PERIOD
    includes = "\n".join(f'.include "{ROOT / "spice" / level}.spice"' for level in LEVELS)
    return f"""* modulator from a supply ramp, dc input
.include "{header}"
.include "{netlist}"
{includes}
.model logic_core d_cosim(simulation="{LOGIC}")

* The extracted integrator couples most of its nets to each other, and the default sparse
* solver's fill-in on that matrix cost several times the device loading. KLU keeps it small.
.option klu

* Supply and references ramp together from 0 V, and the run starts from every node at 0 V (uic).
* An operating point with every supply at 0 V is ill-posed, and at the slow corner its gmin and
* source stepping failed.
vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})
vrefp_source refp_source 0 pwl(0 0 {SUPPLY_RAMP} 0.7)
vrefn_source refn_source 0 pwl(0 0 {SUPPLY_RAMP} 0.1)
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10

* input through 100 Ohm per side
vinp inp_source 0 {inp}
vinm inm_source 0 {inm}
rinp inp_source inp 100
rinm inm_source inm 100

* clock and control pins with real edges; the clock pin has its pad capacitance
vclock clk_source 0 pulse(0 {vdd} {FIRST_EDGE} {CLOCK_EDGE} {CLOCK_EDGE} {CLOCK_PERIOD / 2 - CLOCK_EDGE} {CLOCK_PERIOD})
rclock clk_source clk 100
cclock clk 0 1p
vreset rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {vdd})
vtest test_mode 0 0

xdut inp inm vrefp vrefn clk rst_n test_mode code0 code1 code2 vdd 0 modulator

.control
* XSPICE's bridges and d_cosim cut trtol to 1 for the whole circuit; the comparator phases come
* from gates with rail-to-rail edges, so the kit's 7 holds. The largest step is 5 ns: after 20 ns
* steps through a quiet half clock the next clock edge stopped the run with timestep too small.
set xtrtol=7
set wr_singlescale
set wr_vecnames
* Every node of the whole modulator at every time point took about 9 GB a run, so only what is read is saved.
save v(code0) v(code1) v(code2) v(clk) v(rst_n) i(vsupply) i(vrefp_source) i(vrefn_source)
tran 20n {stop} 0 5n uic
rusage everything
wrdata waves.txt v(code0) v(code1) v(code2) v(clk) v(rst_n) i(vsupply) i(vrefp_source) i(vrefn_source)
.endc
.end
"""


def read_waves(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    expected = ["time", "v(code0)", "v(code1)", "v(code2)", "v(clk)", "v(rst_n)", "i(vsupply)", "i(vrefp_source)", "i(vrefn_source)"]
    if names != expected:
        raise SystemExit(f"modulator_dc: {path} has the columns {names}, not {expected}")
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(expected):
        raise SystemExit(f"modulator_dc: {path} has rows of {table.shape[1]} values")
    # ngspice can write several rows at one time point where it retried a step; the last one stands
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    return dict(zip(expected, table[keep].T))


def report_effort(log, time, release):
    effort = measure.simulator_effort(log)
    clocks = (time[-1] - release) / CLOCK_PERIOD
    after = np.count_nonzero(time > release)
    print(f"accepted_points = {effort['accepted']:.0f}")
    print(f"rejected_pct = {100 * effort['rejected'] / (effort['accepted'] + effort['rejected']):.1f}")
    print(f"iterations_per_point = {effort['iterations'] / (effort['accepted'] + effort['rejected']):.2f}")
    print(f"points_per_clock = {after / clocks:.1f}")
    print(f"points_before_release = {np.count_nonzero(time <= release)}")
    bins, counts = measure.points_per_phase(time, FIRST_EDGE, CLOCK_PERIOD, release, PHASE_BIN)
    print("accepted points a clock by 10 ns from the rising edge: "
          + " ".join(f"{start * 1e9:.0f}:{count:.0f}" for start, count in zip(bins, counts)))


def model_reference(header, netlist, folder, corner, vin_fs, seed):
    # ngspice's transient is noiseless and its devices carry no mismatch, so the model runs without
    # its noise source and with the nominal DAC element and quantizer here
    folder.mkdir(parents=True, exist_ok=True)
    blocks.NICENESS = 10
    values, drawn = blocks.corner_parameters(header, netlist, folder / "blocks", corner, mismatch=False)
    parameters = model_run.write_parameters(folder / "parameters.txt", values | {"noise_density": 0.0},
                                            blocks.seed_notes(drawn))
    run = model_run.run(parameters, LAST_CLOCK, dc=vin_fs, seed=seed, folder=folder)
    first, last = measure.WINDOW
    window = run.codes[first - 1:last]
    return float(np.mean(window)), float(np.std(window))


def main():
    folder = Path(required("SIGNOFF_DIR"))
    vdd = float(required("SIGNOFF_VDD"))
    vin_fs = float(required("SIGNOFF_VIN_FS"))
    if not LOGIC.exists():
        raise SystemExit(f"modulator_dc: {LOGIC} is missing; run make logic")

    path = folder / "modulator_dc.sp"
    path.write_text(deck(required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), vdd, vin_fs))
    # the block runs and the model go beside the transistor run, which is the long one
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = folder / "modulator_dc.log"
    with log_path.open("w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    try:
        model_mean, model_spread = model_reference(
            required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), folder / "model", required("SIGNOFF_CORNER"),
            vin_fs, int(os.environ.get("SIGNOFF_SEED") or 1))
    except (MeasurementError, model_run.ModelError, ValueError, OSError) as error:
        process.kill()
        process.wait()
        raise SystemExit(f"modulator_dc: the model at this corner: {error}") from None
    reference_done = resource.getrusage(resource.RUSAGE_CHILDREN)
    process.wait()
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = log_path.read_text()
    if process.returncode or ERRORS.search(log):
        raise SystemExit(f"modulator_dc: ngspice failed, see {folder / 'modulator_dc.log'}")

    waves = read_waves(folder / "waves.txt")
    time = waves["time"]
    release = measure.release_time(time, waves["v(rst_n)"], vdd)
    clock_times, codes = measure.code_stream(time, [waves[f"v(code{bit})"] for bit in range(3)], waves["v(clk)"], vdd)
    mean = measure.mean_code(clock_times, codes, release)
    spread = measure.code_spread(clock_times, codes, release)
    after = clock_times[clock_times > release]
    supply = measure.supply_current(time, {"vdd": waves["i(vsupply)"], "vrefp": waves["i(vrefp_source)"], "vrefn": waves["i(vrefn_source)"]},
                                    after[measure.WINDOW[0] - 1], after[measure.WINDOW[1]])
    inp, inm = measure.applied_input(vin_fs)
    print(f"vin_fs = {vin_fs}")
    print(f"applied_input_v = {inp - inm:.6f}")
    print(f"mean_code = {mean:.6f}")
    print(f"ideal_code = {measure.ideal_code(vin_fs):.6f}")
    print(f"code_error_pct = {measure.code_error_pct(mean, vin_fs):.4f}")
    print(f"code_spread = {spread:.4f}")
    print(f"model_mean_code = {model_mean:.6f}")
    print(f"model_error_pct = {measure.code_error_pct(model_mean, vin_fs) - measure.code_error_pct(mean, vin_fs):.4f}")
    print(f"model_spread = {model_spread:.4f}")
    difference = measure.spread_difference(spread, model_spread)
    print(f"spread_difference_pct = {100 * difference:.2f}")
    print(f"supply_ua = {supply * 1e6:.3f}")
    print(f"cpu_s = {finished.ru_utime + finished.ru_stime - reference_done.ru_utime - reference_done.ru_stime:.1f}")
    print(f"model_cpu_s = {reference_done.ru_utime + reference_done.ru_stime - started.ru_utime - started.ru_stime:.1f}")
    report_effort(log, time, release)
    if difference > SPREAD_BOUND:
        raise SystemExit(f"modulator_dc: code spread {spread:.3f} differs from the model's {model_spread:.3f} "
                         f"by {100 * difference:.1f}% of it, more than {100 * SPREAD_BOUND:g}%, so the loop is not "
                         "the designed one")


if __name__ == "__main__":
    sys.exit(main())
