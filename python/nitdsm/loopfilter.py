import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import control
import numpy as np
from scipy import linalg, optimize, signal

from nitdsm import kit
from nitdsm.smallsignal import MeasurementError, loop_figures, margin, read_vectors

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
# The loop is fitted to a flatter NTF than the reference one, so that H_inf stays
# within GRID_MAX_H_INF over the whole grid of RC and opamp speed.
DESIGN_H_INF = 1.9
ELD_FRACTION = 0.5
DRIVER_DELAY = 5e-9

# INT1's input pair puts about 3.4 pF on each virtual ground. Rin at half the first
# cut keeps C1 well above that, so INT1 crosses near 5 MHz, and x1 at 1.25 times the
# first-cut swing keeps Rf Cx and the summer's 1/beta low, so the summer settles the
# Cx step over the whole GBW spread.
C1_SCALE = 2.5
C2_START = 0.12
X2_TARGET_VPP = 0.5
SCALING_PASSES = 2
RIN = 50e3
RU = 7 * RIN
R2 = 550e3
# a low Rf keeps Cx large against the summing node's own capacitance
RF = 75e3 * THRESHOLD_SCALE
RESISTOR_WIDTH = 1e-6
# Each rppd segment is an r3_cmc device with a thermal node, evaluated at every Newton
# step, so only Rin and the DAC resistors, whose line delay enters the loop, are split.
SEGMENTS = {"rin": 4, "ru": 8, "r2": 1, "rff1": 1, "rff2": 1, "rf": 1}
RESISTORS = ("rin", "ru", "r2", "rff1", "rff2", "rf")
CAPACITORS = ("c1", "c2", "cx", "cvg")
DAC_ELEMENTS = 7
GEOMETRY_GRID = 5e-9

# the capacitor across integrator2's virtual grounds holds its feedback factor near 0.48
CROSS_SHARE = 0.5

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

ROOT = Path(__file__).resolve().parents[2]
INCLUDE = Path("spice/loop_values.spice")
COMMAND = "PYTHONPATH=python python3 -m nitdsm.loopfilter"


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_numbers(item, names):
    for name in names:
        if not _finite(getattr(item, name)):
            raise ValueError(f"{type(item).__name__.lower()} {name} must be a finite number, not {getattr(item, name)!r}")


# corners of the kit's passives, as the sign-off corners set them

CORNERS = ("typical", "slow", "fast")
CORNER_PASSIVES = {"typical": ("typ", "typ", 27.0), "slow": ("wcs", "wcs", -40.0), "fast": ("bcs", "bcs", 125.0)}
FIT_CORNER = "typical"


# opamp figures from the loop benches

STAGES = ("int1", "int2", "summer")
BENCHES = {"int1": "int1_loop", "int2": "int2_loop", "summer": "summer_loop"}


@dataclass(frozen=True)
class Figures:
    gain_db: float
    gbw: float
    crossover: float
    pm_deg: float
    beta: float

    def __post_init__(self):
        _check_numbers(self, ("gain_db", "gbw", "crossover", "pm_deg", "beta"))
        if min(self.gain_db, self.gbw, self.crossover, self.pm_deg, self.beta) <= 0 or self.beta >= 1:
            raise ValueError(f"bench figures out of range: {self}")


# Loop-bench figures on the schematic, from `signoff sim signoff/nitdsm.toml BENCH
# --corner CORNER` with the loop values of MEASURED_WITH, as `--figures` reads them
# from each run's folder (build/signoff/nitdsm.sim.BENCH/spec/BENCH/CORNER).
MEASURED = {
    "typical": {
        "int1": Figures(gain_db=61.83, gbw=13.38e6, crossover=4.879e6, pm_deg=72.23, beta=0.3933),
        "int2": Figures(gain_db=43.03, gbw=13.38e6, crossover=7.399e6, pm_deg=79.38, beta=0.4770),
        "summer": Figures(gain_db=61.44, gbw=25.41e6, crossover=6.414e6, pm_deg=67.50, beta=0.1613),
    },
    "slow": {
        "int1": Figures(gain_db=63.48, gbw=10.23e6, crossover=3.908e6, pm_deg=72.29, beta=0.4293),
        "int2": Figures(gain_db=45.12, gbw=9.54e6, crossover=5.834e6, pm_deg=87.20, beta=0.4814),
        "summer": Figures(gain_db=62.43, gbw=18.60e6, crossover=4.960e6, pm_deg=73.86, beta=0.1774),
    },
    "fast": {
        "int1": Figures(gain_db=60.21, gbw=18.34e6, crossover=6.312e6, pm_deg=72.89, beta=0.3533),
        "int2": Figures(gain_db=40.35, gbw=17.73e6, crossover=8.847e6, pm_deg=71.13, beta=0.4700),
        "summer": Figures(gain_db=58.56, gbw=33.70e6, crossover=7.782e6, pm_deg=59.58, beta=0.1502),
    },
}

