import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import control
import numpy as np
from scipy import linalg, optimize, signal

from nitdsm import kit

CLOCK = 3.072e6
PERIOD = 1 / CLOCK
BAND = 24e3
FULL_SCALE = 0.6
LEVELS = 8
LADDER_STEP = 2 * FULL_SCALE / (LEVELS - 1)

# The ladder's end resistors shrink every threshold to this share of the bare
# string, and Rf shrinks with it, so y stays off the rails at the fast RC corner.
THRESHOLD_SCALE = 0.8

NTF_ORDER = 2
NTF_H_INF = 2.0
ELD_FRACTION = 0.5
DRIVER_DELAY = 5e-9

# x1 runs at twice the first-cut swing: Rf Cx falls by half, which moves the zero
# that Cx puts in the summer's 1/beta away from its crossover, and the loop then
# keeps its NTF over the GBW spread.
C1_SCALE = 4.0
C2_START = 0.08
X2_TARGET_VPP = 0.5
SCALING_PASSES = 2
RIN = 100e3
RU = 7 * RIN
R2 = 550e3
# a low Rf keeps Cx large against the summing node's own capacitance
RF = 125e3 * THRESHOLD_SCALE
RESISTOR_WIDTH = 1e-6
SEGMENTS = {"rin": 4, "ru": 8, "r2": 4, "rff1": 4, "rff2": 4, "rf": 4}
RESISTORS = ("rin", "ru", "r2", "rff1", "rff2", "rf")
CAPACITORS = ("c1", "c2", "cx")
DAC_ELEMENTS = 7
GEOMETRY_GRID = 5e-9

SLOW_CORNER = {"res": "wcs", "cap": "wcs", "temperature": -40.0}

H_INF_TOLERANCE = 0.1
INBAND_TOLERANCE_DB = 1.0
FIT_SAMPLES = 24
FITTED = ("rff1", "rff2", "cx")
FIT_STARTS = (1.0, 1.5, 2.0, 3.0)

SWING_RC = 0.81
SWING_VDD = 1.08
SWING_LEVEL_DB = -1.0
RAIL_MARGIN = 0.15

GRID_RC = (0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.24)
GRID_PRODUCT = (0.7, 1.0, 1.3)
GRID_MAX_H_INF = 2 * NTF_H_INF

SIMULATION_CLOCKS = 4096
SETTLING_CLOCKS = 512
SINE_CYCLES = 5
SUBSTEPS = 8
GRID_SUBSTEPS = 4
SPREAD_WINDOW = (65, 320)

INCLUDE = Path("spice/loop_values.spice")
COMMAND = "PYTHONPATH=python python3 -m nitdsm.loopfilter"


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Opamp:
    gbw_slow: float
    gain_db: float
    input_capacitance: float

    def __post_init__(self):
        for name in ("gbw_slow", "gain_db", "input_capacitance"):
            if not _finite(getattr(self, name)):
                raise ValueError(f"opamp {name} must be a finite number, not {getattr(self, name)!r}")
        if self.gbw_slow <= 0 or self.gain_db <= 0 or self.input_capacitance < 0:
            raise ValueError(f"opamp values out of range: {self}")

    @property
    def gain(self):
        return 10 ** (self.gain_db / 20)


@dataclass(frozen=True)
class Opamps:
    int1: Opamp = Opamp(8e6, 60.0, 0.3e-12)
    int2: Opamp = Opamp(5e6, 60.0, 0.05e-12)
    summer: Opamp = Opamp(17e6, 60.0, 0.05e-12)

    def scaled(self, name, factor):
        opamp = getattr(self, name)
        return replace(self, **{name: replace(opamp, gbw_slow=opamp.gbw_slow * factor)})


@dataclass(frozen=True)
class Design:
    rin: float
    ru: float
    c1: float
    r2: float
    c2: float
    rff1: float
    rff2: float
    rf: float
    cx: float

    def __post_init__(self):
        for name, value in self.values().items():
            if not _finite(value) or value <= 0:
                raise ValueError(f"design value {name} must be a positive number, not {value!r}")

    def values(self):
        return {name: float(getattr(self, name)) for name in self.__dataclass_fields__}


# connections of integrator1, integrator2 and summer

@dataclass(frozen=True)
class Resistor:
    value: str
    a: str
    b: str
    copies: int = 1


@dataclass(frozen=True)
class Capacitor:
    value: str
    a: str
    b: str


@dataclass(frozen=True)
class Amplifier:
    name: str
    inp: str
    inm: str
    outp: str
    outm: str


LOOP = (
    Resistor("rin", "inp", "int1.vgm"),
    Resistor("rin", "inm", "int1.vgp"),
    Resistor("ru", "dac.p", "int1.vgp", copies=DAC_ELEMENTS),
    Resistor("ru", "dac.m", "int1.vgm", copies=DAC_ELEMENTS),
    Capacitor("c1", "int1.vgm", "x1p"),
    Capacitor("c1", "int1.vgp", "x1m"),
    Amplifier("int1", inp="int1.vgp", inm="int1.vgm", outp="x1p", outm="x1m"),

    Resistor("r2", "x1p", "int2.vgm"),
    Resistor("r2", "x1m", "int2.vgp"),
    Capacitor("c2", "int2.vgm", "x2p"),
    Capacitor("c2", "int2.vgp", "x2m"),
    Amplifier("int2", inp="int2.vgp", inm="int2.vgm", outp="x2p", outm="x2m"),

    Resistor("rff1", "x1p", "sum.vsm"),
    Resistor("rff1", "x1m", "sum.vsp"),
    Capacitor("cx", "x1p", "sum.vsm"),
    Capacitor("cx", "x1m", "sum.vsp"),
    Resistor("rff2", "x2p", "sum.vsp"),
    Resistor("rff2", "x2m", "sum.vsm"),
    Resistor("rf", "sum.vsm", "yp"),
    Resistor("rf", "sum.vsp", "ym"),
    Amplifier("summer", inp="sum.vsp", inm="sum.vsm", outp="yp", outm="ym"),
)

