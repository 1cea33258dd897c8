import math

import numpy as np
import pytest

from nitdsm import measure

PERIOD = 1 / 3.072e6
VDD = 1.2


# applied input

def test_half_scale_input():
    inp, inm = measure.applied_input(0.5)
    assert inp == pytest.approx(0.55)
    assert inm == pytest.approx(0.25)
    assert measure.applied_differential(0.5) == pytest.approx(0.300)
    assert measure.applied_differential(-0.5) == pytest.approx(-0.300)
    assert measure.applied_input(-0.5) == pytest.approx((0.25, 0.55))
    assert measure.applied_input(0.0) == pytest.approx((0.4, 0.4))


@pytest.mark.parametrize("vin_fs", [float("nan"), float("inf"), "0.5", None, 1.2, True])
def test_garbled_input_level_fails(vin_fs):
    with pytest.raises(ValueError):
        measure.applied_input(vin_fs)


# edges and code stream

def square(time, period, delay, high=VDD):
    phase = ((time - delay) / period) % 1.0
    return np.where((time >= delay) & (phase < 0.5), high, 0.0)


def test_rising_and_falling_edges_are_told_apart():
    time = np.linspace(0, 10e-6, 10001)
    clock = square(time, 1e-6, 0.25e-6)
    rising = measure.crossings(time, clock, VDD / 2, "rising")
    falling = measure.crossings(time, clock, VDD / 2, "falling")
    assert rising[:3] == pytest.approx([0.25e-6, 1.25e-6, 2.25e-6], abs=1e-9)
    assert falling[:3] == pytest.approx([0.75e-6, 1.75e-6, 2.75e-6], abs=1e-9)
    assert rising.size == 10 and falling.size == 10
    with pytest.raises(ValueError):
        measure.crossings(time, clock, VDD / 2, "both")


def test_interpolated_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(time, ramp, 0.25, "rising") == pytest.approx([1.25])
    assert measure.crossings(time, 1 - ramp, 0.25, "falling") == pytest.approx([1.75])


def code_waveforms(codes, first_edge=100e-9, steps=40):
    # codes change at each falling clock edge, 2 ns late, as the logic registers them
    clocks = len(codes) + 1
    time = np.linspace(0, first_edge + (clocks - 0.25) * PERIOD, clocks * steps + 1)
    clock = square(time, PERIOD, first_edge)
    falls = first_edge + PERIOD / 2 + np.arange(len(codes)) * PERIOD + 2e-9
    index = np.searchsorted(falls, time, side="right") - 1
    held = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, None)], 0)
    bits = [np.where((held >> k) & 1, VDD, 0.0) for k in range(3)]
    return time, bits, clock


def test_code_stream_reads_each_clock_once():
    codes = [1, 6, 3, 4, 7, 0, 5, 2]
    time, bits, clock = code_waveforms(codes)
    edges, read = measure.code_stream(time, bits, clock, VDD)
    assert list(read) == codes
    assert edges == pytest.approx(100e-9 + np.arange(len(codes)) * PERIOD, abs=PERIOD / 40)
    swapped = measure.code_stream(time, bits[::-1], clock, VDD)[1]
    assert list(swapped) != codes


def test_code_stream_fails_on_a_bit_between_levels():
    time, bits, clock = code_waveforms([1, 6, 3, 4])
    bits[1] = np.full_like(time, VDD / 2)
    with pytest.raises(ValueError, match="code\\[1\\]"):
        measure.code_stream(time, bits, clock, VDD)
    with pytest.raises(ValueError):
        measure.code_stream(time, bits[:2], clock, VDD)
    with pytest.raises(ValueError):
        measure.code_stream(time, [bit[:-1] for bit in bits], clock, VDD)


def test_reset_release():
    time = np.linspace(0, 20e-6, 2001)
    rst_n = np.where(time >= 15e-6, VDD, 0.0)
    assert measure.release_time(time, rst_n, VDD) == pytest.approx(15e-6, abs=1e-8)
    with pytest.raises(ValueError):
        measure.release_time(time, np.zeros_like(time), VDD)


