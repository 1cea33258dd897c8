import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BAND = (20.0, 24e3)
LOOP_FILE = re.compile(r"loop_(\w+)_v\.txt")


class MeasurementError(Exception):
    pass


def read_vectors(path, count, complex_values=True):
    """The frequency and the vectors that ngspice's wrdata wrote, each as (frequency, value) or (frequency, real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path.name}, line {number}: not a number") from None
        if len(values) != width * count:
            raise MeasurementError(f"{path.name}, line {number}: {len(values)} columns where {width * count} were expected")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path.name} holds fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path.name} holds a value that is not finite")
    frequency = table[:, 0]
    if np.any(table[:, ::width] != frequency[:, None]):
        raise MeasurementError(f"{path.name}: its vectors disagree on the frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path.name}: the frequency does not rise from above 0")
    if complex_values:
        vectors = [table[:, width * k + 1] + 1j * table[:, width * k + 2] for k in range(count)]
    else:
        vectors = [table[:, width * k + 1] for k in range(count)]
    return frequency, vectors


def return_ratio(va, vb, current):
    """Tian's return ratio from a voltage injection (va, vb at either side of the probe) and a unit current injection
    into the vb side (current: what flows through the probe from the va side to the vb side)."""
    voltage_ratio = -va / vb
    current_ratio = -current / (current + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_degrees(values):
    """Phase unwrapped from the lowest frequency. A start near 180 degrees is taken as -180 (positive feedback),
    so that the margin at the crossing comes out negative."""
    phase = np.degrees(np.unwrap(np.angle(values)))
    return phase - 360 if phase[0] > 135 else phase


def unity_crossings(frequency, values):
    """(frequency, phase in degrees) wherever the magnitude passes 1, interpolated on log scales."""
    magnitude = np.log(np.abs(values))
    phase = phase_degrees(values)
    found = []
    below = magnitude < 0
    for k in np.flatnonzero(below[:-1] != below[1:]):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
        found.append((math.exp(log_f), phase[k] + share * (phase[k + 1] - phase[k])))
    return found


def margin(frequency, ratio):
    """Smallest phase margin over the unity crossings of a return ratio, and the highest crossing frequency."""
    crossings = unity_crossings(frequency, ratio)
    if not crossings:
        raise MeasurementError("the return ratio never crosses unity")
    return min(180.0 - abs(phase) for _, phase in crossings), max(f for f, _ in crossings)


def loop_figures(folder):
    folder = Path(folder)
    names = sorted(match[1] for path in folder.glob("loop_*_v.txt") if (match := LOOP_FILE.fullmatch(path.name)))
    if "dm" not in names:
        raise MeasurementError("loop_dm_v.txt is missing")
    common = [name for name in names if name.startswith("cm")]
    if not common:
        raise MeasurementError("no common-mode loop was written")
    figures = {}
    for name in ["dm", *common]:
        voltage_file = folder / f"loop_{name}_v.txt"
        count = len(voltage_file.read_text().split("\n", 1)[0].split()) // 3
        if count not in (2, 3):
            raise MeasurementError(f"{voltage_file.name} holds {count} vectors, not va, vb and perhaps vi")
        frequency, vectors = read_vectors(voltage_file, count)
        current_frequency, (current,) = read_vectors(folder / f"loop_{name}_i.txt", 1)
        if len(current_frequency) != len(frequency) or np.any(current_frequency != frequency):
            raise MeasurementError(f"the two injections of loop {name} were run at different frequencies")
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = return_ratio(vectors[0], vectors[1], current)
        if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
            raise MeasurementError(f"loop {name}: the return ratio is not finite at every frequency")
        try:
            pm, crossover = margin(frequency, ratio)
        except MeasurementError as error:
            raise MeasurementError(f"loop {name}: {error}") from None
        figures[f"pm_{name}_deg"] = pm
        figures[f"ugf_{name}_hz"] = crossover
        if name == "dm" and count == 3:
            figures |= amplifier_figures(frequency, *vectors, crossover)
    figures["pm_deg"] = figures["pm_dm_deg"]
    figures["pm_cm_deg"] = min(figures[f"pm_{name}_deg"] for name in common)
    return figures


def amplifier_figures(frequency, va, vb, vi, crossover):
    """The loaded opamp's gain (va/vi) and the feedback factor (-vi/vb) from the voltage injection. The gain-bandwidth
    product is |gain| x f at the loop's crossover, which is what a single-pole model of the opamp must match there."""
    def at_crossover(values):
        return float(np.exp(np.interp(math.log(crossover), np.log(frequency), np.log(np.abs(values)))))

    gain = va / vi
    return {
        "a0_db": 20 * math.log10(abs(gain[0])),
        "gbw_hz": at_crossover(gain) * crossover,
        "beta": at_crossover(-vi / vb),
    }


def integrated_noise(frequency, density, band=BAND):
    """rms of a noise density (per root hertz) over the band, each segment taken as a power law."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the noise run covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    log_f, log_s = np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)
    edges = np.unique(np.clip(np.concatenate([[low, high], frequency]), low, high))
    power = 0.0
    for f1, f2 in zip(edges[:-1], edges[1:]):
        s1, s2 = np.exp(np.interp(np.log([f1, f2]), log_f, log_s))
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            power += s1 * f1 * math.log(f2 / f1)
        else:
            power += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(power)


def noise_figures(folder):
    frequency, (density,) = read_vectors(Path(folder) / "noise_in.txt", 1, complex_values=False)
    return {"noise_uv": 1e6 * integrated_noise(frequency, density)}


def main(argv):
    if len(argv) != 1 or argv[0] not in ("loop", "noise"):
        print("usage: python3 -m nitdsm.smallsignal loop|noise", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("smallsignal: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = loop_figures(folder) if argv[0] == "loop" else noise_figures(folder)
    except MeasurementError as error:
        print(f"smallsignal: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
