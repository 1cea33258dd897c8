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

Every figure below is from the schematic (no block is drawn yet) and was printed by `signoff run signoff/nitdsm.toml` in a clean clone through `bash .ci/run`. The limits are the specification's. Rows that are not met, and parts not built yet, are listed in signoff/pending.

| Row | Bench | Limit | typical | slow | fast |
|---|---|---|---|---|---|
| int1_pm | int1_loop | ≥ 60 deg | 72.6 | 72.6 | 73.3 |
| int1_pm_cm | int1_loop | ≥ 45 deg | 61.9 | 64.1 | 52.5 |
| int2_pm | int2_loop | ≥ 45 deg | 84.1 | 91.0 | 75.6 |
| int2_pm_cm | int2_loop | ≥ 45 deg | 76.1 | 78.2 | 75.6 |
| summer_pm | summer_loop | ≥ 45 deg | 61.2 | 69.3 | 52.4 |
| summer_pm_cm | summer_loop | ≥ 45 deg | 59.1 | 53.0 | 53.5 |
| int1_noise (125 C, an estimate from .noise) | int1_noise | ≤ 25 uV | 15.9 | 16.7 | 15.0 |
| offset_sigma (30 seeded samples) | comparator_offset | ≤ 18 mV | 4.72 | 3.87 (23 runs, open) | 4.52 |
| bias_startup | bias_startup | ≤ 20 us | 6.5 | 7.1 | 6.1 |
| mean_code (+FS/2, clocks 65 to 320) | modulator_dc | ±1.5 %FS | 0.00 | run stopped (open) | 0.00 |
| function_typical (-FS/2) | modulator_dc | ±1.5 %FS | -0.056 | | |
| supply (1.2 V, 27 C) | modulator_dc | ≤ 250 uA | 112.6 | | |
| code spread, transistors against the behavioural loop (+FS/2) | modulator_dc | within 0.3 | 0.433 / 0.433 | | 0.600 / 0.433 |
| sndr_peak | model | ≥ 78 dB | not built | not built | not built |
| model_agreement | modulator_dc | ±0.5 %FS | not built | not built | not built |

At the slow corner 7 of the 30 seeded comparator runs stop with ngspice's "timestep too small", so offset_sigma is void there and stands open. The sigma of the 23 runs that finished is given. The slow-corner modulator run stopped the same way at 41.1 us, so mean_code is void at that corner and stands open too.

A transistor run of modulator_dc took 68 CPU minutes at the typical corner and 65 at the fast corner (cpu_s of the runs above), against the 10 minutes aimed at, and that target stands open in signoff/pending. The slow-corner run had used about 33 CPU minutes when it stopped. The spec check of that CI run took 72 minutes of wall time on 8 cores, almost all of it the four modulator runs in parallel, against the 30 minutes aimed at.

## Use

The project needs the machine's EDA image: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Magic, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.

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
| `make layout-png` | draws doc/integrator1_layout.png from that GDS |
| `make loop` | runs the loop-filter script, which rewrites spice/loop_values.spice |
| `make test` | the pytest tests |
| `make modulator` | modulator_dc at the typical corner |
| `make check` | tests, sign-off and the open items |
| `make crossings` | each block's shortest bench at the corners where the ranges cross (benches/crossings.toml), outside CI |

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells with symbols: ota_p, ota_n, comparator, ladder, dac_switch, clockgen, bias, vcm |
| spice/ | the levels above: integrator1, integrator2, summer, quantizer, dac, modulator, and the generated loop_values.spice |
| layout/ | the Magic script that draws integrator1, the marker-layer step and the picture script |
| rtl/ | the logic and its d_cosim wrapper |
| python/nitdsm/ | the loop-filter script and the measurement code |
| benches/ | ngspice decks of the block benches, and the crossing corners |
| signoff/ | the sign-off configurations (nitdsm, and integrator1 for the drawn block), their locked limits and the open items |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design failures and the corner crossings |

## Packages

The Python tools run in a virtual environment with numpy, scipy, control, matplotlib and pytest at the versions in requirements.txt, all from PyPI.