# Differential output limits in volts, out_swing_v plus twice out_sat_margin_mv of the same loop
# benches, as the model bench's block runs of make model-parameters gave them (blocks.output_limit).
OUTPUT_LIMITS = {
    "typical": {"int1": 0.934324, "int2": 0.923796, "summer": 0.901161},
    "slow": {"int1": 0.881692, "int2": 0.858566, "summer": 0.837589},
    "fast": {"int1": 0.95484, "int2": 0.96288, "summer": 0.93679},
}


def gain_bandwidth(frequency, gain):
    # DC gain times the frequency where the gain has fallen 3 dB, interpolated on log scales
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if magnitude.shape != frequency.shape or magnitude.size < 2 or not np.all(np.isfinite(magnitude)) \
            or np.any(magnitude <= 0):
        raise ValueError("the gain must be finite and nonzero, one value a frequency")
    corner = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < corner)
    if below.size == 0:
        raise ValueError("the gain does not fall 3 dB inside the sweep")
    k = below[0]
    share = math.log(magnitude[k - 1] / corner) / math.log(magnitude[k - 1] / magnitude[k])
    pole = math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    return float(magnitude[0] * pole)


def run_figures(folder):
    folder = Path(folder)
    figures = loop_figures(folder)
    if "a0_db" not in figures:
        raise MeasurementError("loop_dm_v.txt holds no opamp input, so the gain is unknown")
    frequency, (output, _, difference) = read_vectors(folder / "loop_dm_v.txt", 3)
    return Figures(gain_db=figures["a0_db"], gbw=gain_bandwidth(frequency, output / difference),
                   crossover=figures["ugf_dm_hz"], pm_deg=figures["pm_deg"], beta=figures["beta"])


