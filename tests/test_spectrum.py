import math

import numpy as np
import pytest

from nitdsm import spectrum

POINTS = 2**14
CYCLES = 21
STEP = spectrum.CLOCK / POINTS
FIRST = 2
LAST = math.floor(spectrum.BAND[1] / STEP)


def tone(level_db, cycles=CYCLES, points=POINTS, phase=0.3):
    return 10 ** (level_db / 20) * np.sin(2 * math.pi * cycles * np.arange(points) / points + phase)


def noise_bins():
    # Every third bin inside the counted ones: the window's square has components at 0, 1 and
    # 2 bins only, so sines 3 bins apart keep their powers apart, and no sine spills out.
    return [k for k in range(FIRST + 1, LAST, 3) if abs(k - CYCLES) > 2]


def multitone_noise(power, bins, points=POINTS, seed=3):
    # sines of equal amplitude and random phase, so the power is exact
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, len(bins))
    n = np.arange(points)
    amplitude = math.sqrt(2 * power / len(bins))
    return amplitude * sum(np.sin(2 * math.pi * k * n / points + p) for k, p in zip(bins, phases))


# known answers

@pytest.mark.parametrize("snr_db", [40.0, 80.0])
def test_tone_and_multitone_noise_of_known_snr(snr_db):
    signal = tone(-2.0)
    bins = noise_bins()
    noise = multitone_noise(0.5 * 10 ** (-2 / 10) / 10 ** (snr_db / 10), bins)
    figures = spectrum.sndr(signal + noise, CYCLES)
    print(f"{snr_db} dB: {figures}")
    assert figures.sndr_db == pytest.approx(snr_db, abs=0.01)
    assert figures.signal_dbfs == pytest.approx(-2.0, abs=0.01)
    assert figures.noise_bins == LAST - FIRST + 1 - 3


def test_tone_and_white_noise_of_known_snr():
    points = 2**20
    cycles = 1347
    sigma = 1e-3
    record = tone(-2.0, cycles, points) + np.random.default_rng(11).normal(0, sigma, points)
    band_noise = sigma**2 * (spectrum.BAND[1] - spectrum.BAND[0]) / (spectrum.CLOCK / 2)
    expected = 10 * math.log10(0.5 * 10 ** (-2 / 10) / band_noise)
    figures = spectrum.sndr(record, cycles)
    print(f"white noise: {figures.sndr_db:.3f} dB against {expected:.3f} dB")
    assert figures.sndr_db == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_amplitude_or_power_shows(factor):
    bins = noise_bins()
    noise = multitone_noise(1e-8, bins)
    reference = spectrum.sndr(tone(-2.0) + noise, CYCLES).sndr_db
    louder = spectrum.sndr(factor * tone(-2.0) + noise, CYCLES).sndr_db
    noisier = spectrum.sndr(tone(-2.0) + math.sqrt(factor) * noise, CYCLES).sndr_db
    assert abs(louder - reference - 20 * math.log10(factor)) < 0.01
    assert abs(reference - noisier - 10 * math.log10(factor)) < 0.01


def test_out_of_band_noise_and_dc_are_not_counted():
    record = tone(-2.0) + 0.3 + tone(-20.0, cycles=LAST + 40)
    bins = noise_bins()
    noise = multitone_noise(1e-9, bins)
    figures = spectrum.sndr(record + noise, CYCLES)
    assert figures.sndr_db == pytest.approx(10 * math.log10(0.5 * 10 ** (-0.2) / 1e-9), abs=0.01)


def test_a_harmonic_counts_as_distortion():
    bins = noise_bins()
    noise = multitone_noise(1e-10, bins)
    clean = spectrum.sndr(tone(-2.0) + noise, CYCLES)
    distorted = spectrum.sndr(tone(-2.0) + noise + tone(-70.0, 3 * CYCLES), CYCLES)
    print(f"clean {clean.sndr_db:.2f} dB, with a -70 dBFS third harmonic {distorted.sndr_db:.2f} dB")
    assert distorted.sndr_db == pytest.approx(-2.0 + 70.0, abs=0.1)


def test_each_harmonic_in_the_band_by_order():
    # 83 cycles in 2^16 points: orders 2 to 6 fall inside 24 kHz, and the 7th does not
    points, cycles = 2**16, 83
    record = (tone(-1.0, cycles, points) + tone(-91.0, 3 * cycles, points, phase=1.1)
              + tone(-101.0, 2 * cycles, points) + tone(-61.0, 7 * cycles, points))
    found = spectrum.harmonics(record, cycles)
    print({order: round(level, 3) for order, level in found.items()})
    assert sorted(found) == [2, 3, 4, 5, 6]
    assert found[3] == pytest.approx(-90.0, abs=0.01)
    assert found[2] == pytest.approx(-100.0, abs=0.01)
    assert found[4] < -200


def test_a_tone_at_the_wrong_bin_is_not_signal():
    record = tone(-2.0, cycles=CYCLES + 10) + 1e-5 * np.random.default_rng(5).normal(size=POINTS)
    figures = spectrum.sndr(record, CYCLES)
    print(figures)
    assert figures.sndr_db < -60
    assert figures.signal_dbfs < -60


def test_levels_of_the_codes():
    assert spectrum.levels([0, 7, 3, 4]) == pytest.approx([-1.0, 1.0, -1 / 7, 1 / 7])


def test_the_sign_of_the_level_and_of_the_codes():
    # codes that rise with the tone and codes that fall with it carry the same power
    codes = np.clip(np.round(3.5 + 3.5 * tone(-2.0)), 0, 7).astype(int)
    rising = spectrum.code_sndr(codes, CYCLES)
    falling = spectrum.code_sndr(7 - codes, CYCLES)
    assert rising.sndr_db == pytest.approx(falling.sndr_db, abs=1e-9)
    assert rising.signal_dbfs == pytest.approx(-2.0, abs=0.5)
    assert rising.sndr_db > 20


# missing, empty, garbled or out-of-range input

@pytest.mark.parametrize("codes", [
    [],
    np.zeros(POINTS - 1, dtype=int),
    np.full(POINTS, 8),
    np.full(POINTS, -1),
    np.full(POINTS, 3.5),
    np.array(["3"] * POINTS),
    np.zeros((2, POINTS), dtype=int),
    None,
])
def test_garbled_codes_fail(codes):
    with pytest.raises((ValueError, TypeError)):
        spectrum.code_sndr(codes, CYCLES)


@pytest.mark.parametrize("record, cycles", [
    (np.full(POINTS, np.nan), CYCLES),
    (tone(-2.0), 21.5),
    (tone(-2.0), "21"),
    (tone(-2.0), 1),
    (tone(-2.0), LAST + 5),
    (tone(-2.0), 0),
    (np.zeros(POINTS), CYCLES),
])
def test_garbled_records_fail(record, cycles):
    with pytest.raises(ValueError):
        spectrum.sndr(record, cycles)
