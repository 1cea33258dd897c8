import numpy as np
import pytest

from nitdsm import testmode

# unequal weights in no symmetric order, so a reversed or shifted element order shows
WEIGHTS = (1 + 0.01 * np.array([3.0, -1.0, 4.0, -1.5, 5.0, -9.0, 2.0])) / testmode.ELEMENTS
OFFSET = 2e-4
LEVELS = (0.25, -0.25)


def dac_output(pointer, code, weights):
    return float(np.sum(np.where(testmode.selected(pointer, code), weights, -weights)))


def two_code_histogram(level, pointer, weights, offset, total):
    # the two neighbouring codes whose mix gives a mean DAC output of level less the offset
    target = level - offset
    outputs = [dac_output(pointer, code, weights) for code in range(testmode.CODES)]
    code = max(c for c in range(testmode.ELEMENTS) if outputs[c] <= target)
    share = (target - outputs[code]) / (outputs[code + 1] - outputs[code])
    histogram = np.zeros(testmode.CODES)
    histogram[code] = (1 - share) * total
    histogram[code + 1] = share * total
    return histogram


def synthetic(weights=WEIGHTS, offset=OFFSET, levels=LEVELS, total=1.0):
    return [(level, pointer, two_code_histogram(level, pointer, weights, offset, total))
            for level in levels for pointer in range(testmode.ELEMENTS)]


def test_selection_starts_at_the_pointer_and_wraps():
    assert list(testmode.selected(5, 3).astype(int)) == [1, 0, 0, 0, 0, 1, 1]
    assert list(testmode.selected(0, 7).astype(int)) == [1] * 7
    assert not testmode.selected(3, 0).any()


def test_a_row_is_the_mean_dac_output_in_unit_weights():
    # three clocks of code 3 and one of code 4 with the pointer at element 5
    histogram = [0, 0, 0, 3, 1, 0, 0, 0]
    assert list(testmode.dac_row(5, histogram)) == [1.0, -0.5, -1.0, -1.0, -1.0, 1.0, 1.0]


def test_least_squares_gives_the_known_weights_and_offset():
    weights, offset = testmode.solve(synthetic())
    print(f"recovered {weights}, offset {offset:.3e}")
    assert weights == pytest.approx(WEIGHTS, rel=1e-10)
    assert offset == pytest.approx(OFFSET, rel=1e-8)


def test_whole_counts_in_a_default_window_resolve_the_bound():
    windows = [(level, pointer, np.round(histogram))
               for level, pointer, histogram in synthetic(total=testmode.WINDOW)]
    weights, _ = testmode.solve(windows)
    errors = 100 * (testmode.relative(weights) / testmode.relative(WEIGHTS) - 1)
    print(f"errors with whole counts (%): {errors}")
    assert np.max(np.abs(errors)) < testmode.BOUND_PCT


# The three mistakes below are made in the data that reach the solver, which is the same
# as making them in its rows. Each must move the answer far past the bound.

def reversed_windows(windows):
    return [(level, testmode.ELEMENTS - 1 - pointer, histogram) for level, pointer, histogram in windows]


def wrong_sign(windows):
    return [(-level, pointer, histogram) for level, pointer, histogram in windows]


def doubled(windows):
    return [(2 * level, pointer, histogram) for level, pointer, histogram in windows]


@pytest.mark.parametrize("mistake", [reversed_windows, wrong_sign, doubled])
def test_a_mistake_in_the_rows_misses_the_known_answer(mistake):
    weights, _ = testmode.solve(mistake(synthetic()))
    absolute = 100 * np.max(np.abs(weights / WEIGHTS - 1))
    print(f"{mistake.__name__}: largest error {absolute:.3f}%")
    assert absolute > 100 * testmode.BOUND_PCT


def test_one_level_does_not_determine_the_weights():
    with pytest.raises(ValueError, match="two distinct levels"):
        testmode.solve(synthetic(levels=(0.25,)))


def test_histograms_split_the_record_into_windows():
    codes = np.repeat([3, 4, 5], 4)
    found = testmode.histograms(codes, windows=3, window=4)
    assert [list(h) for h in found] == [[0, 0, 0, 4, 0, 0, 0, 0], [0, 0, 0, 0, 4, 0, 0, 0], [0, 0, 0, 0, 0, 4, 0, 0]]
    with pytest.raises(ValueError):
        testmode.histograms(codes, windows=4, window=4)


def test_the_units_must_name_their_element_runs():
    note = "ru1 to ru7: one seeded DAC element run each with the kit's mismatch, seeds 1 2 3 4 5 6 7"
    assert testmode.element_notes(["threshold1 to threshold7: seed 8", note]) == note
    with pytest.raises(ValueError, match="seeded DAC element runs"):
        testmode.element_notes(["threshold1 to threshold7: seed 8"])