def _series(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    a = np.block([[a1, np.zeros((len(a1), len(a2)))], [np.outer(b2, c1), a2]])
    return a, np.concatenate([b1, b2 * d1]), np.concatenate([d2 * c1, c2]), d2 * d1


@dataclass(frozen=True)
class Opamp:
    gain_db: float
    gbw: float
    rc: float
    input_capacitance: float
    lead: float = 0.0
    lag: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        _check_numbers(self, ("gain_db", "gbw", "rc", "input_capacitance", "lead", "lag", "delay"))
        if self.gbw <= 0 or self.gain_db <= 0 or self.rc <= 0:
            raise ValueError(f"opamp values out of range: {self}")
        if min(self.input_capacitance, self.lead, self.lag, self.delay) < 0 or self.lead >= self.tau:
            raise ValueError(f"opamp values out of range: {self}")

    @property
    def gain(self):
        return 10 ** (self.gain_db / 20)

    @property
    def tau(self):
        return self.gain / (2 * math.pi * self.gbw)

    def faster(self, factor):
        # the same circuit on a time scale shorter by factor
        return replace(self, gbw=self.gbw * factor, lead=self.lead / factor, lag=self.lag / factor,
                       delay=self.delay / factor)

    def response(self, s):
        # A0 (1 + s lead) / ((1 + s tau)(1 + s lag)), times the first-order all-pass of the delay
        return (self.gain * (1 + s * self.lead) / ((1 + s * self.tau) * (1 + s * self.lag))
                * (1 - s * self.delay / 2) / (1 + s * self.delay / 2))

    def state_space(self):
        # with a lag the lead rides on its pole; without one it is a feedthrough of A0 lead / tau
        if self.lag > 0:
            dominant = (np.array([[-1 / self.tau]]), np.array([self.gain / self.tau]), np.array([1.0]), 0.0)
            second = (np.array([[-1 / self.lag]]), np.array([1 / self.lag]), np.array([1 - self.lead / self.lag]),
                      self.lead / self.lag)
            block = _series(dominant, second)
        else:
            block = (np.array([[-1 / self.tau]]), np.array([self.gain * (1 - self.lead / self.tau) / self.tau]),
                     np.array([1.0]), self.gain * self.lead / self.tau)
        if self.delay > 0:
            rate = 2 / self.delay
            block = _series(block, (np.array([[-rate]]), np.array([rate]), np.array([2.0]), -1.0))
        return block


@dataclass(frozen=True)
class Opamps:
    int1: Opamp
    int2: Opamp
    summer: Opamp

    def scaled(self, name, factor):
        return replace(self, **{name: getattr(self, name).faster(factor)})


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
    cvg: float

    def __post_init__(self):
        for name, value in self.values().items():
            if not _finite(value) or value <= 0:
                raise ValueError(f"design value {name} must be a positive number, not {value!r}")

    def values(self):
        return {name: float(getattr(self, name)) for name in self.__dataclass_fields__}


MEASURED_WITH = Design(rin=49998.6, ru=349998, c1=2.60437e-12, r2=550000, c2=6.36352e-12, rff1=115907, rff2=32706.2,
                       rf=59999.7, cx=1.53536e-12, cvg=3.18136e-12)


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
class Wire:
    node: str


@dataclass(frozen=True)
class Amplifier:
    name: str
    inp: str
    inm: str
    outp: str
    outm: str


INTEGRATOR1 = (
    Resistor("rin", "inp", "int1.vgm"),
    Resistor("rin", "inm", "int1.vgp"),
    Resistor("ru", "dac.p", "int1.vgp", copies=DAC_ELEMENTS),
    Resistor("ru", "dac.m", "int1.vgm", copies=DAC_ELEMENTS),
    Capacitor("c1", "int1.vgm", "x1p"),
    Capacitor("c1", "int1.vgp", "x1m"),
    Wire("int1.vgp"),
    Wire("int1.vgm"),
    Amplifier("int1", inp="int1.vgp", inm="int1.vgm", outp="x1p", outm="x1m"),
)

INTEGRATOR2 = (
    Resistor("r2", "x1p", "int2.vgm"),
    Resistor("r2", "x1m", "int2.vgp"),
    Capacitor("c2", "int2.vgm", "x2p"),
    Capacitor("c2", "int2.vgp", "x2m"),
    Capacitor("cvg", "int2.vgp", "int2.vgm"),
    Wire("int2.vgp"),
    Wire("int2.vgm"),
    Amplifier("int2", inp="int2.vgp", inm="int2.vgm", outp="x2p", outm="x2m"),
)

SUMMER = (
    Resistor("rff1", "x1p", "sum.vsm"),
    Resistor("rff1", "x1m", "sum.vsp"),
    Capacitor("cx", "x1p", "sum.vsm"),
    Capacitor("cx", "x1m", "sum.vsp"),
    Resistor("rff2", "x2p", "sum.vsp"),
    Resistor("rff2", "x2m", "sum.vsm"),
    Resistor("rf", "sum.vsm", "yp"),
    Resistor("rf", "sum.vsp", "ym"),
    Wire("sum.vsp"),
    Wire("sum.vsm"),
    Amplifier("summer", inp="sum.vsp", inm="sum.vsm", outp="yp", outm="ym"),
)

LOOP = INTEGRATOR1 + INTEGRATOR2 + SUMMER

# Each stage as its loop bench has it, with every other stage's output at a fixed
# potential. The next stage's load draws nothing from an ideal output, and its effect
# on the opamp is in the bench's figures.
BENCH_LOOPS = {"int1": INTEGRATOR1, "int2": INTEGRATOR2, "summer": SUMMER}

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

# Wire loads that the cells estimate with cparasitic, by node. Those on the outputs
# are left out, because the opamps' outputs are ideal sources.
CELLS = {
    "integrator1": {"vgp": "int1.vgp", "vgm": "int1.vgm", "outp": None, "outm": None},
    "integrator2": {"vgp": "int2.vgp", "vgm": "int2.vgm", "outp": None, "outm": None},
    "summer": {"vsp": "sum.vsp", "vsm": "sum.vsm", "outp": None, "outm": None},
}

# A drawn cell carries no estimated wire loads. Its extracted capacitance reaches the
# model through the feedback factor of its loop bench.
DRAWN = ("integrator1",)


# ideal loop

def synthesize_ntf(order=NTF_ORDER, h_inf=NTF_H_INF):
    zeros = np.poly(np.ones(order))

    def excess(cutoff):
        _, poles, _ = signal.butter(order, cutoff, "high", output="zpk")
        return abs(np.polyval(zeros, -1) / np.polyval(np.real(np.poly(poles)), -1)) - h_inf

    cutoff = optimize.brentq(excess, 1e-4, 0.999, xtol=1e-14)
    _, poles, _ = signal.butter(order, cutoff, "high", output="zpk")
    return control.tf(zeros, np.real(np.poly(poles)), True)


def design_ntf():
    return synthesize_ntf(h_inf=DESIGN_H_INF)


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


def corner_rc(corner):
    if corner not in CORNER_PASSIVES:
        raise ValueError(f"no corner {corner!r}")
    rppd, cmim = kit_models()
    res, cap, temperature = CORNER_PASSIVES[corner]
    return rppd.ratio(res, temperature) * cmim.ratio(cap)


def segment_capacitance(resistance, segments):
    rppd, _ = kit_models()
    return rppd.capacitance(rppd.length(resistance / segments, RESISTOR_WIDTH), RESISTOR_WIDTH)


def line_delay(resistance, segments):
    # delay of the current into a grounded end of a uniform RC line
    return resistance * segment_capacitance(resistance, segments) * segments / 6


@lru_cache(maxsize=None)
def wire_loads(folder=ROOT / "spice"):
    loads = {}
    for cell, ports in CELLS.items():
        path = Path(folder) / f"{cell}.spice"
        for port, value in re.findall(r"^x\w+\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", path.read_text(), re.M | re.I):
            if port.lower() not in ports:
                raise ValueError(f"{path.name} puts a wire load on {port}, which the loop model does not have")
            if cell in DRAWN:
                raise ValueError(f"{path.name} is drawn, yet it puts an estimated wire load on {port}")
            if ports[port.lower()]:
                loads[ports[port.lower()]] = spice_number(value)
        if cell in DRAWN:
            loads |= {node: 0.0 for node in ports.values() if node}
    missing = [node for ports in CELLS.values() for node in ports.values() if node and node not in loads]
    if missing:
        raise ValueError(f"no wire load for {', '.join(missing)} in {folder}")
    return loads


# circuit model

@dataclass(frozen=True)
class Conditions:
    rc: float = 1.0
    product: float = 1.0
    driver_delay: float = DRIVER_DELAY

    def __post_init__(self):
        _check_numbers(self, ("rc", "product", "driver_delay"))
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


def at_conditions(opamp, conditions):
    # The bias and the Miller capacitors track the loop's resistors and capacitors,
    # so GBW x RC holds what the bench gave at the opamp's corner, times the grid's factor.
    return opamp.faster(conditions.product * opamp.rc / conditions.rc)


def default_opamps(opamps):
    return measured_opamps(FIT_CORNER) if opamps is None else opamps


@dataclass
class Network:
    names: list
    unknown: list
    known: list
    conductance: np.ndarray
    capacitance: np.ndarray
    amplifiers: list
    mirror: dict


def assemble(design, opamps, conditions, netlist, grounded=()):
    values = design.values()
    wires = wire_loads()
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
        elif isinstance(element, Wire):
            if element.node not in wires:
                raise ValueError(f"no wire load for {element.node}")
            capacitors.append((element.node, "0", wires[element.node]))
        elif isinstance(element, Amplifier):
            opamp = at_conditions(getattr(opamps, element.name), conditions)
            amplifiers.append((element, opamp))
            capacitors.append((element.inp, "0", opamp.input_capacitance))
            capacitors.append((element.inm, "0", opamp.input_capacitance))
        else:
            raise TypeError(f"unknown element {element!r}")

    outputs = {node for element, _ in amplifiers for node in (element.outp, element.outm)}
    driven = {"0"} | set(SOURCES) | set(grounded) | outputs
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

    return Network(
        names=names,
        unknown=[index[name] for name in names if name not in driven],
        known=[index[name] for name in names if name in driven],
        conductance=conductance,
        capacitance=capacitance,
        amplifiers=amplifiers,
        mirror=mirror,
    )


def build(design, opamps=None, conditions=Conditions(), netlist=LOOP):
    network = assemble(design, default_opamps(opamps), conditions, netlist)
    names = network.names
    unknown, known = network.unknown, network.known
    index = {name: k for k, name in enumerate(names)}
    position = {node: k for k, node in enumerate(unknown)}

    # Each output pair is an ideal source at +-out/2, where the opamp's own states z
    # follow dz/dt = Az z + Bz vd and out = Cz z + Dz vd. Stacked over the opamps, the
    # driven nodes are S z + F v + I (u, v) for the undriven node voltages v.
    blocks = [opamp.state_space() for _, opamp in network.amplifiers]
    sizes = [len(block[1]) for block in blocks]
    states = sum(sizes)
    count = len(names)
    from_state = np.zeros((count, states))
    from_input = np.zeros((count, 2))
    feedthrough = np.zeros((count, len(unknown)))
    own = np.zeros((states, states))
    sense = np.zeros((states, len(unknown)))
    state_names = []
    first = 0
    for (element, _), (a_z, b_z, c_z, d_z), size in zip(network.amplifiers, blocks, sizes):
        span = slice(first, first + size)
        difference = np.zeros(len(unknown))
        difference[position[index[element.inp]]] = 1.0
        difference[position[index[element.inm]]] = -1.0
        for node, sign in ((element.outp, 0.5), (element.outm, -0.5)):
            from_state[index[node], span] = sign * c_z
            feedthrough[index[node]] = sign * d_z * difference
        own[span, span] = a_z
        sense[span] = np.outer(b_z, difference)
        state_names += [f"{element.name}.{k}" for k in range(size)]
        first += size
    for name, (signal_name, weight) in SOURCES.items():
        from_input[index[name], 0 if signal_name == "u" else 1] = weight

    c_uu = network.capacitance[np.ix_(unknown, unknown)]
    c_uk = network.capacitance[np.ix_(unknown, known)]
    g_uu = network.conductance[np.ix_(unknown, unknown)]
    g_uk = network.conductance[np.ix_(unknown, known)]
    if np.any(c_uk @ from_input[known]):
        raise ValueError("a capacitor joins an undriven node to an input source")
    state_k, feed_k, input_k = from_state[known], feedthrough[known], from_input[known]

    # C_uu dv/dt + C_uk d(S z + F v)/dt + G_uu v + G_uk (S z + F v + I u) = 0
    inverse = np.linalg.inv(c_uu + c_uk @ feed_k)
    a = np.block([
        [-inverse @ (g_uu + g_uk @ feed_k + c_uk @ state_k @ sense), -inverse @ (g_uk @ state_k + c_uk @ state_k @ own)],
        [sense, own],
    ])
    b = np.vstack([-inverse @ g_uk @ input_k, np.zeros((states, 2))])

    a, b, basis = differential(a, b, [names[k] for k in unknown], network.mirror, states)

    outputs = {}
    for name, (positive, negative) in OUTPUTS.items():
        row = np.zeros(len(unknown) + states)
        for node, sign in ((positive, 1), (negative, -1)):
            row[len(unknown):] += sign * from_state[index[node]]
            row[:len(unknown)] += sign * feedthrough[index[node]]
        outputs[name] = row @ basis
    names_of_states = [names[k] for k in unknown] + state_names
    names_of_states = [names_of_states[int(np.argmax(np.abs(column)))] for column in basis.T]
    return Loop(a=a, b=b, outputs=outputs, delay=conditions.delay, nodes=names_of_states)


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


# loop benches

@dataclass
class BenchResponse:
    frequencies: np.ndarray
    loop_gain: np.ndarray
    beta: np.ndarray


def bench(design, opamps, conditions, stage, frequencies):
    # The loop is broken at the opamp's output source, which for an ideal source is
    # what the bench's probe reads, and every stage outside the bench sits at a fixed potential.
    netlist = BENCH_LOOPS[stage]
    present = {element.name for element in netlist if isinstance(element, Amplifier)}
    grounded = [node for element in LOOP if isinstance(element, Amplifier) and element.name not in present
                for node in (element.outp, element.outm)]
    network = assemble(design, opamps, conditions, netlist, grounded)
    ((element, opamp),) = network.amplifiers
    position = {node: k for k, node in enumerate(network.unknown)}
    positive = position[network.names.index(element.inp)]
    negative = position[network.names.index(element.inm)]

    drive = np.zeros(len(network.names))
    drive[network.names.index(element.outp)] = 0.5
    drive[network.names.index(element.outm)] = -0.5
    drive = drive[network.known]
    unknown, known = network.unknown, network.known
    g_uu = network.conductance[np.ix_(unknown, unknown)]
    c_uu = network.capacitance[np.ix_(unknown, unknown)]
    g_uk = network.conductance[np.ix_(unknown, known)]
    c_uk = network.capacitance[np.ix_(unknown, known)]

    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    beta = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        voltages = np.linalg.solve(g_uu + s * c_uu, -(g_uk + s * c_uk) @ drive)
        beta.append(voltages[negative] - voltages[positive])
    beta = np.array(beta)
    return BenchResponse(frequencies, opamp.response(2j * math.pi * frequencies) * beta, beta)


def bench_figures(design, opamps, stage, rc):
    frequencies = np.logspace(0, 9, 901)
    response = bench(design, opamps, Conditions(rc=rc), stage, frequencies)
    pm, crossover = margin(frequencies, response.loop_gain)
    return {"crossover": crossover, "pm_deg": pm,
            "beta": float(np.interp(math.log(crossover), np.log(frequencies), np.abs(response.beta)))}


def calibrate(stage, figures, rc, design=MEASURED_WITH):
    # The input capacitance sets the feedback factor at the crossover. A real zero
    # (ota_n's lead) or pole then sets the loop gain there to one, and the delay's
    # all-pass takes the phase that is left to the bench's margin.
    conditions = Conditions(rc=rc)

    def at_crossover(input_capacitance):
        opamp = Opamp(figures.gain_db, figures.gbw, rc, input_capacitance)
        # every stage gets the trial opamp; the bench holds only its own
        return bench(design, Opamps(opamp, opamp, opamp), conditions, stage, figures.crossover)

    def excess_beta(capacitance):
        return abs(at_crossover(capacitance).beta[0]) - figures.beta

    if excess_beta(0.0) < 0:
        raise ValueError(f"{stage}: a feedback factor of {figures.beta} is above what its passives give")
    capacitance = optimize.brentq(excess_beta, 0.0, 100e-12, xtol=1e-17)

    omega = 2 * math.pi * figures.crossover
    loop_gain = at_crossover(capacitance).loop_gain[0]
    magnitude = abs(loop_gain)
    if magnitude < 1:
        lead, lag = math.sqrt(magnitude**-2 - 1) / omega, 0.0
    else:
        lead, lag = 0.0, math.sqrt(magnitude**2 - 1) / omega
    phase = math.degrees(np.angle(loop_gain) + math.atan(omega * lead) - math.atan(omega * lag))
    shift = phase + 180 - figures.pm_deg
    if not 0 <= shift < 180:
        raise ValueError(f"{stage}: the bench's phase margin asks for a delay of {shift:.1f} degrees")
    delay = 2 * math.tan(math.radians(shift) / 2) / omega
    return Opamp(figures.gain_db, figures.gbw, rc, capacitance, lead, lag, delay)


@lru_cache(maxsize=None)
def measured_opamps(corner):
    if corner not in MEASURED:
        raise ValueError(f"no bench figures at corner {corner!r}")
    rc = corner_rc(corner)
    return Opamps(**{stage: calibrate(stage, MEASURED[corner][stage], rc) for stage in STAGES})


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

def first_cut(c2_scale, coefficients=None, c1_scale=None):
    coefficients = ideal_coefficients(design_ntf()) if coefficients is None else coefficients
    c1_scale = C1_SCALE if c1_scale is None else c1_scale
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
        cvg=CROSS_SHARE * PERIOD / (c2_scale * R2),
    )


