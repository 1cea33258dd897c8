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

# Quantizer staircase: each comparator is read at eleven levels around 0.95 of its nominal trip
# point, because the runs at the three corners found the trip points 4 to 9% inside the nominal ones.
TRIP_CENTRE = 0.95
TRIP_STEP = 6e-3
TRIP_STEPS = 11
IDLE_CLOCKS = 2
# the staircase runs as two decks side by side, each over its own comparators' windows
QUANTIZER_PARTS = ((0, 1, 2, 3), (4, 5, 6))
FIRST_EDGE = 20e-9
READ_AFTER_EDGE = 0.5e-9 + 162.8e-9

# one DAC element switching, with the logic bridge's edge
SEL_EDGE = 150e-12
SEL_STEP_TIME = 20e-9

# The kit's mismatch sections of each corner library. The DAC elements and the quantizer are
# drawn with seeds of their own, and one quantizer draw serves both staircase decks.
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


def run_deck(text, folder, judged=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    # Block runs go beside the long transistor runs of modulator_dc, which set the check's wall time,
    # so they yield the processor to them.
    done = subprocess.run(["nice", "-n", "10", "ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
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

def trip_levels(comparators=range(7)):
    nominal = TRIP_CENTRE * loopfilter.thresholds()
    levels = [0.0] * IDLE_CLOCKS
    for k in comparators:
        levels += [nominal[k] + (j - TRIP_STEPS // 2) * TRIP_STEP for j in range(TRIP_STEPS)]
    return levels


def quantizer_deck(header, netlist, levels):
    start = FIRST_EDGE + 162.8e-9
    points = ["0 0"]
    for m, level in enumerate(levels):
        change = start + m * PERIOD
        previous = levels[m - 1] if m else 0.0
        points += [f"{change:.4e} {previous:.5f}", f"{change + 1e-9:.4e} {level:.5f}"]
    stop = FIRST_EDGE + (len(levels) + 1) * PERIOD + 5e-9
    reads = " ".join(f"{FIRST_EDGE + READ_AFTER_EDGE + (m + 1) * PERIOD:.5e}" for m in range(len(levels)))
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
        "vyd yd 0 pwl(" + "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4)) + ")",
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
        f".tran 20n {stop:.5e} 0 5n",
        ".control",
        "run",
        f"compose reads values {reads}",
        "let vhalf = v(vdd)[0] / 2",
        "let m = 0",
        "while m lt length(reads)",
        "  let tread = reads[m]",
    ]
    body += [f"  meas tran b{k} find v(therm{k}) at=$&tread" for k in range(1, 8)]
    body += [
        "  echo bits $&m " + " ".join(f"$&b{k}" for k in range(1, 8)),
        "  let m = m + 1",
        "end",
        "echo vhalf $&vhalf",
        ".endc",
    ]
    return deck("quantizer trip points from a staircase of y", header, netlist, "\n".join(body),
                ["spice/quantizer.spice"])


def trip_points(log, levels, comparators=range(7)):
    half = re.search(r"^vhalf\s+(\S+)", log, re.M)
    rows = {int(m): [float(v) for v in values.split()] for m, values in re.findall(r"^bits\s+(\d+)\s+(.+)$", log, re.M)}
    if not half or sorted(rows) != list(range(len(levels))) or any(len(bits) != 7 for bits in rows.values()):
        raise MeasurementError("the quantizer run did not print a bit vector at every level")
    bits = [[value > float(half[1]) for value in rows[m]] for m in range(len(levels))]
    trips = []
    for k in comparators:
        nominal = TRIP_CENTRE * loopfilter.thresholds()[k]
        # the idle clocks at the start only settle the quantizer, and their level can lie on a trip point
        order = sorted(range(IDLE_CLOCKS, len(levels)), key=lambda m: levels[m])
        states = [bits[m][k] for m in order]
        first_high = states.index(True) if True in states else None
        if first_high is None or first_high == 0 or not all(states[first_high:]) or any(states[:first_high]):
            raise MeasurementError(f"comparator {k + 1} does not trip once inside its window around "
                                   f"{nominal * 1e3:.1f} mV")
        below, above = levels[order[first_high - 1]], levels[order[first_high]]
        if abs(below - nominal) > TRIP_STEPS // 2 * TRIP_STEP - 1e-9 and abs(above - nominal) > TRIP_STEPS // 2 * TRIP_STEP - 1e-9:
            raise MeasurementError(f"comparator {k + 1} trips at the edge of its window")
        trips.append((below + above) / 2)
    return trips


def run_quantizer_part(header, netlist, folder, comparators):
    levels = trip_levels(comparators)
    log = run_deck(quantizer_deck(header, netlist, levels), folder)
    return trip_points(log, levels, comparators)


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
    # Without mismatch every DAC unit is the nominal element's and the staircase runs on the
    # nominal quantizer, as the transistor runs of the modulator have them.
    folder = Path(folder)
    drawn = seeds(base_seed) if mismatch else None
    quantizer_header = (mismatch_header(header, drawn["quantizer"], folder / "quantizer_header.spice") if mismatch
                        else header)
    # every block run has its own folder and ngspice process, so they run side by side
    with ThreadPoolExecutor(4 + len(QUANTIZER_PARTS)) as pool:
        quantizer = [pool.submit(run_quantizer_part, quantizer_header, netlist, folder / f"quantizer{index}", comparators)
                     for index, comparators in enumerate(QUANTIZER_PARTS, 1)]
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
    trips = [trip for part in quantizer for trip in part.result()]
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
            f"threshold1 to threshold7: quantizer staircase with the kit's mismatch, seed {drawn['quantizer']}"]

