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

The sources changed in this revision (the clock generator, the comparator, the comparator benches, the model's seeded block runs and opamp delays and limits, the bias start-up bench and the sel reset) have not yet been through a whole CI run. The figures of the rows they touch come from the hand runs named below, each a `signoff sim` of signoff/nitdsm.toml on the sources of commit d4c9c6b (2 um tap switches) or of the commit that widened them to 4 um, as the table says. The comparator and quantizer rows come from the 4 um runs. The other rows keep the figures of the clean-clone CI run of ec23397, whose blocks are unchanged. integrator1 is simulated as its extracted layout (Magic's netlist with the parallel fingers of each device merged, `make extracted`), and every other block as its schematic. The limits are the specification's, and the rows of the project's own are marked. Rows that are not met, and parts not built yet, are listed in signoff/pending.

| Row | Bench | Limit | typical | slow | fast | Netlist, run |
|---|---|---|---|---|---|---|
| int1_pm | int1_loop | ≥ 60 deg | 69.6 | 69.8 | 70.1 | integrator1 extracted, CI of ec23397 |
| int1_pm_cm | int1_loop | ≥ 45 deg | 57.9 | 60.0 | 50.6 | the same |
| int1_out_sat (own) | int1_loop | ≥ 0 mV | 222 | 196 | 232 | the same |
| int1_noise (125 C, an estimate from .noise) | int1_noise | ≤ 25 uV | 15.9 | 16.7 | 15.0 | the same |
| int2_pm | int2_loop | ≥ 45 deg | 79.5 | 87.3 | 71.3 | schematic, CI of ec23397 |
| int2_pm_cm | int2_loop | ≥ 45 deg | 76.6 | 78.6 | 76.1 | the same |
| int2 pair, tail, output margins (own) | int2_loop | ≥ 0 mV | 314, 243, 319 | 252, 163, 287 | 384, 308, 339 | the same |
| summer_pm | summer_loop | ≥ 45 deg | 66.8 | 73.7 | 59.1 | schematic, hand runs with the new quantizer as load |
| summer_pm_cm | summer_loop | ≥ 45 deg | 63.5 | 69.0 | 58.6 | the same |
| summer_cx_residual (own) | summer_loop | ≤ 1 % | 0.32 | 0.15 | 0.02 | the same |
| offset_mv, two seeded samples | comparator_offset | sigma ≤ 18 mV over 30 samples | 4.38, 1.63 | 4.38, 3.38 | 5.38, 3.38 | schematic, 2 seeded samples a corner by hand (the row takes 30) |
| plate_gain, every sample | comparator_offset | 0.6 to 1.4 | 0.90 | 1.00 | 0.85 | the same |
| hysteresis, every sample | comparator_offset | ±5 mV | -0.25 to 0.25 | -0.25 | -0.25 | the same |
| latch_resolution (own, margin of the latch time over the slowest decision within 1 mV of the trip point) | comparator_offset | ≥ 0 ns | 160.6 | 159.1 | 160.8 | the same |
| quantizer_levels (own, wrong levels) | quantizer_levels | 0 | 0 | 0 | 0 | schematic, hand run at the three corners |
| latch_overshoot (own) | quantizer_levels | ≤ 50 mV | 30.2 | 32.9 | 24.0 | the same |
| vmid_level (own) | quantizer_levels | 300 to 600 mV | 424 | 431 | 408 | the same |
| hold_margin (own) | quantizer_levels | ≥ 300 mV | 600 | 540 | 660 | the same |
| tracking_droop (own) | quantizer_levels | ≤ 5 mV | 0.91 | 0.08 | 4.31 | the same |
| hold_after_clock (own) | quantizer_levels | ≥ 0 ns | 0.275 | 0.454 | 0.196 | the same |
| reset_settling (own) | quantizer_levels | ≤ 1 mV | 8.8 (open) | 25.8 (open) | 4.4 (open) | the same |
| plate_range (own, from the sample to the plates' return to the taps) | quantizer_levels | ≥ 0 mV | 13.9 | 17.2 | 19.9 | the same |
| bias_startup (from VDD at 90% to every current in its band) | bias_startup | ≤ 20 us | 0 | 0 | 0 | schematic, hand run |
| mean_code (+FS/2, clocks 65 to 320) | modulator_dc | ±1.5 %FS | 0.00 | not finished (open) | not finished (open) | integrator1 extracted, hand run at typical |
| supply (1.2 V, 27 C) | modulator_dc | ≤ 250 uA | 112.3 | | | the same |
| sndr_peak | model | ≥ 78 dB | 86.0 | 82.8 | 87.0 | model, hand runs of the model bench (slow with the 4 um tap switches, typical and fast with 2 um) |
| model_sqnr (own, -2 dBFS without noise) | model | ≥ 86 dB | 84.6 (open) | 80.5 (open) | 90.3 | the same |
| dynamic_range_stretch (printed only) | model | ≥ 86 dB | 86.7 | 77.8 | 83.9 | the same |

The model takes its parameters from block runs at the corner (python/nitdsm/blocks.py): each opamp's gain, bandwidth and fitted delay from its loop bench, its output limits from the same bench, seven DAC units from seeded element runs and seven trip points from a seeded search of the quantizer at 2 mV resolution, on the extracted integrator1 and every other block's schematic. Each SNDR is a coherent tone of 2^14 clocks with a Hann window, with the first integrator's noise from .noise at the corner added as a seeded white source. modulator_dc runs the same model, with the nominal DAC element and quantizer and without its noise source, beside each transistor run, and fails when the two code spreads differ by more than 30% of the model's.

In the hand run at typical the transistors read a mean code of 5.2500 at +FS/2 with a code spread of 0.433, and drew 112.3 uA. That run took 5,297 CPU s with 596 accepted points a clock, 27% of its points rejected, so it outlasts the bench's 25-minute time-out. The model in that run came before the opamp output limits, so it wound up through the open-loop reset, and its model reference at slow stopped in the quantizer staircase before the tap switches were widened to 4 um.

The logic rows hold their own corners and run once.

| Row | Bench | Limit | Result | Source |
|---|---|---|---|---|
| logic_bench | logic_bench | 0 failures | 0 | RTL in Verilator, 4,436,044 checks |
| logic_reset | logic_reset | 0 unknown outputs | 0 | RTL in Icarus, checked at the reset with the clock stopped |
| logic_setup | logic_flow | ≥ 0 ns | 2.102 | routed logic, slow and fast Liberty with a 5% derate |
| logic_hold | logic_flow | ≥ 0 ns | 0.19 | the same run |
| logic_route | logic_flow | 0 violations | 0 | the same run |

Every bench runs with reltol 1e-4, the gear method and 1 aF from each node to ground (cshunt). The benches that hold the quantizer take KLU, because the sparse solver's first Newton step of the operating point gave NaN at 1.08 V and -40 C, and a largest time step of 5 ns, because longer steps through a quiet half clock stopped some runs at the next clock edge (doc/failures.rst). The modulator bench restores XSPICE's cut of trtol to the kit's 7 and takes the same 5 ns. The drawn integrator1 passed `signoff run signoff/integrator1.toml` in the CI run of ec23397 (zero DRC errors, an LVS match, int1_pm 69.6, 69.8 and 70.1 deg extracted, and both planted faults caught).

The modulator bench's time-out is 25 minutes, so that the whole CI can fit a 2-core machine. A whole CI run of these sources has not been made, and the CPU and wall times of the CI stand open in signoff/pending.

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