# mean code, ideal and spread

def stream(before, window, after):
    codes = np.concatenate([before, window, after]).astype(int)
    times = 5e-6 + np.arange(codes.size) * PERIOD
    return times, codes


def test_mean_code_takes_clocks_65_to_320_after_release():
    # 10 clocks before release, clock 64 and clock 321 marked so an off-by-one shows
    window = np.tile([5, 6, 5, 5], 64)
    before = np.concatenate([np.full(10, 7), np.full(63, 7), [0]])
    times, codes = stream(before, window, [0, 0, 0])
    release = times[9] + PERIOD / 2
    assert measure.mean_code(times, codes, release) == pytest.approx(5.25)
    assert measure.code_spread(times, codes, release) == pytest.approx(math.sqrt(3) / 4)
    late = measure.mean_code(times, codes, release + PERIOD)
    assert late != pytest.approx(5.25)


def test_code_spread_tells_a_healthy_loop_from_an_oscillating_one():
    healthy = np.tile([5, 6], 160)
    oscillating = np.tile([7, 3], 160)
    times = np.arange(320) * PERIOD
    assert measure.code_spread(times, healthy, -1.0) == pytest.approx(0.5)
    assert measure.code_spread(times, oscillating, -1.0) == pytest.approx(2.0)


def test_spread_difference_is_relative_to_the_model():
    assert measure.spread_difference(0.5, 0.4) == pytest.approx(0.25)
    assert measure.spread_difference(0.433, 0.433) == 0.0


def test_spread_difference_catches_either_side_of_the_model():
    assert measure.spread_difference(0.3, 0.4) == pytest.approx(0.25)
    assert measure.spread_difference(0.4, 0.3) == pytest.approx(1 / 3)


@pytest.mark.parametrize("spread, model_spread", [
    (None, 0.4), (0.4, None), (float("nan"), 0.4), (0.4, float("inf")), (0.4, 0.0), (-0.1, 0.4), ("0.4", 0.4),
])
def test_spread_difference_fails_on_a_missing_or_bad_input(spread, model_spread):
    with pytest.raises(ValueError):
        measure.spread_difference(spread, model_spread)


def test_ideal_code_and_error():
    assert measure.ideal_code(0.5) == pytest.approx(5.25)
    assert measure.ideal_code(-0.5) == pytest.approx(1.75)
    assert measure.ideal_code(0.0) == pytest.approx(3.5)
    assert measure.code_error_pct(5.32, 0.5) == pytest.approx(1.0)
    assert measure.code_error_pct(5.18, 0.5) == pytest.approx(-1.0)
    assert measure.code_error_pct(1.75, -0.5) == pytest.approx(0.0)


@pytest.mark.parametrize("change", ["short", "mismatch", "code 8", "negative", "fraction", "time back", "nan time"])
def test_garbled_code_stream_fails(change):
    times, codes = stream([], np.full(320, 5), [])
    if change == "short":
        times, codes = times[:319], codes[:319]
    elif change == "mismatch":
        codes = codes[:-1]
    elif change == "code 8":
        codes = codes.copy()
        codes[100] = 8
    elif change == "negative":
        codes = codes.copy()
        codes[100] = -1
    elif change == "fraction":
        codes = codes.astype(float)
    elif change == "time back":
        times = times.copy()
        times[50] = times[10]
    elif change == "nan time":
        times = times.copy()
        times[50] = float("nan")
    with pytest.raises(ValueError):
        measure.mean_code(times, codes, times[0] - PERIOD)


# supply current

def test_supply_current_sums_magnitudes_over_the_window():
    time = np.concatenate([np.linspace(0, 1e-6, 11), np.linspace(1.001e-6, 2e-6, 1000)])
    vdd = np.where(time < 0.5e-6, -1e-3, -100e-6)
    vrefp = np.full_like(time, 5e-6)
    vrefn = np.full_like(time, -5e-6)
    total = measure.supply_current(time, {"vdd": vdd, "vrefp": vrefp, "vrefn": vrefn}, 1e-6, 2e-6)
    assert total == pytest.approx(110e-6, rel=1e-6)
    swapped = measure.supply_current(time, {"vdd": -vdd, "vrefp": -vrefp, "vrefn": -vrefn}, 1e-6, 2e-6)
    assert swapped == pytest.approx(110e-6, rel=1e-6)


