import argparse
import sys
from pathlib import Path

import numpy as np

from nitdsm import loopfilter, model_run

# 12 us of reset at 3.072 MHz, as the modulator bench holds it
RESET_CLOCKS = 37
LEVELS = (0.5, -0.5)
# y has settled once it stays within this factor of its peak over the mean-code window
SETTLED_PEAK = 1.2


def settling_clock(y, window=loopfilter.SPREAD_WINDOW):
    first, last = window
    bound = SETTLED_PEAK * np.max(np.abs(y[first - 1:last]))
    outside = np.flatnonzero(np.abs(y[:last]) > bound)
    return int(outside[-1]) + 2 if outside.size else 1


def figures(parameters, vin_fs, reset_clocks=RESET_CLOCKS):
    first, last = loopfilter.SPREAD_WINDOW
    run = model_run.run(parameters, last, dc=vin_fs, reset_clocks=reset_clocks, with_y=True)
    mean = float(np.mean(run.codes[first - 1:last]))
    return {"mean_code": mean, "error_pct": (mean - 3.5 * (1 + vin_fs)) / 7 * 100,
            "settled_clock": settling_clock(run.y), "y_peak_v": float(np.max(np.abs(run.y))),
            "cpu_s": run.cpu_seconds}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.reset_settling")
    parser.add_argument("parameters", type=Path, nargs="+", help="model parameter files")
    parser.add_argument("--reset-clocks", type=int, default=RESET_CLOCKS)
    options = parser.parse_args(arguments)
    first, last = loopfilter.SPREAD_WINDOW
    for path in options.parameters:
        for vin_fs in LEVELS:
            try:
                found = figures(path, vin_fs, options.reset_clocks)
            except (model_run.ModelError, ValueError) as error:
                print(f"reset_settling: {path}: {error}", file=sys.stderr)
                return 1
            print(f"{path} {vin_fs:+} FS after {options.reset_clocks} reset clocks: "
                  f"mean code {found['mean_code']:.4f} over clocks {first} to {last}, "
                  f"error {found['error_pct']:+.3f} %FS, settled at clock {found['settled_clock']}, "
                  f"|y| peak {found['y_peak_v']:.3f} V, model CPU {found['cpu_s']:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