# A selected element drives its p end to vrefp, so the mean of the p ends
# moves by +FS/2 for each unit of the DAC level v and the m ends mirror it.
SOURCES = {
    "inp": ("u", FULL_SCALE / 2),
    "inm": ("u", -FULL_SCALE / 2),
    "dac.p": ("v", FULL_SCALE / 2),
    "dac.m": ("v", -FULL_SCALE / 2),
}

OUTPUTS = {"x1": ("x1p", "x1m"), "x2": ("x2p", "x2m"), "y": ("yp", "ym")}

MIRROR = {}
for _positive, _negative in (("inp", "inm"), ("dac.p", "dac.m"), ("int1.vgp", "int1.vgm"), ("x1p", "x1m"),
                             ("int2.vgp", "int2.vgm"), ("x2p", "x2m"), ("sum.vsp", "sum.vsm"), ("yp", "ym")):
    MIRROR[_positive] = _negative
    MIRROR[_negative] = _positive


# ideal loop

def synthesize_ntf(order=NTF_ORDER, h_inf=NTF_H_INF):
    zeros = np.poly(np.ones(order))

    def excess(cutoff):
        _, poles, _ = signal.butter(order, cutoff, "high", output="zpk")
        return abs(np.polyval(zeros, -1) / np.polyval(np.real(np.poly(poles)), -1)) - h_inf

    cutoff = optimize.brentq(excess, 1e-4, 0.999, xtol=1e-14)
    _, poles, _ = signal.butter(order, cutoff, "high", output="zpk")
    return control.tf(zeros, np.real(np.poly(poles)), True)


def ntf_denominator(ntf):
    return np.asarray(ntf.den[0][0], dtype=float)


def impulse(system, samples):
    if isinstance(system, control.TransferFunction):
        system = control.tf2ss(system)
    a = np.asarray(system.A)
    drive = np.asarray(system.B).ravel()
    out = np.asarray(system.C).ravel()
    response = np.zeros(samples)
    response[0] = float(np.asarray(system.D).ravel()[0])
    state = drive.copy()
    for n in range(1, samples):
        response[n] = out @ state
        state = a @ state
    return response


def unit_pulse_responses(samples, delay=ELD_FRACTION):
    # direct path, one and two unit integrators sampled at whole clocks for an
    # NRZ pulse over [delay, delay + 1) clocks
    if not 0 < delay < 1:
        raise ValueError(f"delay must lie inside one clock, not {delay!r}")
    n = np.arange(samples, dtype=float)
    direct = ((n >= delay) & (n < delay + 1)).astype(float)
    single = np.clip(n - delay, 0.0, 1.0)
    double = np.where(n <= delay, 0.0, np.where(n <= delay + 1, (n - delay) ** 2 / 2, n - delay - 0.5))
    return np.column_stack([direct, single, double])


def ideal_coefficients(ntf=None, delay=ELD_FRACTION, samples=FIT_SAMPLES):
    ntf = synthesize_ntf() if ntf is None else ntf
    target = impulse(1 / ntf - 1, samples)
    pulses = unit_pulse_responses(samples, delay)
    solution, *_ = np.linalg.lstsq(pulses[1:], target[1:], rcond=None)
    return dict(zip(("k0", "l1", "l2"), (float(value) for value in solution)))


def frequencies(points):
    edge = 2 * math.pi * BAND * PERIOD
    omega = np.union1d(np.linspace(0, math.pi, points), np.linspace(0, edge, 64))
    return omega, omega <= edge


def transfer_figures(ntf, points=1024):
    omega, band = frequencies(points)
    z = np.exp(1j * omega)
    gains = np.abs(np.polyval(ntf.num[0][0], z) / np.polyval(ntf.den[0][0], z))
    return {"h_inf": float(np.max(gains)), "inband_db": float(20 * np.log10(np.max(gains[band])))}


def _discrete(a, b, duration):
    n, m = a.shape[0], b.shape[1]
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a * duration
    block[:n, n:] = b * duration
    exponential = linalg.expm(block)
    return exponential[:n, :n], exponential[:n, n:]


# kit

_KIT = {}


def kit_models():
    if not _KIT:
        _KIT["rppd"] = kit.read_rppd()
        _KIT["cmim"] = kit.read_cmim()
    return _KIT["rppd"], _KIT["cmim"]


def slow_rc():
    rppd, cmim = kit_models()
    return rppd.ratio(SLOW_CORNER["res"], SLOW_CORNER["temperature"]) * cmim.ratio(SLOW_CORNER["cap"])


def segment_capacitance(resistance, segments):
    rppd, _ = kit_models()
    return rppd.capacitance(rppd.length(resistance / segments, RESISTOR_WIDTH), RESISTOR_WIDTH)


def line_delay(resistance, segments):
    # delay of the current into a grounded end of a uniform RC line
    return resistance * segment_capacitance(resistance, segments) * segments / 6


