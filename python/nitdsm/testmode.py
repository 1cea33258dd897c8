import argparse
import sys
from pathlib import Path

import numpy as np

from nitdsm import model_run, results

ELEMENTS = model_run.ELEMENTS
CODES = ELEMENTS + 1
WINDOW = 2**17
LEVELS = (0.25, -0.25)
SEED = 1
SETTLING_CLOCKS = 4096
RESET_CLOCKS = model_run.RESET_CLOCKS
BOUND_PCT = 0.003
COMMAND = "make test-mode"
REPORT = results.DOC / "test_mode.rst"
CORNER = "typical"


# the tester's procedure

def selected(pointer, code):
    # with the pointer frozen at p, code c uses elements p to p + c - 1, wrapping at the last
    return np.array([(element - pointer) % ELEMENTS < code for element in range(ELEMENTS)])


def dac_row(pointer, histogram):
    # the mean DAC output of a window in unit weights: +1 for a selected element, -1 for the others
    counts = np.asarray(histogram, dtype=float)
    if counts.shape != (CODES,) or np.any(counts < 0) or counts.sum() <= 0:
        raise ValueError(f"a histogram must hold {CODES} counts that are not negative and not all zero")
    return sum(count * (2 * selected(pointer, code) - 1) for code, count in enumerate(counts)) / counts.sum()


def solve(windows):
    # windows: (input level, pointer, code histogram) for each window. Each mean DAC output
    # plus the integrator's offset equals the input, in full-scale units.
    rows = [np.append(dac_row(pointer, histogram), 1.0) for _, pointer, histogram in windows]
    levels = [level for level, _, _ in windows]
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < ELEMENTS + 1:
        raise ValueError("the windows do not determine seven weights and an offset; two distinct levels are needed")
    solution, *_ = np.linalg.lstsq(matrix, np.array(levels), rcond=None)
    return solution[:ELEMENTS], float(solution[ELEMENTS])


def histograms(codes, windows=ELEMENTS, window=WINDOW):
    codes = np.asarray(codes)
    if codes.size != windows * window:
        raise ValueError(f"{codes.size} codes do not make {windows} windows of {window}")
    return [np.bincount(codes[k * window:(k + 1) * window], minlength=CODES) for k in range(windows)]


# the model run

def element_notes(notes):
    found = [note for note in notes if note.startswith("ru1 to ru")]
    if len(found) != 1:
        raise ValueError("the parameter file does not say which seeded DAC element runs gave its units")
    return found[0]


def true_weights(values):
    # an element carries reference / ru against the input's full scale / rin, and the two are equal
    return np.array([values["rin"] / values[f"ru{k}"] for k in range(1, ELEMENTS + 1)])


def run_level(parameters, level, window=WINDOW, settling=SETTLING_CLOCKS, seed=SEED):
    # test_mode rises after the settling clocks, so the codes from there on hold the seven windows
    run = model_run.run(parameters, settling + ELEMENTS * window, dc=level, seed=seed, reset_clocks=RESET_CLOCKS,
                        test_mode=1, test_mode_clock=RESET_CLOCKS + settling)
    return histograms(run.codes[settling:], ELEMENTS, window), run.cpu_seconds


def relative(weights):
    return np.asarray(weights) / np.mean(weights)


