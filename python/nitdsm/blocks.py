import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nitdsm import loopfilter, model_run
from nitdsm.smallsignal import MeasurementError, noise_figures

ROOT = Path(__file__).resolve().parents[2]
PERIOD = loopfilter.PERIOD
REFERENCE = 0.6
VIRTUAL_GROUND = 0.4
BAND = (20.0, 24e3)

# Quantizer trip points: each comparator is searched around 0.95 of its nominal trip point, because
# the runs at the three corners found the trip points 4 to 9% inside the nominal ones, within a
# window of 30 mV to either side.
TRIP_CENTRE = 0.95
TRIP_WINDOW = 30e-3
TRIP_STEP = 6e-3
TRIP_RESOLUTION = 2e-3
TRIP_CLOCKS = 100
IDLE_CLOCKS = 2
FIRST_EDGE = 20e-9
READ_AFTER_EDGE = 0.5e-9 + 162.8e-9

# one DAC element switching, with the logic bridge's edge
SEL_EDGE = 150e-12
SEL_STEP_TIME = 20e-9

# The kit's mismatch sections of each corner library. The DAC elements and the quantizer are
# drawn with seeds of their own.
MISMATCH_LIBRARY = re.compile(r"^(\.lib\s+\S*/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?[ \t]*$",
                              re.M | re.I)
SEED_OPTION = re.compile(r"^(\.option\s+seed=)(\d+)\b", re.M | re.I)

DEVICE_RESISTORS = ("rin", "ru", "r2", "rff1", "rff2", "rf")
DEVICE_CAPACITORS = ("c1", "c2", "cx", "cvg")
TEST_FREQUENCY = 1e6

ERRORS = loopfilter.RUN_ERRORS