# circuit model

@dataclass(frozen=True)
class Conditions:
    rc: float = 1.0
    product: float = 1.0
    driver_delay: float = DRIVER_DELAY

    def __post_init__(self):
        for name in ("rc", "product", "driver_delay"):
            if not _finite(getattr(self, name)):
                raise ValueError(f"condition {name} must be a finite number, not {getattr(self, name)!r}")
        if self.rc <= 0 or self.product <= 0 or self.driver_delay < 0:
            raise ValueError(f"conditions out of range: {self}")

    @property
    def delay(self):
        delay = ELD_FRACTION * PERIOD + self.driver_delay
        if not delay < PERIOD:
            raise ValueError(f"loop delay {delay} s is not inside one clock")
        return delay


@dataclass
class Loop:
    a: np.ndarray
    b: np.ndarray
    outputs: dict
    delay: float
    nodes: list

    def row(self, name):
        return self.outputs[name]

    def discrete(self):
        phi1, gamma1 = _discrete(self.a, self.b, self.delay)
        phi2, gamma2 = _discrete(self.a, self.b, PERIOD - self.delay)
        return phi1, gamma1, phi2, gamma2


def gbw(opamp, conditions):
    # the bias and the Miller capacitors track the loop's resistors and capacitors,
    # so the block runs give a GBW x RC product that the grid spreads by its factor
    return opamp.gbw_slow * slow_rc() * conditions.product / conditions.rc


def build(design, opamps=Opamps(), conditions=Conditions(), netlist=LOOP):
    values = design.values()
    # the RC spread is shared evenly by the rppd and cap_cmim; their parasitics stay nominal
    resistor_scale = math.sqrt(conditions.rc)
    capacitor_scale = math.sqrt(conditions.rc)

    for element in netlist:
        if isinstance(element, (Resistor, Capacitor)) and element.value not in values:
            raise ValueError(f"no value for {element.value}")
        if isinstance(element, Resistor) and element.value not in SEGMENTS:
            raise ValueError(f"no segment count for {element.value}")

    mirror = dict(MIRROR)
    for index, element in enumerate(netlist):
        if isinstance(element, Resistor):
            twins = [k for k, other in enumerate(netlist) if isinstance(other, Resistor) and other.value == element.value
                     and (MIRROR.get(element.a), MIRROR.get(element.b)) == (other.a, other.b)]
            for twin in twins[:1]:
                for k in range(1, SEGMENTS[element.value]):
                    mirror[f"{element.value}{index}.{k}"] = f"{element.value}{twin}.{k}"

    resistors = []
    capacitors = []
    amplifiers = []
    for index, element in enumerate(netlist):
        if isinstance(element, Resistor):
            segments = SEGMENTS[element.value]
            total = values[element.value]
            shunt = segment_capacitance(total, segments) * element.copies
            chain = [element.a] + [f"{element.value}{index}.{k}" for k in range(1, segments)] + [element.b]
            for k in range(segments):
                resistors.append((chain[k], chain[k + 1], total * resistor_scale / segments / element.copies))
                capacitors.append((chain[k], "0", shunt / 2))
                capacitors.append((chain[k + 1], "0", shunt / 2))
        elif isinstance(element, Capacitor):
            capacitors.append((element.a, element.b, values[element.value] * capacitor_scale))
        elif isinstance(element, Amplifier):
            opamp = getattr(opamps, element.name)
            amplifiers.append((element, opamp))
            capacitors.append((element.inp, "0", opamp.input_capacitance))
            capacitors.append((element.inm, "0", opamp.input_capacitance))
        else:
            raise TypeError(f"unknown element {element!r}")

    driven = {"0"} | set(SOURCES)
    for element, _ in amplifiers:
        driven |= {element.outp, element.outm}
    names = sorted({node for a, b, _ in resistors + capacitors for node in (a, b)} | driven)
    for element, _ in amplifiers:
        for node in (element.inp, element.inm):
            if node in driven:
                raise ValueError(f"amplifier {element.name} input {node} is a driven node")
    index = {name: k for k, name in enumerate(names)}
    count = len(names)

    conductance = np.zeros((count, count))
    capacitance = np.zeros((count, count))
    for matrix, items, convert in ((conductance, resistors, lambda r: 1 / r), (capacitance, capacitors, lambda c: c)):
        for a, b, value in items:
            g = convert(value)
            i, j = index[a], index[b]
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g

    unknown = [index[name] for name in names if name not in driven]
    known = [index[name] for name in names if name in driven]
    amplifier_count = len(amplifiers)

    # known nodes from the amplifier states w and the inputs (u, v); each output
    # sits at +w/2 and -w/2 around its ideal common mode
    from_state = np.zeros((count, amplifier_count))
    from_input = np.zeros((count, 2))
    for k, (element, _) in enumerate(amplifiers):
        from_state[index[element.outp], k] = 0.5
        from_state[index[element.outm], k] = -0.5
    for name, (signal_name, weight) in SOURCES.items():
        from_input[index[name], 0 if signal_name == "u" else 1] = weight

    # dw/dt = (A0 (v(inp) - v(inm)) - w) / tau
    sense = np.zeros((amplifier_count, count))
    leak = np.zeros(amplifier_count)
    for k, (element, opamp) in enumerate(amplifiers):
        tau = opamp.gain / (2 * math.pi * gbw(opamp, conditions))
        sense[k, index[element.inp]] = opamp.gain / tau
        sense[k, index[element.inm]] = -opamp.gain / tau
        leak[k] = -1 / tau

    if np.any(capacitance[np.ix_(unknown, known)] @ from_input[known]):
        raise ValueError("a capacitor joins an undriven node to an input source")

    c_uu = capacitance[np.ix_(unknown, unknown)]
    c_uk = capacitance[np.ix_(unknown, known)]
    g_uu = conductance[np.ix_(unknown, unknown)]
    g_uk = conductance[np.ix_(unknown, known)]
    state_k = from_state[known]
    input_k = from_input[known]
    sense_u = sense[:, unknown]
    sense_k = sense[:, known]

    dw_v = sense_u
    dw_w = sense_k @ state_k + np.diag(leak)
    dw_i = sense_k @ input_k

    inverse = np.linalg.inv(c_uu)
    feedback = c_uk @ state_k
    a = np.block([
        [inverse @ (-g_uu - feedback @ dw_v), inverse @ (-g_uk @ state_k - feedback @ dw_w)],
        [dw_v, dw_w],
    ])
    b = np.vstack([inverse @ (-g_uk @ input_k - feedback @ dw_i), dw_i])

    a, b, basis = differential(a, b, [names[k] for k in unknown], mirror, amplifier_count)

    outputs = {}
    for name, (positive, negative) in OUTPUTS.items():
        row = np.zeros(basis.shape[0])
        for node, sign in ((positive, 1), (negative, -1)):
            if node in driven:
                row[len(unknown):] += sign * from_state[index[node]]
            else:
                row[unknown.index(index[node])] += sign
        outputs[name] = row @ basis
    state_names = [names[k] for k in unknown] + [element.name for element, _ in amplifiers]
    state_names = [state_names[int(np.argmax(column))] for column in basis.T]
    return Loop(a=a, b=b, outputs=outputs, delay=conditions.delay, nodes=state_names)


