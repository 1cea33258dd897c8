# nitdsm

nitdsm is a second-order continuous-time delta-sigma ADC for IHP SG13G2 (sg13_lv devices). It digitizes a 24 kHz band at a 3.072 MHz clock (OSR 64) with a 3-bit flash quantizer and a seven-element resistive DAC, from a 1.08 to 1.32 V supply over -40 to 125 C. The references Vrefp = 0.7 V and Vrefn = 0.1 V and the clock come from outside, so full scale is ±0.6 V differential around 0.4 V.

The loop filter is CIFF. An active-RC first integrator with rppd input and DAC resistors and cap_cmim capacitors feeds a second integrator and a summing amplifier. Excess loop delay is compensated by the feed-in capacitor Cx from the first integrator's output into the summing node, so no second DAC is needed. The opamps are two-stage Miller designs with a class-AB output and continuous-time common-mode feedback on both stages (PMOS input pair in the first integrator, NMOS pair in the others). The quantizer is seven capacitively coupled latch comparators fed from an rppd ladder, with no preamplifier. Each latch works on its own nodes, which a switch cuts from the coupling nodes while it regenerates, so the latch swing never reaches a floating plate. A C2MOS stage holds each decision. The comparator phases come from the two edges of the clock through standard cells: the rising edge samples and starts the latch, and the falling edge closes the hold after the logic has registered the code, then resets the latch (its nodes shorted, then every node set to a replica-biased mid-rail level) while the plates sit on their taps. The first integrator is drawn in Magic, and the modulator's benches simulate its extracted netlist. The logic (ones count, data-weighted averaging and the test mode) is synthesisable SystemVerilog and runs beside the transistors in ngspice through d_cosim and Verilator.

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