def report(values, found, windows, cpu, parameters, elements, path):
    true = relative(true_weights(values))
    recovered = relative(found[0])
    errors = 100 * (recovered - true) / true
    passed = bool(np.all(np.abs(errors) <= BOUND_PCT))
    gain = np.mean(found[0]) / np.mean(true_weights(values)) - 1

    rows = [[k, f"{values[f'ru{k}']:.2f}", f"{true[k - 1]:.7f}", f"{recovered[k - 1]:.7f}", f"{errors[k - 1]:+.5f}",
             "pass" if abs(errors[k - 1]) <= BOUND_PCT else "miss"] for k in range(1, ELEMENTS + 1)]
    window_rows = [[f"{level:+.2f}", pointer, *map(int, histogram),
                    f"{np.dot(np.arange(CODES), histogram) / np.sum(histogram):.6f}"]
                   for level, pointer, histogram in windows]
    text = [
        results.generated(f"{COMMAND} (python/nitdsm/testmode.py)"),
        "Unit weights in test mode\n=========================\n\n",
        f"The figures come from the real-number model of the loop and logic with the {CORNER} parameter file "
        f"{parameters}, "
        f"made by the block runs of the model bench (make model-parameters). They were made with ``{COMMAND}``. "
        f"The seven DAC units ru1 to ru7 of that file are those of seven element runs of the DAC on the schematic "
        f"with the kit's mismatch (python/nitdsm/blocks.py, run_element, in the folders blocks/element1 to "
        f"blocks/element7 of the model bench's run at the {CORNER} corner). The file says: {elements}. "
        f"The model ran at each of two DC inputs, {LEVELS[0]:+g} and {LEVELS[1]:+g} of full scale, "
        f"with the first integrator's noise of the file drawn with seed {SEED} and {model_run.SUBSTEPS} steps a clock. "
        f"After {RESET_CLOCKS} clocks in reset and {SETTLING_CLOCKS} clocks of normal operation, test_mode rose "
        f"(model settings +test_mode=1 +test_mode_clock={RESET_CLOCKS + SETTLING_CLOCKS}), and the run went on for "
        f"seven windows of the logic's default {WINDOW} clocks. "
        f"The two runs took {cpu:.0f} CPU seconds of the model. Each run was build/model/nitdsm_model with "
        f"+clocks={SETTLING_CLOCKS + ELEMENTS * WINDOW} +reset_clocks={RESET_CLOCKS} "
        f"+substeps={model_run.SUBSTEPS} +seed={SEED} +dc={LEVELS[0]:g} or +dc={LEVELS[1]:g} "
        f"+test_mode=1 +test_mode_clock={RESET_CLOCKS + SETTLING_CLOCKS} and that parameter file, "
        f"and the codes after the first {SETTLING_CLOCKS} were split into the seven windows.\n\n",
        "The code histogram of each window gives its mean DAC output, a known combination of the seven unit "
        "weights, which equals the input. The fourteen equations, with one offset common to both levels, were "
        "solved by least squares (python/nitdsm/testmode.py). A weight is given relative to the mean of the seven, "
        "because the test resolves the units' mismatch. The true weight of a unit is rin / ru of the file.\n\n",
        "Result\n------\n\n",
        results.table(["Unit", "ru (Ohm)", "True weight", "Recovered", "Error (%)", f"Within {BOUND_PCT}%"], rows),
        "\n",
        f"The largest error is {np.max(np.abs(errors)):.5f}%, so the recovery "
        + ("passes" if passed else "misses")
        + f" the bound of {BOUND_PCT}% on every unit. "
        f"The mean recovered weight differs from the mean rin / ru by {100 * gain:+.4f}%, which is a gain "
        f"error that the bound does not judge, and the offset came out at {found[1] * 1e6:+.2f} ppm of full scale.\n\n",
        "Window histograms\n-----------------\n\n",
        results.table(["Level", "Pointer", *(f"code {c}" for c in range(CODES)), "Mean code"], window_rows),
    ]
    Path(path).write_text("".join(text))
    return passed, errors


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.testmode")
    parser.add_argument("--parameters", type=Path, default=results.PARAMETERS / f"{CORNER}.txt",
                        help=f"parameter file (default build/model/parameters/{CORNER}.txt)")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--scratch", type=Path, default=model_run.ROOT / "build" / "test_mode")
    options = parser.parse_args(arguments)

    options.scratch.mkdir(parents=True, exist_ok=True)
    try:
        if not options.parameters.is_file():
            raise model_run.ModelError(f"no parameter file {options.parameters}; run make model-parameters")
        values = model_run.read_parameters(options.parameters)
        elements = element_notes(model_run.read_notes(options.parameters))
        if len({values[f"ru{k}"] for k in range(1, ELEMENTS + 1)}) < ELEMENTS:
            raise ValueError(f"{options.parameters} does not hold seven distinct DAC units")
        windows = []
        cpu = 0.0
        for level in LEVELS:
            found, seconds = run_level(options.parameters, level)
            cpu += seconds
            windows += [(level, pointer, histogram) for pointer, histogram in enumerate(found)]
            print(f"level {level:+g}: mean codes "
                  + " ".join(f"{np.dot(np.arange(CODES), h) / h.sum():.5f}" for h in found)
                  + f", model CPU {seconds:.1f} s", flush=True)
        solution = solve(windows)
    except (model_run.ModelError, ValueError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    try:
        shown = options.parameters.resolve().relative_to(model_run.ROOT)
    except ValueError:
        shown = options.parameters
    passed, errors = report(values, solution, windows, cpu, shown, elements, options.report)
    print("errors (%): " + " ".join(f"{error:+.5f}" for error in errors))
    print(f"{'pass' if passed else 'miss'}: largest error {np.max(np.abs(errors)):.5f}% against {BOUND_PCT}%; "
          f"wrote {options.report}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