def differential(a, b, unknown, mirror, amplifier_count):
    # Keep the differential mode only. The common mode of each virtual ground pair
    # settles through its own resistors and is neither driven by nor seen in the
    # differential loop, so it would only blur the pole radius.
    position = {name: k for k, name in enumerate(unknown)}
    columns = []
    seen = set()
    for name in unknown:
        if name in seen:
            continue
        if name not in mirror or mirror[name] not in position:
            raise ValueError(f"the loop is not symmetric at node {name}")
        column = np.zeros(a.shape[0])
        column[position[name]] = 1.0
        column[position[mirror[name]]] = -1.0
        columns.append(column)
        seen |= {name, mirror[name]}
    for k in range(amplifier_count):
        column = np.zeros(a.shape[0])
        column[len(unknown) + k] = 1.0
        columns.append(column)
    basis = np.column_stack(columns)
    projection = basis.T / np.sum(basis**2, axis=0)[:, None]
    reduced = projection @ a @ basis
    if np.linalg.norm(a @ basis - basis @ reduced) > 1e-9 * np.linalg.norm(a @ basis):
        raise ValueError("the loop's differential mode is not closed: the two sides differ")
    if np.linalg.norm(b - basis @ projection @ b) > 1e-9 * np.linalg.norm(b):
        raise ValueError("an input drives the common mode")
    return reduced, projection @ b, basis




# sampled loop, with v in DAC levels and y in units of the quantizer's full scale

def quantizer_gain():
    return 1 / (THRESHOLD_SCALE * FULL_SCALE)


def sampled(loop):
    phi1, gamma1, phi2, gamma2 = loop.discrete()
    phi = phi2 @ phi1
    held = phi2 @ gamma1[:, 1]
    new = gamma2[:, 1]
    out = loop.row("y") * quantizer_gain()
    return phi, held, new, out


def open_loop_impulse(loop, samples):
    phi, held, new, out = sampled(loop)
    response = np.zeros(samples)
    state = new.copy()
    previous = 1.0
    for n in range(1, samples):
        response[n] = out @ state
        state = phi @ state + held * previous
        previous = 0.0
    return response


def ntf_system(loop):
    phi, held, new, out = sampled(loop)
    n = phi.shape[0]
    a = np.zeros((n + 1, n + 1))
    a[:n, :n] = phi + np.outer(new, out)
    a[:n, n] = held
    a[n, :n] = out
    b = np.concatenate([new, [1.0]])[:, None]
    c = np.concatenate([out, [0.0]])[None, :]
    return control.ss(a, b, c, np.ones((1, 1)), PERIOD)


def pole_radius(loop):
    return float(np.max(np.abs(np.linalg.eigvals(np.asarray(ntf_system(loop).A)))))


def ntf_figures(loop, points=1024):
    system = ntf_system(loop)
    a, b, c = np.asarray(system.A), np.asarray(system.B)[:, 0], np.asarray(system.C)[0]
    radius = float(np.max(np.abs(np.linalg.eigvals(a))))
    if radius >= 1:
        return {"h_inf": math.inf, "pole_radius": radius, "inband_db": math.inf}
    omega, band = frequencies(points)
    identity = np.eye(a.shape[0])
    gains = np.abs([1 + c @ np.linalg.solve(np.exp(1j * w) * identity - a, b) for w in omega])
    return {
        "h_inf": float(np.max(gains)),
        "pole_radius": radius,
        "inband_db": float(20 * np.log10(np.max(gains[band]))),
    }


def ntf_impulse(loop, samples):
    return impulse(ntf_system(loop), samples)