def fit(design, opamps=None, conditions=Conditions(), netlist=LOOP):
    opamps = default_opamps(opamps)
    target = impulse(design_ntf(), FIT_SAMPLES)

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


def synthesize(opamps=None, driver_delay=DRIVER_DELAY):
    opamps = default_opamps(opamps)
    conditions = Conditions(driver_delay=driver_delay)
    coefficients = ideal_coefficients(design_ntf())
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


def simulate_codes(vin_fs, clocks, design, opamps=None, conditions=Conditions(), offsets=None):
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


def behavioural_codes(vin_fs, clocks, include=INCLUDE, opamps=None, conditions=Conditions()):
    return simulate_codes(vin_fs, clocks, read_include(include), opamps, conditions)


# the behavioural loop at one corner, from that corner's loop benches

RUN_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed", re.I | re.M)


def defined_cells(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def corner_deck(bench, header, netlist):
    # the bench runs elsewhere, so its includes are made absolute, and an include whose cells the
    # netlist already holds is left out, so that the corner's cells are the ones simulated
    title, body = Path(bench).read_text().split("\n", 1)
    cells_text = Path(netlist).read_text()
    cells = defined_cells(cells_text)

    def include(match):
        path = ROOT / match[2]
        held = defined_cells(path.read_text()) if path.is_file() else set()
        if held and held <= cells:
            return f"* {match[2]} is in the netlist"
        return f'{match[1]}"{path}"'

    body = re.sub(r"^(\.include\s+)((?:spice|build)/\S+)", include, body, flags=re.M | re.I)

    # an extracted cell is flat, so a node inside one of its instances is named instance_node
    def node(match):
        flat = f"{match[2]}_{match[3]}"
        return f"{match[1]}.{flat}" if re.search(rf"\s{flat}(\s|$)", cells_text, flags=re.M | re.I) else match[0]

    body = re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)\b", node, body, flags=re.I)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def run_loop_benches(header, netlist, folder, run=subprocess.run):
    folders = {}
    for stage in STAGES:
        place = Path(folder) / BENCHES[stage]
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(corner_deck(ROOT / "benches" / f"{BENCHES[stage]}.sp", header, netlist))
        done = run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (place / "run.log").write_text(log)
        if done.returncode or RUN_ERRORS.search(log):
            raise MeasurementError(f"{BENCHES[stage]} failed, see {place / 'run.log'}")
        folders[stage] = place
    return folders


