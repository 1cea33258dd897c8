import argparse
import math
import sys
from pathlib import Path

import numpy as np

from nitdsm import loopfilter, model_run, results, spectrum

RECORD = 2**16
CYCLES = 83
LEVEL_DBFS = -1
SETTLING_CLOCKS = 1024
SEED = 1
NTF_POINTS = 2048
NEIGHBOURS = 16
COMMAND = "make spectrum"
TABLE = results.DOC / "spectrum.rst"
SPECTRUM_PLOT = results.DOC / "spectrum.png"
NTF_PLOT = results.DOC / "ntf.png"


def long_tone(parameters):
    run = model_run.run(parameters, RECORD, amplitude=10 ** (LEVEL_DBFS / 20), cycles=CYCLES, seed=SEED,
                        reset_clocks=SETTLING_CLOCKS)
    record = spectrum.levels(run.codes)
    figures = spectrum.sndr(record, CYCLES)
    harmonics = spectrum.harmonics(record, CYCLES)
    largest = max(harmonics, key=harmonics.get)
    return {"record": record, "figures": figures, "order": largest, "harmonic_dbc": harmonics[largest],
            "noise_dbc": local_noise(record, largest * CYCLES), "cpu_seconds": run.cpu_seconds}


def local_noise(record, centre):
    # the noise that a harmonic's bins would hold without it, from the bins on either side, against the tone
    power = spectrum.power_spectrum(record)
    width = 2 * spectrum.LOBE + 1
    offsets = np.arange(-NEIGHBOURS, NEIGHBOURS + 1)
    side = centre + offsets[np.abs(offsets) > spectrum.LOBE]
    tone = float(np.sum(power[CYCLES - spectrum.LOBE:CYCLES + spectrum.LOBE + 1]))
    return 10 * math.log10(width * float(np.mean(power[side])) / tone)


def ordinal(order):
    return {2: "2nd", 3: "3rd"}.get(order, f"{order}th")


def write_table(found, missing, ntf, folder, path=TABLE):
    rows = [[corner, f"{item['figures'].sndr_db:.1f}", f"{item['figures'].signal_dbfs:.2f}",
             ordinal(item["order"]), f"{item['harmonic_dbc']:.1f}", f"{item['noise_dbc']:.1f}",
             f"{item['cpu_seconds']:.1f}"]
            for corner, item in found.items()]
    rows += [[corner, *["none"] * 6] for corner in missing]
    orders = sorted(spectrum.harmonics(next(iter(found.values()))["record"], CYCLES))
    text = [
        results.generated(f"{COMMAND} (python/nitdsm/long_spectrum.py)"),
        "Long spectrum\n=============\n\n",
        f"The figures come from {results.source(folder)}. They were made with ``{COMMAND}``. "
        f"Each record holds {RECORD} codes of a {LEVEL_DBFS} dBFS tone of {CYCLES} cycles "
        f"({CYCLES * spectrum.CLOCK / RECORD:.1f} Hz), which follows {SETTLING_CLOCKS} clocks of settling in reset, "
        f"with the first integrator's noise of the parameter file drawn with seed {SEED}. "
        "The SNDR is taken from 20 Hz to 24 kHz under a Hann window. "
        f"The harmonics inside the band are orders {orders[0]} to {orders[-1]}, each taken over its three bins "
        "against the tone's, so a harmonic under the noise reads as the noise in those bins. "
        f"The noise beside the largest is the mean of the {2 * (NEIGHBOURS - spectrum.LOBE)} bins around it, "
        "over as many bins, against the tone.\n\n",
        results.table(["Corner", "SNDR (dB)", "Signal (dBFS)", "Largest harmonic", "Its level (dBc)",
                       "Noise beside it (dBc)", "Model CPU (s)"], rows),
        "\n",
        f"doc/spectrum.png shows the spectrum at {ntf['corner']}. doc/ntf.png shows the NTF magnitude of the "
        f"loop-filter script with the opamps of the {ntf['corner']} corner beside the model's, which is computed "
        f"from the pulse response of the model's loop (nitdsm_pulse) with the {ntf['corner']} parameter file. "
        f"H_inf is {ntf['script_h_inf']:.2f} in the script and {ntf['model_h_inf']:.2f} in the model, and the "
        f"largest in-band gain is {ntf['script_inband_db']:.1f} dB and {ntf['model_inband_db']:.1f} dB. "
        "The script's curve is drawn with its own values at that corner (spice/loop_values.spice and the opamps "
        "it holds for the corner), and the model's with the block runs' values, so the two differ where the block "
        "runs differ from the script.\n",
    ]
    if missing:
        text += ["\nCorners without a spectrum\n--------------------------\n\n",
                 "\n".join(f"- {reason}" for reason in missing.values()), "\n"]
    Path(path).write_text("".join(text))
    return path