The figures of the first table come from the clean-clone CI run of commit b73bfaa (`bash .ci/run` with an empty HOME on an 8-core machine). integrator1 is simulated as its extracted layout (Magic's netlist with the parallel fingers of each device merged, `make extracted`), and every other block as its schematic. The limits are the specification's, and the rows of the project's own are marked. A row with samples gives the range over its 30 seeded samples. reset_settling and model_sqnr are not met, and stand in signoff/pending with the parts not built yet.

| Row | Bench | Limit | typical | slow | fast | Netlist |
|---|---|---|---|---|---|---|
| sndr_peak | model | ≥ 78 dB | 86.69 | 83.7 | 86.44 | model, parameters from the block runs at the corner |
| int1_noise | int1_noise | ≤ 25 uV | 15.86 | 16.71 | 15.02 | integrator1 extracted |
| int1_pm | int1_loop | ≥ 60 deg | 69.6 | 69.82 | 70.07 | integrator1 extracted |
| offset_sigma | comparator_offset | ≤ 18 mV | 4.172 | 4.591 | 4.75 | schematic |
| int1_pm_cm | int1_loop | ≥ 45 deg | 57.86 | 59.98 | 50.64 | integrator1 extracted |
| int2_pm | int2_loop | ≥ 45 deg | 79.52 | 87.34 | 71.27 | schematic |
| int2_pm_cm | int2_loop | ≥ 45 deg | 76.56 | 78.6 | 76.1 | schematic |
| summer_pm | summer_loop | ≥ 45 deg | 66.78 | 73.48 | 58.72 | schematic |
| summer_pm_cm | summer_loop | ≥ 45 deg | 63.5 | 68.97 | 58.51 | schematic |
| bias_startup | bias_startup | ≤ 20 us | 0 | 0 | 0 | schematic |
| sndr_peak_stretch (printed only) | model | ≥ 84 dB | 86.69 | 83.7 | 86.44 | model, parameters from the block runs at the corner |
| dynamic_range_stretch (printed only) | model | ≥ 86 dB | 86.13 | 78.23 | 83.95 | model, parameters from the block runs at the corner |
| int1_out_sat (own) | int1_loop | ≥ 0 mV | 222.2 | 195.8 | 232.4 | integrator1 extracted |
| summer_pair_sat (own) | summer_loop | ≥ 0 mV | 307.3 | 245.8 | 374.6 | schematic |
| summer_tail_sat (own) | summer_loop | ≥ 0 mV | 210.6 | 140.3 | 253.8 | schematic |
| summer_out_sat (own) | summer_loop | ≥ 0 mV | 84.58 | 52.79 | 102.4 | schematic |
| summer_cx_residual (own) | summer_loop | ≤ 1 % | 0.3215 | 0.1606 | 0.02425 | schematic |
| int2_pair_sat (own) | int2_loop | ≥ 0 mV | 314.3 | 251.7 | 384.2 | schematic |
| int2_tail_sat (own) | int2_loop | ≥ 0 mV | 243 | 162.8 | 307.7 | schematic |
| int2_out_sat (own) | int2_loop | ≥ 0 mV | 319.4 | 286.8 | 338.9 | schematic |
| quantizer_levels (own) | quantizer_levels | ≤ 0 | 0 | 0 | 0 | schematic |
| latch_overshoot (own) | quantizer_levels | ≤ 50 mV | 30.16 | 32.85 | 23.95 | schematic |
| hold_margin (own) | quantizer_levels | ≥ 300 mV | 600 | 540 | 660 | schematic |
| vmid_level (own) | quantizer_levels | ≥ 300 and ≤ 600 mV | 423.5 | 431.2 | 408.1 | schematic |
| tracking_droop (own) | quantizer_levels | ≤ 5 mV | 0.9064 | 0.0755 | 4.308 | schematic |
| plate_gain (own) | comparator_offset | ≥ 0.6 and ≤ 1.4 | 0.8988 to 0.9056 (30 samples) |  |  | schematic |
| hysteresis (own) | comparator_offset | ≥ -5 and ≤ 5 mV | -0.25 to 0.25 (30 samples) |  |  | schematic |
| model_sqnr (own, -2 dBFS without noise) | model | ≥ 86 dB | 85.34 (open) | 81.14 (open) | 89.04 | model, parameters from the block runs at the corner |
| latch_resolution (own) | comparator_offset | ≥ 0 ns | 160.4 to 160.8 (30 samples) |  |  | schematic |
| reset_settling (own) | quantizer_levels | ≤ 1 mV | 8.825 (open) | 25.76 (open) | 4.418 (open) | schematic |
| hold_after_clock (own) | quantizer_levels | ≥ 0 ns | 0.275 | 0.454 | 0.196 | schematic |
| plate_range (own) | quantizer_levels | ≥ 0 mV | 114.5 | 120.1 | 109.7 | schematic |

The own rows of comparator_offset (plate_gain, hysteresis, latch_resolution) were judged at the typical corner in that run. Their figures in the same run's samples at the slow and fast corners lie inside their limits (plate_gain 0.994 to 1.010 and 0.847 to 0.857, hysteresis -0.25 to 1.25 mV and -0.25 to 0.25 mV, latch_resolution 157.6 to 159.5 ns and 160.8 to 161.2 ns), and the rows now name all three corners. With that change, `signoff sim signoff/nitdsm.toml comparator_offset --corner slow,fast --samples 30` judged all three rows met on the same figures.

The model takes its parameters from block runs at the corner (python/nitdsm/blocks.py): each opamp's gain, bandwidth and fitted delay from its loop bench, its output limits from the same bench, seven DAC units from seeded element runs and seven trip points from a seeded search of the quantizer to 2 mV, on the extracted integrator1 and every other block's schematic. Each SNDR is a coherent tone of 2^14 clocks with a Hann window, with the first integrator's noise from .noise at the corner added as a seeded white source.

### Whole modulator on transistors

A transistor run of modulator_dc takes 77 to 84 CPU minutes, and CI cuts it at 15 minutes, so mean_code, model_agreement, supply and function_typical stand open in signoff/pending. The runs below were made by hand with the bench as it is (reltol 1e-4, trtol 7, a largest step of 5 ns), each a `signoff sim signoff/nitdsm.toml modulator_dc` of the circuits of commit a86ba81, which are those of b73bfaa, with the bench's time-out raised, on integrator1's extracted layout and every other block's schematic. The four ran side by side. Each mean code is taken over clocks 65 to 320 after the reset release. The model reference runs the same model with the nominal DAC element and quantizer and without its noise source, and the bench fails when the two code spreads differ by more than 30% of the model's. In these runs the reference took its trip points from the 6 mV staircase that the search has since replaced.

| Corner | Input | Mean code | Error (%FS) | Model against transistors (%FS) | Code spread, transistors and model | Supply (uA) | CPU s | Accepted points a clock |
|---|---|---|---|---|---|---|---|---|
| typical | +FS/2 | 5.2500 | 0.000 | +0.056 | 0.433, 0.435 | 112.6 | 4,767 | 595 |
| typical | -FS/2 | 1.7500 | 0.000 | -0.056 | 0.433, 0.435 | 112.5 | 4,767 | 594 |
| slow | +FS/2 | 5.2539 | +0.056 | +0.056 | 0.435, 0.437 | 81.5 | 5,023 | 610 |
| fast | +FS/2 | 5.2500 | 0.000 | 0.000 | 0.500, 0.476 | 176.4 | 4,643 | 572 |

The limits are ±1.5 %FS (mean_code at every corner and function_typical), ±0.5 %FS (model_agreement) and 250 uA (supply, typical). Every looser solver setting tried either stopped at a rising clock edge or changed the codes of a 20-clock deck, and is recorded in doc/failures.rst.

The logic rows hold their own corners and run once.

| Row | Bench | Limit | Result | Source |
|---|---|---|---|---|
| logic_bench | logic_bench | 0 failures | 0 | RTL in Verilator, 4,436,044 checks |
| logic_reset | logic_reset | 0 unknown outputs | 0 | RTL in Icarus, checked at the reset with the clock stopped |
| logic_setup | logic_flow | ≥ 0 ns | 2.102 | routed logic, slow and fast Liberty with a 5% derate |
| logic_hold | logic_flow | ≥ 0 ns | 0.19 | the same run |
| logic_route | logic_flow | 0 violations | 0 | the same run |

Every bench runs with reltol 1e-4, the gear method and 1 aF from each node to ground (cshunt). The benches that hold the quantizer take KLU, because the sparse solver's first Newton step of the operating point gave NaN at 1.08 V and -40 C, and a largest time step of 5 ns, because longer steps through a quiet half clock stopped some runs at the next clock edge (doc/failures.rst). The modulator bench restores XSPICE's cut of trtol to the kit's 7 and takes the same 5 ns. The drawn integrator1 passed `signoff run signoff/integrator1.toml` in the CI run of b73bfaa (zero DRC errors, an LVS match, its spec rows and both planted faults caught).

### Run time

The CI run of b73bfaa ended with SIGNOFF OPEN for nitdsm and SIGNOFF PASS for integrator1, and exit status 0. Its times come from `/usr/bin/time -v bash .ci/run`.

| Part | Time |
|---|---|
| whole CI, wall | 43 min 6 s |
| whole CI, CPU (user and system) | 9,735 s (162 min) |
| pytest | 45 s |
| nitdsm spec check, wall | 1,562 s |
| nitdsm faults check, wall (four planted faults, all caught) | 852 s |
| model bench, CPU a corner | 480 to 575 s |
| modulator_dc, each of four runs | cut at 15 minutes |

A second clean-clone CI run, of commit 01e2bd1, which judges three more rows on the same comparator runs, also ended with exit status 0, but took 46 min 8 s of wall time and 10,944 CPU s (182 min), over the 45 minutes that the CI must stay under. Neither run meets the aims of 30 minutes and 120 CPU minutes, 182 CPU minutes would take over 90 minutes of wall time on a 2-core machine, and a transistor run of modulator_dc is over three times the 25 CPU minutes it may take. Both stand open in signoff/pending.

## Use

The project needs the machine's EDA image and GNU patch: ngspice 45 with d_cosim, xschem, Verilator 5, Icarus Verilog, Magic, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD with Yosys and the OpenROAD flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.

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
| `make model-parameters` | the model's block runs at the three corners, into build/model/parameters (the block runs of a corner side by side, one corner after another; one corner took 8 to 9 minutes of wall time in the CI run of b73bfaa) |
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
