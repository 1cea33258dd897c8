# nitdsm

nitdsm is a second-order continuous-time delta-sigma ADC for IHP SG13G2 (sg13_lv devices). It digitizes a 24 kHz band at a 3.072 MHz clock (OSR 64) with a 3-bit flash quantizer and a seven-element resistive DAC, from a 1.08 to 1.32 V supply over -40 to 125 C. The references Vrefp = 0.7 V and Vrefn = 0.1 V and the clock come from outside, so full scale is ±0.6 V differential around 0.4 V.

The loop filter is CIFF. An active-RC first integrator with rppd input and DAC resistors and cap_cmim capacitors feeds a second integrator and a summing amplifier. Excess loop delay is compensated by the feed-in capacitor Cx from the first integrator's output into the summing node, so no second DAC is needed. The opamps are two-stage Miller designs with a class-AB output and continuous-time common-mode feedback on both stages (PMOS input pair in the first integrator, NMOS pair in the others). The quantizer is seven capacitively coupled latch comparators with a two-step reset (X shorted to Y, then X, Y and the latch tails set to a replica-biased mid-rail level) and a C2MOS hold, fed from an rppd ladder, with no preamplifier. The first integrator is drawn in Magic, and the modulator's benches simulate its extracted netlist. The logic (ones count, data-weighted averaging and the test mode) is synthesisable SystemVerilog and runs beside the transistors in ngspice through d_cosim and Verilator.

## Block diagram

```
 inp/inm ─Rin─┬────────┐ x1       ┌─R2──┐ x2        ┌─Rff1─┐
              │ INT1   ├────┬─────┤INT2 ├────┬─Rff2─┤ SUM  ├── y ──> 7 comparators ──> therm[6:0]
 DAC units ─Ru┤ ota_p  │    │     │ota_n│    │ (x)  │ ota_n│        ladder taps,         │
 (7 pairs)    │ C1     │    └─Cx──┴─────┴────┼─────>│ Rf   │        clockgen phases      │
              └────────┘                     │      └──────┘                             v
        ^                                                                    logic (d_cosim)
        └──────────── dac_switch x 7 <──────────── sel[6:0] <──────────────  ones count, DWA
                                                                             └─> code[2:0]
 bias (constant gm on rppd) ─> ibias1..3 ;  vcm (rppd divider) ─> VCMO
```

## Results

The figures below come from one run of `bash .ci/run` in a clean clone of commit ec23397 with an empty HOME, which ran `signoff run` on signoff/integrator1.toml and signoff/nitdsm.toml. integrator1 is simulated as its extracted layout, Magic's netlist with the parallel fingers of each device merged (`make extracted`), and every other block as its schematic. The limits are the specification's, and the rows of the project's own are marked. Rows that are not met, and parts not built yet, are listed in signoff/pending.