def equivalent_coefficients(loop, samples=16, delay=ELD_FRACTION):
    pulses = unit_pulse_responses(samples, delay)
    response = -open_loop_impulse(loop, samples)
    solution, *_ = np.linalg.lstsq(pulses[1:], response[1:], rcond=None)
    return dict(zip(("k0", "l1", "l2"), (float(value) for value in solution)))


# design

def first_cut(c2_scale, coefficients=None, c1_scale=C1_SCALE):
    coefficients = ideal_coefficients() if coefficients is None else coefficients
    return Design(
        rin=RIN,
        ru=RU,
        c1=PERIOD / (c1_scale * RIN),
        r2=R2,
        c2=PERIOD / (c2_scale * R2),
        rf=RF,
        rff1=RF * c1_scale / (THRESHOLD_SCALE * coefficients["l1"]),
        rff2=RF * c1_scale * c2_scale / (THRESHOLD_SCALE * coefficients["l2"]),
        cx=coefficients["k0"] * PERIOD * THRESHOLD_SCALE / (RF * c1_scale),
    )


def fit(design, opamps=Opamps(), conditions=Conditions(), netlist=LOOP):
    target = impulse(synthesize_ntf(), FIT_SAMPLES)

    def trial(logs):
        return replace(design, **{name: float(value) for name, value in zip(FITTED, np.exp(logs))})

    def residual(logs):
        loop = build(trial(logs), opamps, conditions, netlist)
        if pole_radius(loop) >= 1:
            return np.full(FIT_SAMPLES - 1, 10.0)
        return ntf_impulse(loop, FIT_SAMPLES)[1:] - target[1:]

    # The extra loop delay asks for up to three times the ideal Cx, and a start
    # far from that can end in a minimum that drops the x2 path, so several
    # starts are tried and the best kept.
    best = None
    for factor in FIT_STARTS:
        start = np.log([getattr(design, name) * (factor if name == "cx" else 1.0) for name in FITTED])
        result = optimize.least_squares(residual, start, x_scale=0.1, xtol=1e-10, ftol=1e-10)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise RuntimeError("the fit did not converge from any start")
    return trial(best.x), float(np.sqrt(np.mean(best.fun**2)))


@dataclass(frozen=True)
class Geometry:
    lengths: dict
    sides: dict


def realize(design):
    rppd, cmim = kit_models()
    values = {}
    lengths = {}
    sides = {}
    for name in RESISTORS:
        segments = SEGMENTS[name]
        length = round(rppd.length(getattr(design, name) / segments, RESISTOR_WIDTH) / GEOMETRY_GRID) * GEOMETRY_GRID
        lengths[name] = length
        values[name] = segments * rppd.resistance(length, RESISTOR_WIDTH)
    for name in CAPACITORS:
        side = round(cmim.side(getattr(design, name)) / GEOMETRY_GRID) * GEOMETRY_GRID
        sides[name] = side
        values[name] = cmim.capacitance(side)
    return Design(**values), Geometry(lengths=lengths, sides=sides)


@dataclass
class Synthesis:
    coefficients: dict
    c2_scale: float
    fit_error: float
    design: Design
    geometry: Geometry


def synthesize(opamps=Opamps(), driver_delay=DRIVER_DELAY):
    conditions = Conditions(driver_delay=driver_delay)
    coefficients = ideal_coefficients()
    c2_scale = C2_START
    for _ in range(SCALING_PASSES):
        design, _ = fit(first_cut(c2_scale, coefficients), opamps, conditions)
        run = simulate(build(design, opamps, conditions), sine(SWING_LEVEL_DB), substeps=SUBSTEPS)
        c2_scale *= X2_TARGET_VPP / (2 * run.peaks["x2"])
    design, error = fit(first_cut(c2_scale, coefficients), opamps, conditions)
    realized, geometry = realize(design)
    return Synthesis(coefficients=coefficients, c2_scale=c2_scale, fit_error=error, design=realized, geometry=geometry)


# behavioural simulation

