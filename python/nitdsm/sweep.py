import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nitdsm import model_run, results, spectrum

RECORD = 2**14
CYCLES = 21
SETTLING_CLOCKS = 1024
SEED = 1
LEVELS_DBFS = tuple(range(-100, -10, 5)) + tuple(range(-10, 1))
DR_LEVEL_DBFS = -60
SQNR_LEVEL_DBFS = -2
# The line is fitted where the noise sets the SNDR. Below -80 dBFS the noise in the
# tone's own bins adds to the tone, and above -30 dBFS distortion can bend the line.
FIT_DBFS = (-80, -30)
COMMAND = "make sweep"
TABLE = results.DOC / "sweep.rst"
PLOT = results.DOC / "sndr_level.png"


@dataclass
class Corner:
    name: str
    noise_density: float
    sndr: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    sqnr: float = math.nan
    cpu_seconds: float = 0.0
    missing: str = ""

    @property
    def measured(self):
        return [level for level in LEVELS_DBFS if level in self.sndr]

    def peak(self):
        level = max(self.measured, key=lambda level: self.sndr[level])
        return self.sndr[level], level

    def dynamic_range(self):
        # the SNDR of a small tone, less its level, as the model bench prints it
        return self.sndr[DR_LEVEL_DBFS] - DR_LEVEL_DBFS

    def crossing(self):
        # the level where the line fitted to SNDR against level crosses 0 dB
        levels = [level for level in self.measured if FIT_DBFS[0] <= level <= FIT_DBFS[1]]
        if len(levels) < 2:
            return math.nan, math.nan
        slope, offset = np.polyfit(levels, [self.sndr[level] for level in levels], 1)
        return -offset / slope, slope


def tone(parameters, level_db, record=RECORD, cycles=CYCLES, seed=SEED, settling=SETTLING_CLOCKS):
    run = model_run.run(parameters, record, amplitude=10 ** (level_db / 20), cycles=cycles, seed=seed,
                        reset_clocks=settling)
    return run.codes, run.cpu_seconds


def sweep_corner(corner, folder, scratch):
    try:
        parameters = results.parameter_file(corner, folder)
    except results.MissingCorner as error:
        print(f"{corner}: {error}", flush=True)
        return Corner(corner, math.nan, missing=str(error))
    values = model_run.read_parameters(parameters)
    result = Corner(corner, values["noise_density"])
    for level in LEVELS_DBFS:
        try:
            codes, seconds = tone(parameters, level)
            result.sndr[level] = spectrum.code_sndr(codes, CYCLES).sndr_db
            result.cpu_seconds += seconds
        except (model_run.ModelError, ValueError) as error:
            result.failures[level] = str(error)
        print(f"{corner} {level:+4d} dBFS: " + (f"SNDR {result.sndr[level]:.2f} dB" if level in result.sndr
                                                 else f"failed, {result.failures[level]}"), flush=True)

    noiseless = model_run.write_parameters(Path(scratch) / f"{corner}_noiseless.txt", values | {"noise_density": 0.0})
    try:
        codes, seconds = tone(noiseless, SQNR_LEVEL_DBFS)
        result.sqnr = spectrum.code_sndr(codes, CYCLES).sndr_db
        result.cpu_seconds += seconds
    except (model_run.ModelError, ValueError) as error:
        result.failures["sqnr"] = str(error)
    print(f"{corner} SQNR at {SQNR_LEVEL_DBFS} dBFS without noise: {result.sqnr:.2f} dB", flush=True)
    return result


def number(value, digits=1):
    return "none" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def summary(corners):
    rows = []
    for corner in corners:
        if corner.missing:
            rows.append([corner.name, *["none"] * 8])
            continue
        peak, at = corner.peak() if corner.measured else (math.nan, None)
        dynamic = corner.dynamic_range() if DR_LEVEL_DBFS in corner.sndr else math.nan
        crossing, slope = corner.crossing()
        rows.append([corner.name, number(peak), "" if at is None else f"{at:+d}", number(dynamic),
                     number(-crossing), number(slope, 3), number(corner.sqnr),
                     f"{corner.noise_density * 1e9:.1f}", f"{corner.cpu_seconds:.0f}"])
    return results.table(["Corner", "Peak SNDR (dB)", "at (dBFS)", "DR (dB)", "DR from line (dB)", "Line slope",
                          "SQNR at -2 dBFS (dB)", "Noise (nV/rtHz)", "Model CPU (s)"], rows)