| Row | Bench | Limit | typical | slow | fast | Netlist |
|---|---|---|---|---|---|---|
| int1_pm | int1_loop | ≥ 60 deg | 69.6 | 69.8 | 70.1 | integrator1 extracted |
| int1_pm_cm | int1_loop | ≥ 45 deg | 57.9 | 60.0 | 50.6 | integrator1 extracted |
| int1_out_sat (own) | int1_loop | ≥ 0 mV | 222 | 196 | 232 | integrator1 extracted |
| int1_noise (125 C, an estimate from .noise) | int1_noise | ≤ 25 uV | 15.9 | 16.7 | 15.0 | integrator1 extracted |
| int2_pm | int2_loop | ≥ 45 deg | 79.5 | 87.3 | 71.3 | schematic |
| int2_pm_cm | int2_loop | ≥ 45 deg | 76.6 | 78.6 | 76.1 | schematic |
| int2 pair, tail, output margins (own) | int2_loop | ≥ 0 mV | 314, 243, 319 | 252, 163, 287 | 384, 308, 339 | schematic |
| summer_pm | summer_loop | ≥ 45 deg | 67.8 | 74.1 | 59.8 | schematic |
| summer_pm_cm | summer_loop | ≥ 45 deg | 63.8 | 69.2 | 58.8 | schematic |
| summer pair, tail, output margins (own) | summer_loop | ≥ 0 mV | 307, 211, 84.6 | 246, 140, 52.8 | 375, 254, 102 | schematic |
| summer_cx_residual (own) | summer_loop | ≤ 1 % | 0.26 | 0.13 | 0.04 | schematic |
| offset_sigma (30 seeded samples) | comparator_offset | ≤ 18 mV | 4.96 | 5.49 | 5.28 | schematic |
| plate_gain, every sample | comparator_offset | 0.6 to 1.4 | 0.91 to 0.92 | 1.00 to 1.11 | 0.88 to 0.92 | schematic |
| hysteresis, every sample | comparator_offset | ±5 mV | -0.25 to 0.75 | -0.25 to 2.25 | -0.25 to 0.25 | schematic |
| quantizer_levels (own, wrong levels) | quantizer_levels | 0 | 0 | 0 | 0 | schematic |
| latch_overshoot (own) | quantizer_levels | ≤ 50 mV | 12.6 | 12.2 | 9.8 | schematic |
| hold_margin (own) | quantizer_levels | ≥ 300 mV | 600 | 540 | 660 | schematic |
| vmid_level (own) | quantizer_levels | 300 to 600 mV | 418 | 426 | 412 | schematic |
| tracking_droop (own) | quantizer_levels | ≤ 5 mV | 1.12 | 0.08 | 1.98 | schematic |
| bias_startup | bias_startup | ≤ 20 us | 6.5 | 7.1 | 6.1 | schematic |
| mean_code (+FS/2, clocks 65 to 320) | modulator_dc | ±1.5 %FS | 0.00 | void, the run stopped at 76.1 us (open) | -0.06 | integrator1 extracted |
| function_typical (-FS/2) | modulator_dc | ±1.5 %FS | 0.00 | | | integrator1 extracted |
| supply (1.2 V, 27 C) | modulator_dc | ≤ 250 uA | 112.8 | | | integrator1 extracted |
| model_agreement | modulator_dc | ±0.5 %FS | 0.056 | void, the transistor run stopped (open) | 0.112 | model against integrator1 extracted |
| sndr_peak (largest of seven levels from -12 to 0 dBFS) | model | ≥ 78 dB | 87.2 at -1 dBFS | 84.3 at -1 dBFS | 87.1 at -1 dBFS | model |
| model_sqnr (own, -2 dBFS without noise) | model | ≥ 86 dB | 87.4 | 83.8 (open) | 91.3 | model |
| sndr_peak_stretch (printed only) | model | ≥ 84 dB | 87.2 | 84.3 | 87.1 | model |
| dynamic_range_stretch (SNDR at -60 dBFS plus 60 dB, printed only) | model | ≥ 86 dB | 88.7 | 82.0 | 83.6 | model |

The model takes its parameters from block runs at the corner (python/nitdsm/blocks.py), on the extracted integrator1 and every other block's schematic. Each SNDR is a coherent tone of 2^14 clocks with a Hann window, with the first integrator's noise from .noise at the corner added as a seeded white source. modulator_dc runs the same model without its noise source beside each transistor run. At the typical corner the model reads a mean code of 5.2539 at +FS/2 against the transistors' 5.2500, and a code spread of 0.435 against 0.433. At the fast corner the transistors read 5.2461 (-0.06 %FS) with a code spread of 0.604 against the model's 0.502, inside the 0.3 that the check allows. The supplies drew 112.8 uA at +FS/2.

The logic rows hold their own corners and run once.

| Row | Bench | Limit | Result | Source |
|---|---|---|---|---|
| logic_bench | logic_bench | 0 failures | 0 | RTL in Verilator |
| logic_bench_checked | logic_bench | ≥ 1000 checks | 4,435,398 | the same run |
| logic_reset | logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| logic_setup | logic_flow | ≥ 0 ns | 2.155 | routed logic, slow and fast Liberty with a 5% derate |
| logic_hold | logic_flow | ≥ 0 ns | 0.189 | the same run |
| logic_route | logic_flow | 0 violations | 0 | the same run |

Every bench runs with reltol 1e-4, the gear method and 1 aF from each node to ground (cshunt). Without that capacitance ngspice's Newton iteration could fail at every time step where a delay ramp of the clock generator crosses its receiver. The comparator benches also take a largest time step of 1 ns. The slow-corner modulator run goes to 76.1 us, where it stops at the end of the comparators' reset on the truncation error, so mean_code is void at that corner. Looser truncation settings make every run cheaper and stop some whole run earlier (doc/failures.rst). The drawn integrator1 passes `signoff run signoff/integrator1.toml` (zero DRC errors, an LVS match, int1_pm 69.6, 69.8 and 70.1 deg extracted, and both planted faults caught).