# Judgements that a bench deck prints for rows of its own (swing margins, the Cx residual). They
# leave the operating point and the figures read here valid, and those rows judge them in their
# own benches, so a block run passes over them. An unbalanced or starved operating point still fails.
ROW_JUDGEMENTS = re.compile(r"^Error: .*(leave saturation at the peak swing|the Cx step is not settled).*$", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


# Beside the long transistor run of modulator_dc, which sets that check's wall time, the block runs
# yield the processor to it. In the model bench they are the whole work, and niced they starved
# behind the other benches' runs past the bench's time-out.
NICENESS = 0


def run_deck(text, folder, judged=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["nice", "-n", str(NICENESS), "ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or ERRORS.search(ROW_JUDGEMENTS.sub("", log) if judged else log):
        raise MeasurementError(f"{folder.name} failed, see {folder / 'run.log'}")
    return log


def figures(log, names):
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def deck(title, header, netlist, body, includes=()):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def seeds(base=1):
    # seven DAC elements and one quantizer for each base seed, with no seed shared between bases
    first = (loopfilter.DAC_ELEMENTS + 1) * (base - 1) + 1
    return {"dac": tuple(range(first, first + loopfilter.DAC_ELEMENTS)), "quantizer": first + loopfilter.DAC_ELEMENTS}


def mismatch_header(header, seed, path):
    text = Path(header).read_text()
    text, libraries = MISMATCH_LIBRARY.subn(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    if libraries == 0:
        raise MeasurementError(f"{header} loads none of the kit's corner libraries, so no mismatch can be drawn")
    text, options = SEED_OPTION.subn(lambda match: f"{match[1]}{seed}", text)
    if options != 1:
        raise MeasurementError(f"{header} holds {options} seed options, not one")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# loop resistors and capacitors

def device_deck(header, netlist):
    body = []
    for name in DEVICE_RESISTORS:
        body.append(f"v{name} {name} 0 0.1")
        body.append(f"x{name} {name} 0 0 rppd w={{res_w}} l={{{name}_l}} m=1 b=0")
    for name in DEVICE_CAPACITORS:
        body.append(f"v{name} {name} 0 0 ac 1")
        body.append(f"x{name} {name} 0 cap_cmim w={{{name}_w}} l={{{name}_w}} m=1")
    control = [".control", "op"]
    control += [f"let {name} = {loopfilter.SEGMENTS[name]} * 0.1 / abs(i(v{name}))" for name in DEVICE_RESISTORS]
    control += [f"print {' '.join(DEVICE_RESISTORS)}", f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}"]
    control += [f"let {name} = abs(imag(i(v{name}))) / (2 * pi * {TEST_FREQUENCY:g})" for name in DEVICE_CAPACITORS]
    control += [f"print {' '.join(DEVICE_CAPACITORS)}", ".endc"]
    return deck("loop resistors and capacitors of the kit at the corner", header, netlist,
                "\n".join(body + control), ["spice/loop_values.spice"])


def run_devices(header, netlist, folder):
    log = run_deck(device_deck(header, netlist), folder)
    return figures(log, DEVICE_RESISTORS + DEVICE_CAPACITORS)


# DAC element: on currents and one switching step

def ru_chain(name, start, end):
    segments = loopfilter.SEGMENTS["ru"]
    nodes = [start] + [f"{name}{k}" for k in range(1, segments)] + [end]
    return [f"x{name}{k} {nodes[k]} {nodes[k + 1]} 0 rppd w={{res_w}} l={{ru_l}} m=1 b=0" for k in range(segments)]


def dac_deck(header, netlist):
    body = [
        "vsupply vdd 0 {vdd}",
        "vrefp vrefp 0 0.7",
        "vrefn vrefn 0 0.1",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        f"vstep step 0 pwl(0 0 {SEL_STEP_TIME:g} 0 {SEL_STEP_TIME + SEL_EDGE:g} {{vdd}})",
    ]
    for name, select in (("on", "high"), ("off", "low"), ("step", "step")):
        body.append(f"x{name} {select} vrefp vrefn {name}p {name}m vdd 0 dac_switch")
        for side in ("p", "m"):
            body += ru_chain(f"{name}{side}", f"{name}{side}", f"{name}{side}g")
            body.append(f"v{name}{side}g {name}{side}g 0 {VIRTUAL_GROUND}")
    body += [
        ".control",
        "op",
        "let on_diff = i(vonpg) - i(vonmg)",
        "let off_diff = i(voffmg) - i(voffpg)",
        "print on_diff off_diff",
        "tran 20p 200n",
        "let vhalf = v(vdd)[0] / 2",
        "meas tran select_time when v(step)=vhalf rise=1",
        f"meas tran output_time when v(stepp)={VIRTUAL_GROUND} rise=1",
        "meas tran current_time when i(vsteppg)=0 rise=1",
        "print select_time output_time current_time",
        ".endc",
    ]
    return deck("one DAC element: on currents and a switching step", header, netlist, "\n".join(body),
                ["spice/loop_values.spice"])


def run_dac(header, netlist, folder):
    log = run_deck(dac_deck(header, netlist), folder)
    found = figures(log, ("on_diff", "off_diff", "select_time", "output_time", "current_time"))
    if min(found["on_diff"], found["off_diff"]) <= 0:
        raise MeasurementError(f"a DAC element drives no current toward its reference: {found}")
    driver = found["output_time"] - found["select_time"]
    line = (found["current_time"] - found["output_time"]) / math.log(2)
    if not 0 < driver < PERIOD / 4 or not 0 < line < PERIOD / 4:
        raise MeasurementError(f"DAC element delays out of range: driver {driver:.3g} s, line {line:.3g} s")
    # a selected element drives +REFERENCE differentially, an unselected one -REFERENCE
    unit = REFERENCE * 2 / (found["on_diff"] + found["off_diff"])
    return {"unit": unit, "driver_delay": driver, "line_delay": line}


def element_deck(header, netlist):
    body = [
        "vsupply vdd 0 {vdd}",
        "vrefp vrefp 0 0.7",
        "vrefn vrefn 0 0.1",
        "vselect select 0 {vdd}",
        "xelement select vrefp vrefn elementp elementm vdd 0 dac_switch",
    ]
    for side in ("p", "m"):
        body += ru_chain(f"element{side}", f"element{side}", f"element{side}g")
        body.append(f"velement{side}g element{side}g 0 {VIRTUAL_GROUND}")
    # the element keeps its draw across alter, so both states are read on the same resistors
    body += [
        ".control",
        "op",
        "let on_diff = i(velementpg) - i(velementmg)",
        "print on_diff",
        "alter vselect dc = 0",
        "op",
        "let off_diff = i(velementmg) - i(velementpg)",
        "print off_diff",
        ".endc",
    ]
    return deck("one DAC element with the kit's mismatch: on currents both ways", header, netlist, "\n".join(body),
                ["spice/loop_values.spice"])


def run_element(header, netlist, folder, seed):
    seeded = mismatch_header(header, seed, Path(folder) / "header.spice")
    log = run_deck(element_deck(seeded, netlist), folder)
    found = figures(log, ("on_diff", "off_diff"))
    if min(found.values()) <= 0:
        raise MeasurementError(f"DAC element of seed {seed} drives no current toward its reference: {found}")
    return REFERENCE * 2 / (found["on_diff"] + found["off_diff"])


# quantizer trip points

def trip_centres():
    return TRIP_CENTRE * loopfilter.thresholds()


def low_level():
    # the middle of the lowest code, below every comparator's window
    thresholds = loopfilter.thresholds()
    return thresholds[0] - (thresholds[1] - thresholds[0]) / 2


# The comparators hold a memory of earlier clocks: at the slow corner a level 130 mV below the
# probe, a clock earlier, moved the trip point by up to 12 mV against a level one step below it.
# A decision therefore counts only where y rose to it by at most one step from a clock that the
# comparator decided 0, as on a rising staircase. Each comparator in turn climbs in steps from a
# start clock two steps below its centre until it decides 1, and then climbs again from below that
# step by the resolution. A comparator's clocks come one after the other, since the clock before a
# counted decision must lie inside its own window.
def quantizer_deck(header, netlist):
    reads = FIRST_EDGE + READ_AFTER_EDGE + PERIOD
    stop = FIRST_EDGE + (TRIP_CLOCKS + 1) * PERIOD + 5e-9
    tiny = 1e-6
    body = [
        "vdd vdd 0 {vdd}",
        "vrp refps 0 0.7",
        "rrp refps vrefp 100",
        "crp vrefp 0 10p",
        "vrn refns 0 0.1",
        "rrn refns vrefn 100",
        "crn vrefn 0 10p",
        f"vclk clks 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 1n 1n {PERIOD / 2 - 1e-9:.5e} {PERIOD:.5e})",
        "rclk clks clk 100",
        "cclk clk 0 1p",
        f"vyd yd 0 dc {low_level():.6f}",
        "byp yps 0 v={vdd/2}+v(yd)/2",
        "bym yms 0 v={vdd/2}-v(yd)/2",
        "ryp yps yp 1k",
        "rym yms ym 1k",
        "xquant yp ym clk vrefp vrefn therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkout vdd 0 quantizer",
    ]
    body += [f"xw{k} therm{k} 0 cparasitic c=20f" for k in range(1, 8)]
    body += [
        "xwc clkout 0 cparasitic c=30f",
        # the same solver and largest step as the quantizer_levels bench
        ".option klu",
        ".control",
        "save vdd therm1 therm2 therm3 therm4 therm5 therm6 therm7",
        # compose would read "-0.39 -0.26" as one difference, so each element is set alone
        "let centre = vector(7)",
    ]
    body += [f"let centre[{k}] = {centre:.6f}" for k, centre in enumerate(trip_centres())]
    body += [
        "let decided = 0 * centre",
        "let before = 0 * centre",
        f"let level = {low_level():.6f}",
        "let previous = level",
        "let serving = -1",
        "let m = 0",
        f"let tread = {reads:.5e}",
        "stop when time > $&tread",
        f"tran 20n {stop:.5e} 0 5n",
        "let vhalf = v(vdd)[0] / 2",
        f"while m lt {TRIP_CLOCKS}",
        "  let last = length(time) - 1",
    ]
    body += [f"  let b{k} = v(therm{k})[last]" for k in range(1, 8)]
    body += [f"  let decided[{k - 1}] = b{k} gt vhalf" for k in range(1, 8)]
    body += [
        "  echo clock $&m $&level " + " ".join(f"$&b{k}" for k in range(1, 8)),
        "  let next = level",
        "  if serving ge 0",
        "    let k = serving",
        "    let d = decided[k]",
        f"    if (level gt previous) and (level - previous lt {TRIP_STEP + tiny:g}) and (before[k] = 0)",
        "      if d",
        "        if (has_upper = 0) or (level lt upper)",
        "          let upper = level",
        "        end",
        "        let has_upper = 1",
        "      else",
        "        if (has_lower = 0) or (level gt lower)",
        "          let lower = level",
        "        end",
        "        let has_lower = 1",
        "      end",
        "    end",
        "    let finished = 0",
        "    if has_upper and has_lower",
        f"      if upper - lower lt {TRIP_RESOLUTION + tiny:g}",
        "        let finished = 1",
        "      end",
        "      if lower ge upper",
        "        let finished = 1",
        "      end",
        "    end",
        # climb in steps until the first counted 1, starting again lower when a start clock decides 1
        "    if (finished = 0) and (has_upper = 0)",
        "      if d",
        f"        let next = level - {3 * TRIP_STEP:g}",
        "      else",
        f"        let next = level + {TRIP_STEP:g}",
        "      end",
        f"      if abs(next - centre[k]) gt {TRIP_WINDOW + TRIP_STEP + tiny:g}",
        "        let finished = 1",
        "      end",
        "    end",
        # narrow the bracket from below, after a start clock where the last clock does not lead up to the probe
        "    if (finished = 0) and has_upper",
        "      if has_lower",
        f"        let target = lower + {TRIP_RESOLUTION:g}",
        "      else",
        f"        let target = upper - {TRIP_STEP:g}",
        "      end",
        f"      if (d = 0) and (target gt level) and (target - level lt {TRIP_STEP + tiny:g})",
        "        let next = target",
        "      else",
        f"        let next = target - {2 * TRIP_RESOLUTION:g}",
        "        if d",
        f"          let next = min(next, level - {TRIP_STEP:g})",
        "        end",
        "      end",
        f"      if centre[k] - next gt {TRIP_WINDOW + TRIP_STEP + tiny:g}",
        "        let finished = 1",
        "      end",
        "    end",
        "    if finished",
        "      let serving = serving + 1",
        "    end",
        "  end",
        f"  if (serving lt 0) and (m ge {IDLE_CLOCKS - 1})",
        "    let serving = 0",
        "    let finished = 1",
        "  end",
        "  if serving ge 7",
        "    break",
        "  end",
        "  if (serving ge 0) and finished",
        "    let has_upper = 0",
        "    let has_lower = 0",
        "    let upper = 0",
        "    let lower = 0",
        f"    let next = centre[serving] - {2 * TRIP_STEP:g}",
        "  end",
        "  let finished = 0",
        "  let previous = level",
        "  let before = decided",
        "  let level = next",
        "  alter vyd dc = $&level",
        "  let m = m + 1",
        f"  let tread = tread + {PERIOD:.5e}",
        "  delete all",
        "  stop when time > $&tread",
        "  resume",
        "end",
        "echo vhalf $&vhalf",
        "rusage everything",
        ".endc",
    ]
    return deck("quantizer trip points from rising searches of y", header, netlist, "\n".join(body),
                ["spice/quantizer.spice"])


def trip_points(log):
    half = re.search(r"^vhalf\s+(\S+)", log, re.M)
    rows = {int(m): [float(v) for v in values.split()] for m, values in re.findall(r"^clock\s+(\d+)\s+(.+)$", log, re.M)}
    if (not half or not rows or sorted(rows) != list(range(len(rows))) or len(rows) <= IDLE_CLOCKS
            or any(len(values) != 8 for values in rows.values())):
        raise MeasurementError("the quantizer run did not print a level and a bit vector at every clock")
    levels = [rows[m][0] for m in range(len(rows))]
    bits = [[value > float(half[1]) for value in rows[m][1:]] for m in range(len(rows))]
    trips = []
    for k, centre in enumerate(trip_centres()):
        # the idle clocks at the start only settle the quantizer
        counted = [(levels[m], bits[m][k]) for m in range(IDLE_CLOCKS + 1, len(rows))
                   if 0 < levels[m] - levels[m - 1] < TRIP_STEP + 1e-6 and not bits[m - 1][k]]
        low = [level for level, high in counted if not high]
        high = [level for level, high in counted if high]
        if (not low or not high or max(low) >= min(high) or max(low) < centre - TRIP_WINDOW - 1e-6
                or min(high) > centre + TRIP_WINDOW + 1e-6):
            raise MeasurementError(f"comparator {k + 1} does not trip once inside its window around "
                                   f"{centre * 1e3:.1f} mV")
        if min(high) - max(low) > TRIP_RESOLUTION + 1e-6:
            raise MeasurementError(f"comparator {k + 1} was not resolved to {TRIP_RESOLUTION * 1e3:g} mV "
                                   f"in {len(rows)} clocks")
        trips.append((max(low) + min(high)) / 2)
    return trips


def run_quantizer(header, netlist, folder):
    log = run_deck(quantizer_deck(header, netlist), folder)
    return trip_points(log)


# first-integrator noise

def run_noise(header, netlist, folder):
    text = loopfilter.corner_deck(ROOT / "benches" / "int1_noise.sp", header, netlist)
    run_deck(text, folder, judged=True)
    noise = noise_figures(folder)["noise_uv"] * 1e-6
    return noise / math.sqrt(BAND[1] - BAND[0])


# opamp figures from the loop benches

def run_loop_benches(header, netlist, folder):
    folders = {}
    for stage in loopfilter.STAGES:
        bench = loopfilter.BENCHES[stage]
        folders[stage] = Path(folder) / bench
        run_deck(loopfilter.corner_deck(ROOT / "benches" / f"{bench}.sp", header, netlist), folders[stage], judged=True)
    return folders


def output_limit(folder):
    # The bench reads the smallest VDS - VDSAT of the output devices with x at its peak swing. Each
    # output side moves by half the differential swing, so the devices reach VDSAT, and the opamp's
    # gain collapses, at the peak plus twice that margin.
    found = figures((Path(folder) / "run.log").read_text(), ("out_swing_v", "out_sat_margin_mv"))
    limit = found["out_swing_v"] + 2e-3 * found["out_sat_margin_mv"]
    if limit <= 0:
        raise MeasurementError(f"{Path(folder).name} gives no output swing: {found}")
    return limit


# the model's parameters at one corner

def end_capacitance(name, total):
    # half of the last segment's capacitance sits at the virtual ground
    segments = loopfilter.SEGMENTS[name]
    return loopfilter.segment_capacitance(total, segments) / 2


def corner_parameters(header, netlist, folder, corner, base_seed=1, mismatch=True):
    # Without mismatch every DAC unit is the nominal element's and the search runs on the
    # nominal quantizer, as the transistor runs of the modulator have them.
    folder = Path(folder)
    drawn = seeds(base_seed) if mismatch else None
    quantizer_header = (mismatch_header(header, drawn["quantizer"], folder / "quantizer_header.spice") if mismatch
                        else header)
    # every block run has its own folder and ngspice process, so they run side by side
    with ThreadPoolExecutor(5) as pool:
        quantizer = pool.submit(run_quantizer, quantizer_header, netlist, folder / "quantizer")
        devices = pool.submit(run_devices, header, netlist, folder / "devices")
        dac = pool.submit(run_dac, header, netlist, folder / "dac")
        density = pool.submit(run_noise, header, netlist, folder / "noise")
        loops = pool.submit(run_loop_benches, header, netlist, folder / "loops")
        elements = [pool.submit(run_element, header, netlist, folder / f"element{k}", seed)
                    for k, seed in enumerate(drawn["dac"] if mismatch else (), 1)]
    devices, dac, density, loops = devices.result(), dac.result(), density.result(), loops.result()
    units = [element.result() for element in elements] or [dac["unit"]] * loopfilter.DAC_ELEMENTS
    if mismatch and len(set(units)) < len(units):
        raise MeasurementError(f"the seeded DAC element runs gave equal units {units}, so the kit's mismatch did not act")
    trips = quantizer.result()
    # The opamps are fitted against the passives as the kit gives them at this corner, so the
    # fit takes no RC scale of its own.
    measured = loopfilter.Design(**{name: devices[name] for name in loopfilter.Design.__dataclass_fields__})
    opamps = loopfilter.corner_opamps(loops, 1.0, measured)
    wires = loopfilter.wire_loads()

    parameters = {
        "period": PERIOD,
        "reference": REFERENCE,
        "rin": devices["rin"],
        "c1": devices["c1"],
        "cg1": opamps.int1.input_capacitance + wires["int1.vgp"] + end_capacitance("rin", devices["rin"])
        + loopfilter.DAC_ELEMENTS * end_capacitance("ru", devices["ru"]),
    }
    parameters |= {f"ru{k}": unit for k, unit in enumerate(units, 1)}
    parameters |= {
        "driver_delay": dac["driver_delay"],
        "line_delay": dac["line_delay"],
        "r2": devices["r2"],
        "c2": devices["c2"],
        "cvg": devices["cvg"],
        "cg2": opamps.int2.input_capacitance + wires["int2.vgp"] + end_capacitance("r2", devices["r2"]),
        "rff1": devices["rff1"],
        "rff2": devices["rff2"],
        "rf": devices["rf"],
        "cx": devices["cx"],
        "cg3": opamps.summer.input_capacitance + wires["sum.vsp"] + end_capacitance("rff1", devices["rff1"])
        + end_capacitance("rff2", devices["rff2"]) + end_capacitance("rf", devices["rf"]),
    }
    model = model_run.model_opamps(opamps, measured, loopfilter.Conditions(rc=1.0))
    for stage in loopfilter.STAGES:
        parameters |= model_run.opamp_values(stage, getattr(model, stage))
        parameters[f"{stage}_limit"] = output_limit(loops[stage])
    parameters |= {f"threshold{k}": trip for k, trip in enumerate(trips, 1)}
    parameters["noise_density"] = density
    return parameters, drawn


def seed_notes(drawn):
    if drawn is None:
        return ["ru1 to ru7 and threshold1 to threshold7: nominal DAC element and quantizer, no mismatch"]
    dac = drawn["dac"]
    return [f"ru1 to ru{len(dac)}: one seeded DAC element run each with the kit's mismatch, seeds "
            + " ".join(map(str, dac)),
            f"threshold1 to threshold7: quantizer search with the kit's mismatch, seed {drawn['quantizer']}"]