def corner_opamps(folders, rc, design):
    return Opamps(**{stage: calibrate(stage, run_figures(folders[stage]), rc, design) for stage in STAGES})


def corner_codes(vin_fs, clocks, folders, corner, include=INCLUDE):
    # the benches ran with the include's values, and the loop takes the corner's RC with them
    design = read_include(include)
    rc = corner_rc(corner)
    return simulate_codes(vin_fs, clocks, design, corner_opamps(folders, rc, design), Conditions(rc=rc))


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
    corner: str = FIT_CORNER

    @property
    def holds(self):
        return self.pole_radius < 1 and self.h_inf <= GRID_MAX_H_INF and self.margin >= RAIL_MARGIN


def evaluate(design, opamps, conditions, netlist=LOOP, substeps=GRID_SUBSTEPS, corner=FIT_CORNER):
    loop = build(design, opamps, conditions, netlist)
    figures = ntf_figures(loop)
    if figures["pole_radius"] >= 1:
        return Point(conditions.rc, conditions.product, math.inf, figures["pole_radius"], math.inf,
                     {name: math.inf for name in OUTPUTS}, math.inf, -math.inf, corner)
    run = simulate(loop, sine(SWING_LEVEL_DB), substeps=substeps)
    return Point(conditions.rc, conditions.product, figures["h_inf"], figures["pole_radius"], figures["inband_db"],
                 run.peaks, run.overload, smallest_margin(run.peaks, SWING_VDD), corner)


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