The CI run took 97 minutes of wall time and 426 CPU minutes on 8 cores, against 30 minutes and 120 CPU minutes. The spec phase took 89 minutes and the planted faults 6.4. Each modulator_dc transistor run at the typical and fast corners took 80 to 83 CPU minutes on one core, with 958 to 983 accepted points a clock after the reset release, against the 10 CPU minutes aimed at. The merged fingers of the drawn opamp took 12% off a 14 us deck run by hand at the typical corner with the same time points (doc/failures.rst). On a 2-core machine the same CPU time would take about 213 minutes, past CI's limit of 120, so the project lands only on a machine with more cores until these runs are made cheaper. The modulator bench's time-out is 110 minutes. These targets stand open in signoff/pending.

## Use

The project needs the machine's EDA image: ngspice 45 with d_cosim, xschem, Verilator 5, Icarus Verilog, Magic, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD with Yosys and the OpenROAD flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.

Set-up, and the main job (the whole modulator on transistors at the typical corner, DC input at +FS/2):

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && export PATH=$PWD/.venv/bin:$PATH
    make modulator

The tests (pytest, then `signoff run` on each configuration in signoff/, then the open items):

    make check

`bash .ci/run` does both set-up and tests in a fresh clone.

| Target | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into build/xschem |
| `make logic` | builds the logic into build/logic/nitdsm_cosim.so with Verilator (ngspice vlnggen) |
| `make layout` | draws integrator1 with Magic into build/layout/integrator1.gds |
| `make extracted` | extracts integrator1 with `signoff extract` and merges its parallel fingers (python/nitdsm/extracted.py) into build/extracted/integrator1_merged.spice, the netlist that the modulator's benches simulate |
| `make layout-png` | draws doc/integrator1_layout.png from that GDS |
| `make loop` | runs the loop-filter script, which rewrites spice/loop_values.spice |
| `make test` | the pytest tests |
| `make modulator` | modulator_dc at the typical corner |
| `make check` | tests, sign-off and the open items |
| `make crossings` | each block's shortest bench at the corners where the ranges cross (benches/crossings.toml), outside CI |
| `make model` | builds the real-number model and its pulse bench with Verilator into build/model |
| `make logic-bench` | the self-checking logic bench in Verilator (about 10 CPU seconds) |
| `make logic-reset` | the reset test of the logic in Icarus Verilog (under 1 CPU second) |
| `make model-parameters` | the model's block runs at the three corners, into build/model/parameters (the block runs of a corner side by side, one corner after another; a typical-corner model bench took about 5 minutes on a loaded machine) |
| `make sweep` | SNDR against input level from -100 to 0 dBFS from the model at each corner, into doc/sweep.rst and doc/sndr_level.png |
| `make spectrum` | a 2^16-point spectrum at -1 dBFS from the model at each corner, and the NTF, into doc/spectrum.rst, doc/spectrum.png and doc/ntf.png |
| `make test-mode` | the unit-weight procedure of the datasheet on the model with seeded units, into doc/test_mode.rst |
| `make logic-flow` | the logic through the stock OpenROAD flow of ihp-sg13g2 (flow/logic_flow.sh) into build/logic_flow, with its slacks and router violations (about 85 CPU seconds) |

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells with symbols: ota_p, ota_n, comparator, ladder, dac_switch, clockgen, bias, vcm |
| spice/ | the levels above: integrator1, integrator2, summer, quantizer, dac, modulator, and the generated loop_values.spice |
| layout/ | the Magic script that draws integrator1, the marker-layer step and the picture script |
| rtl/ | the logic and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the loop, its bench top and its pulse bench |
| flow/ | the OpenROAD configuration, constraints and flow script of the logic |
| python/nitdsm/ | the loop-filter script, the block runs and runner of the model, the sweeps and the measurement code |
| benches/ | ngspice decks of the block benches, the logic bench and reset test, and the crossing corners |
| signoff/ | the sign-off configurations (nitdsm, and integrator1 for the drawn block), their locked limits and the open items |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design failures, the corner crossings, and the generated records of the sweep, the spectrum and the test mode |

## Packages

The Python tools run in a virtual environment with numpy, scipy, control, matplotlib and pytest at the versions in requirements.txt, all from PyPI.
