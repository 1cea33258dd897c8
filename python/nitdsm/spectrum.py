import math
from dataclasses import dataclass

import numpy as np

CLOCK = 3.072e6
BAND = (20.0, 24e3)
TOP_CODE = 7
LEAST_POINTS = 2**14
# A coherent tone under the periodic Hann window fills its own bin and one on each side,
# and DC fills bins 0 and 1.
LOBE = 1
FULL_SCALE_POWER = 0.5


@dataclass(frozen=True)
class Figures:
    sndr_db: float
    signal_dbfs: float
    noise_dbfs: float
    noise_bins: int


def levels(codes):
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("the codes must be a non-empty sequence")
    if array.dtype.kind not in "iu":
        raise ValueError(f"the codes must be whole numbers, not {array.dtype}")
    if np.any(array < 0) or np.any(array > TOP_CODE):
        raise ValueError(f"a code lies outside 0 to {TOP_CODE}")
    return (2 * array.astype(float) - TOP_CODE) / TOP_CODE


def power_spectrum(record):
    # power in each bin under the periodic Hann window, in full-scale units, so that a sine's bins add up to its power
    record = np.asarray(record, dtype=float)
    size = record.size
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(size) / size)
    return 2 * np.abs(np.fft.rfft(record * window)) ** 2 / (size * np.sum(window**2))


def _band_bins(record, cycles, clock, band):
    # record in full-scale units (1 is the DAC's top level), with a tone of cycles periods in it
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < LEAST_POINTS:
        raise ValueError(f"the record must hold at least {LEAST_POINTS} points")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a finite number")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise ValueError(f"cycles must be a whole number, so that the tone is coherent, not {cycles!r}")
    size = record.size
    step = clock / size
    first = max(math.ceil(band[0] / step), LOBE + 1)
    last = math.floor(band[1] / step)
    if not first + LOBE < cycles <= last - LOBE:
        raise ValueError(f"a tone of {cycles} cycles in {size} points lies outside the band's bins {first} to {last}")
    return record, first, last


def sndr(record, cycles, clock=CLOCK, band=BAND):
    record, first, last = _band_bins(record, cycles, clock, band)
    power = power_spectrum(record)
    bins = np.arange(power.size)
    tone = np.abs(bins - cycles) <= LOBE
    noise = (bins >= first) & (bins <= last) & ~tone
    signal_power = float(np.sum(power[tone]))
    noise_power = float(np.sum(power[noise]))
    if signal_power <= 0 or noise_power <= 0:
        raise ValueError("the record holds no tone or no noise in the band")
    return Figures(sndr_db=10 * math.log10(signal_power / noise_power),
                   signal_dbfs=10 * math.log10(signal_power / FULL_SCALE_POWER),
                   noise_dbfs=10 * math.log10(noise_power / FULL_SCALE_POWER),
                   noise_bins=int(np.count_nonzero(noise)))


def code_sndr(codes, cycles, clock=CLOCK, band=BAND):
    return sndr(levels(codes), cycles, clock, band)


def harmonics(record, cycles, clock=CLOCK, band=BAND):
    # each harmonic that falls inside the band, in dB against the tone, by order
    record, _, last = _band_bins(record, cycles, clock, band)
    power = power_spectrum(record)

    def lobe(centre):
        return float(np.sum(power[centre - LOBE:centre + LOBE + 1]))

    tone = lobe(cycles)
    orders = range(2, last // cycles + 1)
    return {order: 10 * math.log10(lobe(order * cycles) / tone) for order in orders
            if order * cycles + LOBE <= last}


def code_harmonics(codes, cycles, clock=CLOCK, band=BAND):
    return harmonics(levels(codes), cycles, clock, band)