def thresholds():
    return (np.arange(1, LEVELS) - LEVELS // 2) * THRESHOLD_SCALE * LADDER_STEP


def level(count):
    return (2 * count - (LEVELS - 1)) / (LEVELS - 1)


@dataclass
class Run:
    codes: np.ndarray
    peaks: dict
    overload: float


def simulate(loop, inputs, substeps=0, offsets=None):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("the input must be a finite sequence, one value a clock")
    trips = thresholds()
    if offsets is not None:
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != trips.shape or not np.all(np.isfinite(offsets)):
            raise ValueError(f"offsets must be {trips.size} finite values")
        trips = trips + offsets
    phi1, gamma1, phi2, gamma2 = loop.discrete()
    y_row = loop.row("y")
    clocks = inputs.size
    size = loop.a.shape[0]
    states = np.zeros((clocks, size))
    middles = np.zeros((clocks, size))
    levels = np.zeros(clocks)
    held = np.zeros(clocks)
    codes = np.zeros(clocks, dtype=int)
    x = np.zeros(size)
    previous = level(int(np.sum(0.0 > trips)))
    for n in range(clocks):
        count = int(np.sum(y_row @ x > trips))
        codes[n] = count
        levels[n] = level(count)
        states[n] = x
        held[n] = previous
        middle = phi1 @ x + gamma1[:, 0] * inputs[n] + gamma1[:, 1] * previous
        middles[n] = middle
        x = phi2 @ middle + gamma2[:, 0] * inputs[n] + gamma2[:, 1] * levels[n]
        previous = levels[n]

    # outputs between the samples, for their peaks
    traces = {name: [states @ row] for name, row in loop.outputs.items()}
    for fraction in np.arange(1, substeps) / max(substeps, 1):
        time = fraction * PERIOD
        if time < loop.delay:
            phi, gamma = _discrete(loop.a, loop.b, time)
            base, before = states, held
        else:
            phi, gamma = _discrete(loop.a, loop.b, time - loop.delay)
            base, before = middles, levels
        moved = base @ phi.T + np.outer(inputs, gamma[:, 0]) + np.outer(before, gamma[:, 1])
        for name, row in loop.outputs.items():
            traces[name].append(moved @ row)
    peaks = {name: float(np.max(np.abs(np.concatenate(values)))) for name, values in traces.items()}
    overload = float(np.max(np.abs(states @ y_row))) * quantizer_gain()
    return Run(codes=codes, peaks=peaks, overload=overload)


def simulate_codes(vin_fs, clocks, design, opamps=Opamps(), conditions=Conditions(), offsets=None):
    if not _finite(vin_fs) or abs(vin_fs) > 1:
        raise ValueError(f"vin_fs must be a number within full scale, not {vin_fs!r}")
    if not isinstance(clocks, int) or isinstance(clocks, bool) or clocks < 1:
        raise ValueError(f"clocks must be a positive whole number, not {clocks!r}")
    loop = build(design, opamps, conditions)
    return simulate(loop, np.full(clocks, float(vin_fs)), offsets=offsets).codes


SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|k|m|u|n|p|f)?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_include(path=INCLUDE):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                values[name.lower()] = value
    missing = [name for name in Design.__dataclass_fields__ if name not in values]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return Design(**{name: spice_number(values[name]) for name in Design.__dataclass_fields__})


def behavioural_codes(vin_fs, clocks, include=INCLUDE, opamps=Opamps(), conditions=Conditions()):
    return simulate_codes(vin_fs, clocks, read_include(include), opamps, conditions)


def code_spread(codes, window=SPREAD_WINDOW):
    first, last = window
    codes = np.asarray(codes)
    if codes.size < last:
        raise ValueError(f"{codes.size} codes do not reach clock {last}")
    return float(np.std(codes[first - 1:last]))


def sine(level_db, clocks=SIMULATION_CLOCKS + SETTLING_CLOCKS, record=SIMULATION_CLOCKS, cycles=SINE_CYCLES):
    amplitude = 10 ** (level_db / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(clocks) / record)


def rail_margin(peak, vdd):
    # each output side moves by half the differential peak around vdd/2
    high = vdd / 2 + peak / 2
    low = vdd / 2 - peak / 2
    return min(vdd - high, low)


def smallest_margin(peaks, vdd):
    if not peaks:
        raise ValueError("no output peaks")
    return min(rail_margin(peak, vdd) for peak in peaks.values())


# checks

@dataclass
class Point:
    rc: float
    product: float
    h_inf: float
    pole_radius: float
    inband_db: float
    peaks: dict
    overload: float
    margin: float

    @property
    def holds(self):
        return self.pole_radius < 1 and self.h_inf <= GRID_MAX_H_INF and self.margin >= RAIL_MARGIN


def evaluate(design, opamps, conditions, netlist=LOOP, substeps=GRID_SUBSTEPS):
    loop = build(design, opamps, conditions, netlist)
    figures = ntf_figures(loop)
    if figures["pole_radius"] >= 1:
        return Point(conditions.rc, conditions.product, math.inf, figures["pole_radius"], math.inf,
                     {name: math.inf for name in OUTPUTS}, math.inf, -math.inf)
    run = simulate(loop, sine(SWING_LEVEL_DB), substeps=substeps)
    return Point(conditions.rc, conditions.product, figures["h_inf"], figures["pole_radius"], figures["inband_db"],
                 run.peaks, run.overload, smallest_margin(run.peaks, SWING_VDD))


def worst(points):
    points = list(points)
    if not points:
        raise ValueError("no grid points")
    return {
        "h_inf": max(point.h_inf for point in points),
        "pole_radius": max(point.pole_radius for point in points),
        "margin": min(point.margin for point in points),
    }


@dataclass
class Check:
    target: dict
    nominal: Point
    coefficients: dict
    swing: Point
    grid: list

    @property
    def nominal_holds(self):
        return (abs(self.nominal.h_inf - self.target["h_inf"]) <= H_INF_TOLERANCE
                and abs(self.nominal.inband_db - self.target["inband_db"]) <= INBAND_TOLERANCE_DB
                and self.nominal.pole_radius < 1)

    @property
    def signs_hold(self):
        return all(value > 0 for value in self.coefficients.values())

    @property
    def holds(self):
        return (self.nominal_holds and self.signs_hold and self.swing.margin >= RAIL_MARGIN
                and all(point.holds for point in self.grid))


def check(design, opamps=Opamps(), driver_delay=DRIVER_DELAY, netlist=LOOP, grid=True):
    nominal_conditions = Conditions(driver_delay=driver_delay)
    nominal = evaluate(design, opamps, nominal_conditions, netlist, substeps=SUBSTEPS)
    coefficients = equivalent_coefficients(build(design, opamps, nominal_conditions, netlist))
    swing = evaluate(design, opamps, Conditions(rc=SWING_RC, driver_delay=driver_delay), netlist, substeps=SUBSTEPS)
    points = []
    if grid:
        for rc in GRID_RC:
            for product in GRID_PRODUCT:
                points.append(evaluate(design, opamps, Conditions(rc, product, driver_delay), netlist))
    return Check(target=transfer_figures(synthesize_ntf()), nominal=nominal, coefficients=coefficients,
                 swing=swing, grid=points)