def write_spectrum_plot(record, corner, path=SPECTRUM_PLOT):
    power = spectrum.power_spectrum(record)
    frequency = np.arange(power.size) * spectrum.CLOCK / record.size
    shown = frequency >= 100
    fig, axes = results.figure()
    axes.semilogx(frequency[shown], 10 * np.log10(power[shown] / spectrum.FULL_SCALE_POWER + 1e-30),
                  linewidth=0.4, color="tab:blue")
    axes.axvline(spectrum.BAND[1], color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlim(100, spectrum.CLOCK / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power in a bin (dBFS)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.set_title(f"{LEVEL_DBFS} dBFS tone, {RECORD} points, Hann window, model at {corner}", fontsize=9)
    return results.save(fig, path)


def script_ntf(corner, omega):
    conditions = loopfilter.Conditions(rc=loopfilter.corner_rc(corner))
    loop = loopfilter.build(loopfilter.read_include(), loopfilter.measured_opamps(corner), conditions)
    system = loopfilter.ntf_system(loop)
    a, b, c = np.asarray(system.A), np.asarray(system.B)[:, 0], np.asarray(system.C)[0]
    identity = np.eye(a.shape[0])
    return np.abs([1 + c @ np.linalg.solve(np.exp(1j * w) * identity - a, b) for w in omega])


def model_ntf_impulse(parameters):
    values = model_run.read_parameters(parameters)
    impulse = model_run.ntf_from_pulse(model_run.pulse_response(parameters),
                                       [values[f"threshold{k}"] for k in range(1, model_run.ELEMENTS + 1)])
    if not math.isfinite(model_run.impulse_figures(impulse)["h_inf"]):
        raise ValueError(f"the model's NTF impulse with {parameters} has not died away in {impulse.size} clocks")
    return impulse


def write_ntf_plot(corner, parameters, path=NTF_PLOT):
    frequency = np.geomspace(100, spectrum.CLOCK / 2, NTF_POINTS)
    omega = 2 * math.pi * frequency / spectrum.CLOCK
    script = script_ntf(corner, omega)
    impulse = model_ntf_impulse(parameters)
    model = np.abs(np.exp(-1j * np.outer(omega, np.arange(impulse.size))) @ impulse)
    fig, axes = results.figure()
    axes.semilogx(frequency, 20 * np.log10(script), linewidth=1.2, label="loop-filter script")
    axes.semilogx(frequency, 20 * np.log10(model), "--", linewidth=1, label="model, pulse response")
    axes.axvline(spectrum.BAND[1], color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|NTF| (dB)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower right", frameon=False)
    axes.set_title(f"NTF magnitude at {corner}", fontsize=9)
    results.save(fig, path)
    conditions = loopfilter.Conditions(rc=loopfilter.corner_rc(corner))
    figures = loopfilter.ntf_figures(loopfilter.build(loopfilter.read_include(), loopfilter.measured_opamps(corner),
                                                      conditions))
    own = model_run.impulse_figures(impulse)
    return {"corner": corner, "script_h_inf": figures["h_inf"], "script_inband_db": figures["inband_db"],
            "model_h_inf": own["h_inf"], "model_inband_db": own["inband_db"]}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nitdsm.long_spectrum")
    parser.add_argument("--parameters", type=Path, default=results.PARAMETERS,
                        help="folder of CORNER.txt parameter files (default build/model/parameters)")
    parser.add_argument("--corners", default=",".join(results.CORNERS))
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--spectrum-plot", type=Path, default=SPECTRUM_PLOT)
    parser.add_argument("--ntf-plot", type=Path, default=NTF_PLOT)
    options = parser.parse_args(arguments)

    corners = options.corners.split(",")
    found = {}
    missing = {}
    try:
        for corner in corners:
            try:
                parameters = results.parameter_file(corner, options.parameters)
            except results.MissingCorner as error:
                missing[corner] = str(error)
                print(f"{corner}: {error}", flush=True)
                continue
            found[corner] = long_tone(parameters)
            item = found[corner]
            print(f"{corner}: SNDR {item['figures'].sndr_db:.2f} dB, signal {item['figures'].signal_dbfs:.2f} dBFS, "
                  f"largest harmonic {ordinal(item['order'])} at {item['harmonic_dbc']:.1f} dBc "
                  f"(noise beside it {item['noise_dbc']:.1f} dBc), "
                  f"model CPU {item['cpu_seconds']:.1f} s", flush=True)
        if not found:
            raise model_run.ModelError("no corner has parameters from the block runs")
        shown = "typical" if "typical" in found else next(iter(found))
        write_spectrum_plot(found[shown]["record"], shown, options.spectrum_plot)
        ntf = write_ntf_plot(shown, results.parameter_file(shown, options.parameters), options.ntf_plot)
        write_table(found, missing, ntf, options.parameters, options.table)
    except (model_run.ModelError, ValueError) as error:
        print(f"long_spectrum: {error}", file=sys.stderr)
        return 1
    print(f"{shown} NTF: H_inf {ntf['script_h_inf']:.3f} in the script, {ntf['model_h_inf']:.3f} in the model")
    print(f"wrote {options.table}, {options.spectrum_plot} and {options.ntf_plot}")
    if missing:
        print(f"long_spectrum: no parameters at {', '.join(missing)}; listed in {options.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
