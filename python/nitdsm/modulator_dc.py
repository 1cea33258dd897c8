import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from nitdsm import loopfilter, measure

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ["loop_values", "integrator2", "summer", "quantizer", "dac", "modulator"]
LOGIC = ROOT / "build" / "logic" / "nitdsm_cosim.so"

CLOCK_PERIOD = 1 / 3.072e6
LAST_CLOCK = measure.WINDOW[1]
SUPPLY_RAMP = 5e-6
RESET_RELEASE = 12e-6
FIRST_EDGE = 100e-9
CLOCK_EDGE = 1e-9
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
set wr_singlescale
set wr_vecnames
* Every node of the whole modulator at every time point took about 9 GB a run, so only what is read is saved.
save v(code0) v(code1) v(code2) v(clk) v(rst_n) i(vsupply) i(vrefp_source) i(vrefn_source)
tran 20n {stop} uic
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


def main():
    folder = Path(required("SIGNOFF_DIR"))
    vdd = float(required("SIGNOFF_VDD"))
    vin_fs = float(required("SIGNOFF_VIN_FS"))
    if not LOGIC.exists():
        raise SystemExit(f"modulator_dc: {LOGIC} is missing; run make logic")

    path = folder / "modulator_dc.sp"
    path.write_text(deck(required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), vdd, vin_fs))
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "modulator_dc.log").write_text(log)
    if done.returncode or ERRORS.search(log):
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
    try:
        loops = loopfilter.run_loop_benches(required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), folder / "loops")
        expected = loopfilter.code_spread(loopfilter.corner_codes(vin_fs, LAST_CLOCK, loops, required("SIGNOFF_CORNER")))
    except (loopfilter.MeasurementError, ValueError) as error:
        raise SystemExit(f"modulator_dc: the behavioural reference at this corner: {error}") from None

    print(f"vin_fs = {vin_fs}")
    print(f"applied_input_v = {inp - inm:.6f}")
    print(f"mean_code = {mean:.6f}")
    print(f"ideal_code = {measure.ideal_code(vin_fs):.6f}")
    print(f"code_error_pct = {measure.code_error_pct(mean, vin_fs):.4f}")
    print(f"code_spread = {spread:.4f}")
    print(f"behavioural_spread = {expected:.4f}")
    print(f"supply_ua = {supply * 1e6:.3f}")
    print(f"cpu_s = {finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime:.1f}")
    report_effort(log, time, release)
    if abs(spread - expected) > SPREAD_BOUND:
        raise SystemExit(f"modulator_dc: code spread {spread:.3f} differs from the behavioural loop's {expected:.3f} "
                         f"by more than {SPREAD_BOUND}, so the loop is not the designed one")


if __name__ == "__main__":
    sys.exit(main())