# generated include

def _engineering(value, unit=""):
    for factor, prefix in ((1e6, "meg"), (1e3, "k"), (1, ""), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= factor:
            return f"{value / factor:.6g}{prefix}{unit}"
    return f"{value:.6g}{unit}"


def include_text(synthesis, opamps=Opamps(), driver_delay=DRIVER_DELAY):
    design = synthesis.design
    geometry = synthesis.geometry
    lines = [
        "* loop filter component values, generated by python/nitdsm/loopfilter.py; do not edit",
        f"* rewrite with: {COMMAND}",
        f"* opamp GBW at the slow corner: int1 {opamps.int1.gbw_slow / 1e6:g} MHz, int2 {opamps.int2.gbw_slow / 1e6:g} MHz, "
        f"summer {opamps.summer.gbw_slow / 1e6:g} MHz; gain {opamps.int1.gain_db:g}, {opamps.int2.gain_db:g}, "
        f"{opamps.summer.gain_db:g} dB; DAC driver delay {driver_delay * 1e9:g} ns",
        "* rppd of width res_w: ru is 8 series segments of ru_l, every other resistor 4 segments of its *_l",
        "* cap_cmim: one square of side *_w per side",
        f".param res_w={_engineering(RESISTOR_WIDTH)}",
        ".param " + " ".join(f"{name}_l={geometry.lengths[name] * 1e6:.3f}u" for name in RESISTORS),
        ".param " + " ".join(f"{name}_w={geometry.sides[name] * 1e6:.3f}u" for name in CAPACITORS),
        "* values of that geometry in the typical models",
        ".param " + " ".join(f"{name}={_engineering(getattr(design, name))}" for name in RESISTORS),
        ".param " + " ".join(f"{name}={_engineering(getattr(design, name))}" for name in CAPACITORS),
    ]
    return "\n".join(lines) + "\n"


# report

def report(synthesis, result, opamps, driver_delay, stream=sys.stdout):
    def say(text=""):
        print(text, file=stream)

    ntf = synthesize_ntf()
    denominator = ntf_denominator(ntf)
    ideal = synthesis.coefficients
    design = synthesis.design
    say(f"NTF: zeros at DC, denominator 1 {denominator[1]:+.4f} z^-1 {denominator[2]:+.4f} z^-2, "
        f"H_inf {result.target['h_inf']:.3f}, in-band peak {result.target['inband_db']:.1f} dB")
    say(f"ideal loop (unit integrators, NRZ delayed by T/2): k0 {ideal['k0']:.4f}  l1 {ideal['l1']:.4f}  l2 {ideal['l2']:.4f}")
    say()
    nominal = Conditions(driver_delay=driver_delay)
    say("opamps           GBW at slow   at nominal RC   gain    input C")
    for name in ("int1", "int2", "summer"):
        opamp = getattr(opamps, name)
        say(f"  {name:<14} {opamp.gbw_slow / 1e6:6.2f} MHz    {gbw(opamp, nominal) / 1e6:6.2f} MHz    "
            f"{opamp.gain_db:4.0f} dB  {opamp.input_capacitance * 1e12:.2f} pF")
    say(f"slow corner RC {slow_rc():.3f}; loop delay T/2 + driver {driver_delay * 1e9:.1f} ns = {nominal.delay * 1e9:.1f} ns")
    ru_shunt = segment_capacitance(design.ru, SEGMENTS["ru"]) * SEGMENTS["ru"]
    rin_shunt = segment_capacitance(design.rin, SEGMENTS["rin"]) * SEGMENTS["rin"]
    say(f"DAC resistor: {ru_shunt * 1e12:.3f} pF to the body, line delay {line_delay(design.ru, SEGMENTS['ru']) * 1e9:.1f} ns")
    say(f"INT1 virtual ground, per side: {DAC_ELEMENTS} DAC resistors {DAC_ELEMENTS * ru_shunt * 1e12:.2f} pF and Rin "
        f"{rin_shunt * 1e12:.2f} pF distributed (half of it {(DAC_ELEMENTS * ru_shunt + rin_shunt) / 2 * 1e12:.2f} pF), "
        f"input pair {opamps.int1.input_capacitance * 1e12:.2f} pF")
    say()
    say(f"state scaling: c1 {C1_SCALE:.3f}, c2 {synthesis.c2_scale:.4f} (x2 {X2_TARGET_VPP} Vpp at {SWING_LEVEL_DB:g} dBFS), "
        f"y threshold scale {THRESHOLD_SCALE}")
    say(f"fit of Rff1, Rff2 and Cx at nominal RC: NTF impulse error {synthesis.fit_error:.4f} rms")
    say("component       value        geometry")
    for name in RESISTORS:
        segments = SEGMENTS[name]
        say(f"  {name:<8} {_engineering(design.values()[name], 'Ohm'):>14}   {segments} x {synthesis.geometry.lengths[name] * 1e6:.3f} um x {RESISTOR_WIDTH * 1e6:g} um rppd")
    for name in CAPACITORS:
        side = synthesis.geometry.sides[name] * 1e6
        say(f"  {name:<8} {_engineering(design.values()[name], 'F'):>14}   {side:.3f} um square cap_cmim")
    say(f"  Rf/Rff1 {design.rf / design.rff1:.4f}  Rf/Rff2 {design.rf / design.rff2:.4f}  "
        f"R2 C2 {design.r2 * design.c2 * 1e6:.3f} us  1/beta of the summer at DC {1 + design.rf / design.rff1 + design.rf / design.rff2:.3f}")
    say()
    coefficients = result.coefficients
    say(f"fitted loop, real opamps, equivalent T/2 coefficients: k0 {coefficients['k0']:+.4f}  "
        f"l1 {coefficients['l1']:+.4f}  l2 {coefficients['l2']:+.4f}  ({'signs hold' if result.signs_hold else 'SIGN ERROR'})")
    point = result.nominal
    say(f"nominal: H_inf {point.h_inf:.3f}, largest pole radius {point.pole_radius:.3f}, in-band peak {point.inband_db:.1f} dB "
        f"({'holds' if result.nominal_holds else 'does not hold'})")
    for label, point in (("nominal RC", result.nominal), (f"RC {SWING_RC}", result.swing)):
        swings = "  ".join(f"{name} {2 * peak:.3f} Vpp" for name, peak in point.peaks.items())
        say(f"swings at {SWING_LEVEL_DB:g} dBFS, {label}: {swings}; smallest rail margin at {SWING_VDD} V "
            f"{point.margin:.3f} V (at least {RAIL_MARGIN} V)")
    for vin_fs in (0.5, -0.5):
        codes = simulate_codes(vin_fs, SPREAD_WINDOW[1], design, opamps, nominal)
        first, last = SPREAD_WINDOW
        say(f"DC input {vin_fs:+.1f} FS: mean code {np.mean(codes[first - 1:last]):.3f} "
            f"(ideal {3.5 * (1 + vin_fs):.3f}), spread {code_spread(codes):.3f} rms over clocks {first} to {last}")
    say()
    say(f"grid: RC x (GBW x RC product factor); holds when the pole radius is below 1, H_inf at most "
        f"{GRID_MAX_H_INF:g} and every output keeps {RAIL_MARGIN} V from the rails at {SWING_VDD} V, {SWING_LEVEL_DB:g} dBFS")
    say("   RC  product  H_inf  radius  in-band   x1 pk   x2 pk    y pk   margin  holds")
    for point in result.grid:
        say(f"  {point.rc:4.2f}   {point.product:4.2f}  {point.h_inf:6.3f}  {point.pole_radius:5.3f}  {point.inband_db:6.1f}  "
            f"{point.peaks['x1']:6.3f}  {point.peaks['x2']:6.3f}  {point.peaks['y']:6.3f}  {point.margin:6.3f}  "
            f"{'yes' if point.holds else 'NO'}")
    if result.grid:
        extremes = worst(result.grid)
        say(f"worst over the grid: H_inf {extremes['h_inf']:.3f}, pole radius {extremes['pole_radius']:.3f}, "
            f"rail margin {extremes['margin']:.3f} V")
    say(f"the NTF {'holds' if result.holds else 'does NOT hold'}")


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.loopfilter")
    defaults = Opamps()
    for name in ("int1", "int2", "summer"):
        opamp = getattr(defaults, name)
        parser.add_argument(f"--gbw-{name}", type=float, default=opamp.gbw_slow / 1e6, metavar="MHZ",
                            help=f"GBW at the slow corner (default {opamp.gbw_slow / 1e6:g})")
        parser.add_argument(f"--gain-{name}", type=float, default=opamp.gain_db, metavar="DB",
                            help=f"DC gain (default {opamp.gain_db:g})")
    parser.add_argument("--driver-delay", type=float, default=DRIVER_DELAY * 1e9, metavar="NS",
                        help=f"DAC driver delay after the falling clock edge (default {DRIVER_DELAY * 1e9:g})")
    parser.add_argument("--include", type=Path, default=INCLUDE, help=f"generated include (default {INCLUDE})")
    parser.add_argument("--check", action="store_true", help="fail when the include differs from what would be written")
    options = parser.parse_args(arguments)
    try:
        opamps = Opamps(**{
            name: replace(getattr(defaults, name), gbw_slow=getattr(options, f"gbw_{name}") * 1e6,
                          gain_db=getattr(options, f"gain_{name}"))
            for name in ("int1", "int2", "summer")
        })
        Conditions(driver_delay=options.driver_delay * 1e-9)
    except ValueError as error:
        parser.error(str(error))
    return options, opamps


def main(arguments=None):
    options, opamps = parse(sys.argv[1:] if arguments is None else arguments)
    driver_delay = options.driver_delay * 1e-9
    synthesis = synthesize(opamps, driver_delay)
    text = include_text(synthesis, opamps, driver_delay)
    if options.check:
        if not options.include.is_file():
            print(f"{options.include} is missing", file=sys.stderr)
            return 1
        if options.include.read_text() != text:
            print(f"{options.include} differs from what {COMMAND} writes", file=sys.stderr)
            return 1
        print(f"{options.include} is up to date")
        return 0
    result = check(synthesis.design, opamps, driver_delay)
    report(synthesis, result, opamps, driver_delay)
    options.include.parent.mkdir(parents=True, exist_ok=True)
    options.include.write_text(text)
    print(f"wrote {options.include}")
    return 0 if result.holds else 1


if __name__ == "__main__":
    sys.exit(main())
