import os
import resource
import sys
from pathlib import Path

from nitdsm import blocks, model_run, spectrum
from nitdsm.smallsignal import MeasurementError

RECORD = 2**14
CYCLES = 21
LEVELS_DBFS = (-12.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0)
DR_LEVEL_DBFS = -60.0
SQNR_LEVEL_DBFS = -2.0


def required(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


def tone(parameters, level_db, seed, folder):
    run = model_run.run(parameters, RECORD, amplitude=10 ** (level_db / 20), cycles=CYCLES, seed=seed, folder=folder)
    return spectrum.code_sndr(run.codes, CYCLES).sndr_db, run.cpu_seconds


def peak(sndr):
    # the level with the largest SNDR, and that SNDR
    if not sndr:
        raise ValueError("no SNDR to take a peak of")
    level = max(sndr, key=lambda key: sndr[key])
    return level, sndr[level]


def main():
    folder = Path(required("SIGNOFF_DIR"))
    corner = required("SIGNOFF_CORNER")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        values, drawn = blocks.corner_parameters(required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"),
                                                 folder / "blocks", corner, seed)
    except (MeasurementError, ValueError) as error:
        raise SystemExit(f"model: block runs at {corner}: {error}") from None
    notes = blocks.seed_notes(drawn)
    parameters = model_run.write_parameters(folder / "parameters.txt", values, notes)
    noiseless = model_run.write_parameters(folder / "parameters_noiseless.txt", values | {"noise_density": 0.0}, notes)

    cpu = 0.0
    sndr = {}
    try:
        for level in LEVELS_DBFS + (DR_LEVEL_DBFS,):
            sndr[level], seconds = tone(parameters, level, seed, folder / f"tone{level:+.0f}")
            cpu += seconds
        sqnr, seconds = tone(noiseless, SQNR_LEVEL_DBFS, seed, folder / "noiseless")
        cpu += seconds
    except (model_run.ModelError, ValueError) as error:
        raise SystemExit(f"model: {error}") from None

    for note in notes:
        print(f"parameter file: {note}")
    for name, value in values.items():
        print(f"parameter {name} {value:.6g}")
    for level in LEVELS_DBFS:
        print(f"sndr at {level:+.0f} dBFS: {sndr[level]:.2f} dB")
    level, best = peak({level: sndr[level] for level in LEVELS_DBFS})
    print(f"sndr_peak_db = {best:.3f}")
    print(f"peak_level_dbfs = {level:.1f}")
    # dynamic range: the SNDR of a small tone, less its level
    print(f"dr_db = {sndr[DR_LEVEL_DBFS] - DR_LEVEL_DBFS:.3f}")
    print(f"sqnr_m2dbfs_db = {sqnr:.3f}")
    print(f"model_cpu_s = {cpu:.1f}")
    # the block runs' and the model's processes, and this one
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    sys.exit(main())