def checks(corners):
    rows = []
    figures = {"model.sndr_peak_db": lambda corner: corner.peak()[0],
               "model.dr_db": lambda corner: corner.dynamic_range(),
               "model.sqnr_m2dbfs_db": lambda corner: corner.sqnr}
    for figure, read in figures.items():
        for row in results.bounds(figure):
            cells = []
            for corner in corners:
                try:
                    value = read(corner)
                except (KeyError, ValueError):
                    value = math.nan
                if corner.missing:
                    cells.append("none, missed")
                    continue
                verdict = "met" if math.isfinite(value) and results.meets(row, value) else "missed"
                cells.append(f"{number(value)}, {verdict}")
            rows.append([row["name"] + (" (stretch)" if row.get("stretch") else ""), results.bound_text(row), *cells])
    return results.table(["Row", "Bound", *(corner.name for corner in corners)], rows)


def level_table(corners):
    rows = []
    for level in LEVELS_DBFS:
        rows.append([f"{level:+d}", *(number(corner.sndr.get(level), 2) for corner in corners)])
    return results.table(["Level (dBFS)", *(f"{corner.name} SNDR (dB)" for corner in corners)], rows)


def write_table(corners, folder=results.PARAMETERS, path=TABLE):
    failures = [f"- {corner.missing}" for corner in corners if corner.missing]
    failures += [f"- {corner.name}, {level if level == 'sqnr' else f'{level:+d} dBFS'}: {text}"
                 for corner in corners for level, text in corner.failures.items()]
    text = [
        results.generated(f"{COMMAND} (python/nitdsm/sweep.py)"),
        "SNDR against input level\n========================\n\n",
        f"The figures come from {results.source(folder)}. "
        f"They were made with ``{COMMAND}``. "
        f"Each point is a coherent tone of {CYCLES} cycles ({CYCLES * spectrum.CLOCK / RECORD:.1f} Hz) "
        f"in a record of {RECORD} codes, which follows {SETTLING_CLOCKS} clocks of settling in reset. "
        "The first integrator's input noise is the density of the parameter file, "
        f"drawn with seed {SEED}, and the SNDR is taken from 20 Hz to 24 kHz under a Hann window. "
        f"The model runs {model_run.SUBSTEPS} steps a clock.\n\n",
        "Summary\n-------\n\n",
        f"DR is the SNDR at {DR_LEVEL_DBFS} dBFS plus {-DR_LEVEL_DBFS} dB, as the model bench gives it. "
        f"DR from line is the level, with its sign changed, where the straight line fitted to the SNDR "
        f"from {FIT_DBFS[0]} to {FIT_DBFS[1]} dBFS crosses 0 dB. "
        f"The SQNR is taken at {SQNR_LEVEL_DBFS} dBFS with the noise density set to zero.\n\n",
        summary(corners), "\n",
        "The rows of the specification and the project's own rows on these figures read as follows.\n\n",
        checks(corners), "\n",
        "SNDR at each level\n------------------\n\n",
        level_table(corners), "\n",
    ]
    if failures:
        text += ["Runs that gave no figure\n------------------------\n\n",
                 "A figure given as none comes from a corner or run listed here.\n\n", "\n".join(failures), "\n"]
    Path(path).write_text("".join(text))
    return path


def write_plot(corners, path=PLOT):
    fig, axes = results.figure()
    for corner, style in zip(corners, ("-o", "--s", ":^")):
        levels = corner.measured
        if not levels:
            continue
        axes.plot(levels, [corner.sndr[level] for level in levels], style, markersize=3, linewidth=1,
                  label=corner.name)
    axes.axhline(0, color="0.6", linewidth=0.5)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 24 kHz (dB)")
    axes.set_xlim(LEVELS_DBFS[0], LEVELS_DBFS[-1])
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", frameon=False)
    axes.set_title("SNDR of the model against input level", fontsize=9)
    return results.save(fig, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.sweep")
    parser.add_argument("--parameters", type=Path, default=results.PARAMETERS,
                        help="folder of CORNER.txt parameter files (default build/model/parameters)")
    parser.add_argument("--corners", default=",".join(results.CORNERS))
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--scratch", type=Path, default=model_run.ROOT / "build" / "sweep")
    options = parser.parse_args(arguments)

    options.scratch.mkdir(parents=True, exist_ok=True)
    corners = []
    try:
        for corner in options.corners.split(","):
            corners.append(sweep_corner(corner, options.parameters, options.scratch))
    except (model_run.ModelError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        if corner.measured:
            peak, at = corner.peak()
            print(f"{corner.name}: peak SNDR {peak:.2f} dB at {at:+d} dBFS, "
                  f"DR {number(corner.dynamic_range() if DR_LEVEL_DBFS in corner.sndr else math.nan, 2)} dB, "
                  f"SQNR {corner.sqnr:.2f} dB, model CPU {corner.cpu_seconds:.1f} s")
    print(f"wrote {write_table(corners, options.parameters, options.table)} and {write_plot(corners, options.plot)}")
    failed = [corner.name for corner in corners if corner.failures or corner.missing]
    if failed:
        print(f"sweep: runs gave no figure at {', '.join(failed)}; they are listed in {options.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