def check(design, opamps=None, driver_delay=DRIVER_DELAY, netlist=LOOP, grid=True):
    opamps = default_opamps(opamps)
    nominal_conditions = Conditions(driver_delay=driver_delay)
    nominal = evaluate(design, opamps, nominal_conditions, netlist, substeps=SUBSTEPS)
    coefficients = equivalent_coefficients(build(design, opamps, nominal_conditions, netlist))
    swing = evaluate(design, opamps, Conditions(rc=SWING_RC, driver_delay=driver_delay), netlist, substeps=SUBSTEPS)
    points = []
    if grid:
        for corner in CORNERS:
            for rc in GRID_RC:
                for product in GRID_PRODUCT:
                    points.append(evaluate(design, measured_opamps(corner), Conditions(rc, product, driver_delay),
                                           netlist, corner=corner))
    return Check(target=transfer_figures(design_ntf()), nominal=nominal, coefficients=coefficients,
                 swing=swing, grid=points)


# generated include

def _engineering(value, unit=""):
    for factor, prefix in ((1e6, "meg"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= factor:
            return f"{value / factor:.6g}{prefix}{unit}"
    return f"{value:.6g}{unit}"


def include_text(synthesis, driver_delay=DRIVER_DELAY):
    design = synthesis.design
    geometry = synthesis.geometry
    peaks = evaluate(design, None, Conditions(rc=SWING_RC, driver_delay=driver_delay), substeps=SUBSTEPS).peaks
    lines = [
        "* loop filter component values, generated by python/nitdsm/loopfilter.py; do not edit",
        f"* rewrite with: {COMMAND}",
        f"* fitted to the opamps' loop-bench figures at the {FIT_CORNER} corner; DAC driver delay {driver_delay * 1e9:g} ns",
        "* rppd of width res_w: ru is 8 series segments of ru_l and rin 4 segments of rin_l;",
        "* r2, rff1, rff2 and rf are one device each, of length *_l",
        "* cap_cmim: one square of side *_w per side, and one of side cvg_w across integrator2's virtual grounds",
        f".param res_w={_engineering(RESISTOR_WIDTH)}",
        ".param " + " ".join(f"{name}_l={geometry.lengths[name] * 1e6:.3f}u" for name in RESISTORS),
        ".param " + " ".join(f"{name}_w={geometry.sides[name] * 1e6:.3f}u" for name in CAPACITORS),
        "* values of that geometry in the typical models",
        ".param " + " ".join(f"{name}={_engineering(getattr(design, name))}" for name in RESISTORS),
        ".param " + " ".join(f"{name}={_engineering(getattr(design, name))}" for name in CAPACITORS),
        f"* loop benches: each output's differential peak at {SWING_LEVEL_DB:g} dBFS and RC {SWING_RC:g}, rounded up to 1 mV,",
        "* and the time from the DAC update to the next sample, in which the summer settles the Cx step",
        ".param " + " ".join(f"{name}_peak={math.ceil(peaks[name] * 1e3)}m" for name in OUTPUTS)
        + f" settle_time={_engineering(PERIOD - Conditions(driver_delay=driver_delay).delay)}",
    ]
    return "\n".join(lines) + "\n"


# report

def report(synthesis, result, driver_delay, stream=sys.stdout):
    def say(text=""):
        print(text, file=stream)

    reference = synthesize_ntf()
    known = ideal_coefficients(reference)
    denominator = ntf_denominator(reference)
    say(f"reference NTF: zeros at DC, denominator 1 {denominator[1]:+.4f} z^-1 {denominator[2]:+.4f} z^-2, "
        f"H_inf {transfer_figures(reference)['h_inf']:.3f}; ideal loop (unit integrators, NRZ delayed by T/2): "
        f"k0 {known['k0']:.4f}  l1 {known['l1']:.4f}  l2 {known['l2']:.4f}")
    design = synthesis.design
    ideal = synthesis.coefficients
    denominator = ntf_denominator(design_ntf())
    say(f"design NTF: denominator 1 {denominator[1]:+.4f} z^-1 {denominator[2]:+.4f} z^-2, "
        f"H_inf {result.target['h_inf']:.3f}, in-band peak {result.target['inband_db']:.1f} dB; "
        f"ideal loop k0 {ideal['k0']:.4f}  l1 {ideal['l1']:.4f}  l2 {ideal['l2']:.4f}")
    say()
    say("opamps from the loop benches (schematic), and the model that reproduces each bench at its crossover")
    say("  corner   RC     bench        A0 dB  GBW MHz  cross MHz  PM deg   beta  |  C in pF  zero MHz  pole MHz  delay ns")
    for corner in CORNERS:
        opamps = measured_opamps(corner)
        for stage in STAGES:
            figures = MEASURED[corner][stage]
            opamp = getattr(opamps, stage)
            zero, pole = (f"{1 / (2 * math.pi * value) / 1e6:8.1f}" if value > 0 else "       -"
                          for value in (opamp.lead, opamp.lag))
            say(f"  {corner:<8} {opamp.rc:5.3f}  {BENCHES[stage]:<11} {figures.gain_db:6.1f}  {figures.gbw / 1e6:7.2f}  "
                f"{figures.crossover / 1e6:9.2f}  {figures.pm_deg:6.1f}  {figures.beta:5.3f}  |  "
                f"{opamp.input_capacitance * 1e12:7.3f}  {zero}  {pole}  {opamp.delay * 1e9:8.2f}")
    say(f"loop delay T/2 + driver {driver_delay * 1e9:.1f} ns = {Conditions(driver_delay=driver_delay).delay * 1e9:.1f} ns; "
        f"DAC resistor line delay {line_delay(design.ru, SEGMENTS['ru']) * 1e9:.1f} ns")
    for corner in CORNERS:
        opamps = measured_opamps(corner)
        rc = corner_rc(corner)
        beta = bench(MEASURED_WITH, opamps, Conditions(rc=rc), "int1", 10e6).beta[0]
        capacitance = MEASURED_WITH.c1 * math.sqrt(rc) * (1 / abs(beta) - 1)
        say(f"INT1 virtual ground at {corner}, C1 (1/beta - 1) at 10 MHz: {capacitance * 1e12:.2f} pF per side "
            f"(input pair {opamps.int1.input_capacitance * 1e12:.2f} pF, the rest rppd and wire)")
    say()
    say(f"state scaling: c1 {C1_SCALE:.3f}, c2 {synthesis.c2_scale:.4f} (x2 {X2_TARGET_VPP} Vpp at {SWING_LEVEL_DB:g} dBFS), "
        f"y threshold scale {THRESHOLD_SCALE}")
    say(f"fit of Rff1, Rff2 and Cx at nominal RC, {FIT_CORNER} opamps: NTF impulse error {synthesis.fit_error:.4f} rms")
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
    say("loop benches predicted by the model with these values (the opamps as measured)")
    say("  corner   bench        cross MHz  PM deg   beta")
    for corner in CORNERS:
        opamps = measured_opamps(corner)
        for stage in STAGES:
            figures = bench_figures(design, opamps, stage, corner_rc(corner))
            say(f"  {corner:<8} {BENCHES[stage]:<11} {figures['crossover'] / 1e6:9.2f}  "
                f"{figures['pm_deg']:6.1f}  {figures['beta']:5.3f}")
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
    nominal = Conditions(driver_delay=driver_delay)
    for vin_fs in (0.5, -0.5):
        codes = simulate_codes(vin_fs, SPREAD_WINDOW[1], design, None, nominal)
        first, last = SPREAD_WINDOW
        say(f"DC input {vin_fs:+.1f} FS: mean code {np.mean(codes[first - 1:last]):.3f} "
            f"(ideal {3.5 * (1 + vin_fs):.3f}), spread {code_spread(codes):.3f} rms over clocks {first} to {last}")
    say()
    say(f"grid: each corner's opamps, RC x (GBW x RC product factor); holds when the pole radius is below 1, H_inf at most "
        f"{GRID_MAX_H_INF:g} and every output keeps {RAIL_MARGIN} V from the rails at {SWING_VDD} V, {SWING_LEVEL_DB:g} dBFS")
    say("  opamps    RC  product  H_inf  radius  in-band   x1 pk   x2 pk    y pk   margin  holds")
    for point in result.grid:
        say(f"  {point.corner:<8} {point.rc:4.2f}   {point.product:4.2f}  {point.h_inf:6.3f}  {point.pole_radius:5.3f}  "
            f"{point.inband_db:6.1f}  {point.peaks['x1']:6.3f}  {point.peaks['x2']:6.3f}  {point.peaks['y']:6.3f}  "
            f"{point.margin:6.3f}  {'yes' if point.holds else 'NO'}")
    if result.grid:
        extremes = worst(result.grid)
        say(f"worst over the grid: H_inf {extremes['h_inf']:.3f}, pole radius {extremes['pole_radius']:.3f}, "
            f"rail margin {extremes['margin']:.3f} V")
    say(f"the NTF {'holds' if result.holds else 'does NOT hold'}")


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.loopfilter")
    parser.add_argument("--driver-delay", type=float, default=DRIVER_DELAY * 1e9, metavar="NS",
                        help=f"DAC driver delay after the falling clock edge (default {DRIVER_DELAY * 1e9:g})")
    parser.add_argument("--include", type=Path, default=INCLUDE, help=f"generated include (default {INCLUDE})")
    parser.add_argument("--check", action="store_true", help="fail when the include differs from what would be written")
    parser.add_argument("--figures", type=Path, metavar="RUN",
                        help="print the opamp figures of a loop-bench run folder, and write nothing")
    options = parser.parse_args(arguments)
    try:
        Conditions(driver_delay=options.driver_delay * 1e-9).delay
    except ValueError as error:
        parser.error(str(error))
    return options


def main(arguments=None):
    options = parse(sys.argv[1:] if arguments is None else arguments)
    if options.figures:
        try:
            figures = run_figures(options.figures)
        except (MeasurementError, ValueError) as error:
            print(f"{options.figures}: {error}", file=sys.stderr)
            return 1
        print(f"gain_db={figures.gain_db:.2f} gbw={figures.gbw / 1e6:.2f}e6 crossover={figures.crossover / 1e6:.3f}e6 "
              f"pm_deg={figures.pm_deg:.2f} beta={figures.beta:.4f}")
        return 0
    driver_delay = options.driver_delay * 1e-9
    synthesis = synthesize(None, driver_delay)
    text = include_text(synthesis, driver_delay)
    if options.check:
        if not options.include.is_file():
            print(f"{options.include} is missing", file=sys.stderr)
            return 1
        if options.include.read_text() != text:
            print(f"{options.include} differs from what {COMMAND} writes", file=sys.stderr)
            return 1
        print(f"{options.include} is up to date")
        return 0
    result = check(synthesis.design, None, driver_delay)
    report(synthesis, result, driver_delay)
    options.include.parent.mkdir(parents=True, exist_ok=True)
    options.include.write_text(text)
    print(f"wrote {options.include}")
    return 0 if result.holds else 1


if __name__ == "__main__":
    sys.exit(main())