def test_supply_current_is_a_time_average():
    # uneven steps: a sample average would weight the dense half twice as much
    time = np.concatenate([np.linspace(0, 1e-6, 1001), np.linspace(1.5e-6, 2e-6, 2)])
    vdd = np.where(time <= 1e-6, -200e-6, -100e-6)
    zero = np.zeros_like(time)
    total = measure.supply_current(time, {"vdd": vdd, "vrefp": zero, "vrefn": zero}, 0.0, 2e-6)
    assert total == pytest.approx(162.5e-6, rel=1e-6)


@pytest.mark.parametrize("change", ["missing vrefn", "nan", "window outside", "window reversed", "length"])
def test_garbled_supply_input_fails(change):
    time = np.linspace(0, 2e-6, 201)
    currents = {name: np.full_like(time, -10e-6) for name in ("vdd", "vrefp", "vrefn")}
    start, stop = 1e-6, 2e-6
    if change == "missing vrefn":
        del currents["vrefn"]
    elif change == "nan":
        currents["vrefp"][20] = float("nan")
    elif change == "window outside":
        stop = 3e-6
    elif change == "window reversed":
        start, stop = stop, start
    elif change == "length":
        currents["vdd"] = currents["vdd"][:-1]
    with pytest.raises(ValueError):
        measure.supply_current(time, currents, start, stop)


# simulator effort

RUSAGE = """Total iterations = 231608
Transient iterations = 463194
Transient timepoints = 70397
Accepted timepoints = 49960
Rejected timepoints = 20437
Total analysis time (seconds) = 702.861
Transient analysis time = 1405.576
Transient load time = 598.966
"""


def test_simulator_effort_reads_rusage():
    effort = measure.simulator_effort("Circuit: deck\n" + RUSAGE)
    assert effort == {"accepted": 49960, "rejected": 20437, "iterations": 231608, "seconds": 702.861}


@pytest.mark.parametrize("log", ["", RUSAGE.replace("Rejected timepoints = 20437\n", ""),
                                 RUSAGE.replace("= 702.861", "= fast"), RUSAGE.replace("= 49960", "= 0"),
                                 RUSAGE.replace("= 20437", "= nan")])
def test_simulator_effort_fails_on_a_missing_or_garbled_log(log):
    with pytest.raises(ValueError):
        measure.simulator_effort(log)


def test_points_per_phase_counts_each_place_in_the_clock():
    # 3 points at 5 ns and 1 point at 55 ns in each of 10 clocks of 100 ns, the last one ending at 2 us
    starts = np.arange(10) * 100e-9 + 1e-6
    time = np.sort(np.concatenate([starts + 5e-9, starts + 5.1e-9, starts + 5.2e-9, starts + 55e-9, [1.995e-6]]))
    clocks = (1.995e-6 - 1e-6) / 100e-9
    bins, counts = measure.points_per_phase(time, 1e-6, 100e-9, 1e-6, 10e-9)
    assert bins.size == 10
    assert counts[0] == pytest.approx(30 / clocks)
    assert counts[5] == pytest.approx(10 / clocks)
    assert counts[9] == pytest.approx(1 / clocks)
    assert counts[1:5].sum() == 0
    later = measure.points_per_phase(time, 1.02e-6, 100e-9, 1e-6, 10e-9)[1]
    assert later[8] == pytest.approx(counts[0])


@pytest.mark.parametrize("period, bin_width", [(100e-9, 0), (100e-9, 200e-9), (-1e-7, 1e-8), (float("nan"), 1e-8)])
def test_points_per_phase_fails_on_bad_bins(period, bin_width):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.points_per_phase(time, 0, period, 0, bin_width)
