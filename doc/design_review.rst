Design review
=============

The plan of the modulator was reviewed before design work by reading and arithmetic, with the specification and the locked limits at hand. A second review of the plan found three more cases (R1 to R3), and a review of the first whole modulator found eight more (DR17 to DR24). A review of the corners, the drawn integrator and the model found DR25 to DR30. The table lists every finding, its severity, the fix taken or the reason for none, and the test or run that covers it. A run named here is a ``signoff sim`` or ``signoff run`` of signoff/nitdsm.toml, and a test is a pytest case under tests/.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 24 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - Resetting X and Y while the coupling plates float leaves each capacitor at rail minus tap, so every comparator repeats its last decision and the loop opens.
     - The plates sit on the ladder taps (LT) while LR resets X and Y. LR falls before LT, and LC rises after LT.
     - comparator_offset ramps up and down and prints both trip points and their difference (hysteresis_mv). modulator_dc at every corner.
   * - DR2
     - serious
     - CMFB loops closed inside the opamp cannot be opened by a probe at the outputs, so no common-mode margin can be measured.
     - Each CMFB loop has a sense and a control port, joined one level up.
     - int1_loop, int2_loop and summer_loop print a crossover and margin for every CM loop, and a loop with no unity crossing fails the run (tests/test_smallsignal.py).
   * - DR3
     - serious
     - No resting DAC state is balanced, so at 0 V input the ota_p output rails and .noise linearises a saturated amplifier.
     - The INT1 benches apply the input that balances count 4 (+85.7 mV differential) and fail when the output is off balance.
     - int1_noise and int1_loop print the output balance and fail outside it.
   * - DR4
     - serious
     - Reading FS as 1.2 V differential applies full scale at vin_fs = 0.5.
     - FS is ±0.6 V differential, so vin_fs = 0.5 gives +0.300 V differential.
     - tests/test_measure.py checks 0.5 and -0.5. modulator_dc prints applied_input_v.
   * - DR5
     - serious
     - The summer's slow closed loop leaves 11 to 32% of the Cx step unsettled at the sample, so the loop sees close to a full clock of delay.
     - The summer gets its own crossover target, and the script fits it as a closed loop with its 1/β and Cx.
     - summer_loop prints the residual of the Cx step at T/2. tests/test_loopfilter.py prints H∞ and the peak of y at half GBW.
   * - DR6
     - serious (estimated)
     - Minimum-length switches are off near mid-rail at 1.08 V, slow and cold, so X and Y do not follow y.
     - The plate switches are transmission gates, checked at 1.08 V, slow and cold. The LC gates are small (0.15/0.3 um) because their channel charge lands on the floating plates.
     - comparator_offset prints the settled X - Y at the end of LC (within 1.7 mV at the slow corner, over 30 seeded samples).
   * - DR7
     - serious if wired as drawn
     - With every stage inverting, an uncrossed x2 path gives l2 < 0 and the loop latches.
     - Rff2 is connected crossed and the DAC's p ends land on the virtual ground fed by inm. The script derives each sign from the connections.
     - tests/test_loopfilter.py checks the signs of k0, l1 and l2 from the generated loop. modulator_dc.
   * - DR8
     - minor
     - At RC -19% and -1 dBFS, y reaches 1.87 Vpp, within 0.07 V of the rails at 1.08 V.
     - The ladder has end resistors that shrink the thresholds to 0.8, and Rf is scaled by 0.8, so y shrinks with them (R3).
     - The script writes each output's peak at RC 0.81 and -1 dBFS into the generated values. int1_loop, int2_loop and summer_loop take their output devices to those peaks and fail when one leaves saturation (rows int1_out_sat, int2_out_sat and summer_out_sat).
   * - DR9
     - minor
     - The rppd temperature coefficient takes the RC product to -19.8% and +23.5%.
     - The script checks RC 0.80 and 1.24.
     - tests/test_loopfilter.py at 0.80 and 1.24.
   * - DR10
     - minor
     - The rppd ends put about 1.3 pF on each INT1 virtual ground, and each DAC resistor has about 44 ns of distributed delay.
     - The script models the virtual-ground capacitance, and each DAC resistor is 8 series segments.
     - int1_loop prints β. The INT1 model of the script against that bench's closed-loop response is open (signoff/pending).
   * - DR11
     - minor
     - At RC +21% the SQNR at -2 dBFS falls to about 86 dB, leaving 4.4 dB of margin.
     - The noise budget carries quantization noise at both RC corners.
     - The model bench prints sqnr_m2dbfs_db at every corner, and the project's row model_sqnr judges it against the 86 dB of the budget. At the slow corner the model gives 83.8 dB, so the row stands open (signoff/pending). ``make sweep`` records it at each corner in doc/sweep.rst.
   * - DR12
     - minor
     - The first CI time table added to 34 minutes.
     - Faults aim at short benches, and measured times replace the estimates.
     - The README gives the measured times of the CI run.
   * - DR13
     - minor
     - At the extreme taps X and Y move about VDD/2 ± 0.7 V when LC connects.
     - Closed with DR17. The overshoot came from the reset edges, not from LC. X and Y are reset to vmid (about 0.42 V), and the X to Y short conducts before the vmid switches, which leaves about 10 mV for under 1 ns.
     - quantizer_levels prints the excursion of X and Y past either rail at the extreme taps, and a row of the project's own judges it at every corner.
   * - DR14
     - serious (estimated)
     - A floating C2MOS output leaks past the bridge threshold before the logic reads it at 162.8 ns.
     - The hold stage is a C2MOS latch that drives the bit until Ld rises again.
     - quantizer_levels prints the hold margin at 162.8 ns at every corner and fails below its bound.
   * - DR15
     - serious
     - With GBW fixed while RC moves, H∞ reaches about 22 at the RC corners.
     - Constant-gm bias on rppd and cap_cmim Miller capacitors make GBW x RC track. The script crosses RC 0.80 to 1.24 with the GBW x RC products ±30%.
     - tests/test_loopfilter.py over that grid prints H∞, pole radius and state peaks.
   * - DR16
     - serious against the test mode
     - 1,024-clock windows cannot resolve 0.03% unit mismatch.
     - Windows of 2^17 clocks, a parameter of the logic, and a histogram of the code in each window.
     - logic_bench runs a copy of the logic with a window of 2^3 clocks beside one at 2^17, and checks every window boundary against its reference. ``make test-mode`` runs the model in test mode at the default window with the units of the seeded DAC element runs of the typical corner (DR28) and recovers every unit within 0.003% (doc/test_mode.rst).
   * - DR17
     - serious
     - While L is low, X, Y and the latch tails connect only to capacitors and off devices, so 7 of 30 seeded comparator runs at the slow corner failed the operating point and stopped.
     - LR shorts X to Y, then LM sets X, Y and both tails to vmid, a replica-biased level in the ladder cell. While tracking, X and Y each leak to vmid through a replica-biased NMOS and PMOS in series. The modulator bench has no shunt. Every bench sets 1 aF from each node to ground (cshunt), which lets the Newton iteration through the clock generator's receiver edges, and all 90 seeded comparator runs finish. The slow modulator run now goes to 53.3 us and stops there on the truncation error (doc/failures.rst). The comparator benches keep a largest time step of 1 ns.
     - comparator_offset with 30 seeded samples at typical, slow and fast, and modulator_dc at every corner without a shunt.
   * - DR18
     - serious
     - A modulator_dc run took 68 CPU minutes and the CI 72 minutes of wall time, against 10 and 30.
     - The run prints its accepted and rejected points, iterations and the points in each 10 ns of the clock. The shunt and the segments of the loop resistors outside the DAC went, the clock pin has real edges and its pad capacitance, and KLU solves the extracted integrator. The benches take the drawn integrator's netlist with its parallel fingers merged, 43 instances in place of 146 (12% less CPU time on the same points in a 14 us deck run by hand), and the model's block runs go side by side at a lower priority. Every looser truncation setting tried still stops some whole run (doc/failures.rst).
     - modulator_dc prints cpu_s, points_per_clock and its phase histogram. The CPU targets stand open in signoff/pending.
   * - DR19
     - serious
     - The plate-transfer figure was read with both plates on the middle tap and y at VCMO, so it stayed near zero with the LC switches dead.
     - comparator_offset judges plate_gain, the share of a y step that reaches X - Y. quantizer_levels runs at every corner.
     - comparator_offset fails when plate_gain leaves 0.6 to 1.4 (a run with the LC switches removed gave -0.29 and failed). quantizer_levels fails on a wrong level.
   * - DR20
     - serious
     - The summer's pair and tail margins, its Cx residual, the output saturation margins and the hold margin were printed but not judged.
     - Each is judged at its bound, as the int1 and int2 operating points already were.
     - Rows of the project's own in signoff/nitdsm.toml (summer_pair_sat, summer_tail_sat, summer_out_sat, summer_cx_residual, int1_out_sat, int2_pair_sat, int2_tail_sat, int2_out_sat) and the Error lines of the benches.
   * - DR21
     - moderate
     - The code-spread reference of modulator_dc took the typical opamps and RC at every corner.
     - modulator_dc runs the model with the block runs of its own corner, whose opamp figures, resistors and capacitors are that corner's.
     - modulator_dc at every corner prints model_spread from that corner and fails when the transistors' spread differs from it by more than 30% of it (DR27). The run with Cx open at each corner was not made on transistors.
   * - DR22
     - moderate
     - summer_loop loaded y with 7 x 150 fF per side, six to ten times the real comparator input.
     - summer_loop loads y with the quantizer cell itself, its clock held low so that the plates track y, and the loop filter was refitted.
     - summer_loop, and the script's prediction of each loop bench within 0.2 degrees (tests/test_loopfilter.py).
   * - DR23
     - minor
     - The ladder had no vss port.
     - The ladder has vss, and its rppd bodies and tap capacitors return to it.
     - The netlists of the quantizer. No drawn cell contains the ladder yet.
   * - DR24
     - serious, for one fix of DR17
     - Holding X and Y while the plates track y inverts the decision, adds hysteresis on shared taps and loads vmid and y.
     - Not taken. DR17 keeps the present order, in which the plates float from the sample and X and Y are reset while the plates sit on the taps.
     - comparator_offset judges hysteresis at the middle tap. A shared-tap hysteresis run was not made.
   * - DR25
     - serious
     - The clock generator made every comparator phase from an rppd delay into a cap_cmim whose slow ramp crossed a weak receiver, and every stop traced at the slow corner and at looser tolerances lay at such a crossing. quantizer_levels at typical took 745 accepted points a clock.
     - Every phase comes from the two edges of clk through standard cells with rail-to-rail inputs: the rising edge samples, latches and opens the hold, and the falling edge closes the hold one delay cell after the logic's clock edge, then shorts the latch nodes, puts the plates on the taps and resets every node to vmid for a chain of ten delay and or-gate stages before the plates return to y. The latch works on its own nodes, cut from the coupling nodes while it regenerates, so the floating plates and the taps never see the latch swing.
     - comparator_offset and quantizer_levels at the three corners in CI, with the rows latch_resolution, hold_after_clock and plate_range met and reset_settling open (signoff/pending). quantizer_levels at typical took 620 accepted points a clock and 158 CPU s, against 745 and 106 CPU s with the RC delays (doc/failures.rst). modulator_dc at reltol 1e-4 ran to its end by hand at typical (both inputs), slow and fast in 4,643 to 5,022 CPU s with 572 to 610 accepted points a clock, and met mean_code, model_agreement, supply and function_typical at each corner (README). It outlasts CI's 15-minute time-out, so those rows stay open, and every looser tolerance tried stopped at a rising clock edge or changed the codes (doc/failures.rst).
   * - DR26
     - moderate
     - The latch tails touched only off devices from the fall of lm to the rise of l.
     - The tails leak to vmid through the same weak-inversion pair as x and y, and lm still sets them to vmid. Holding them at vmid through a switch until l rises made the latch a weak amplifier while x and y sat above vmid, and quantizer_levels read a wrong level (doc/failures.rst).
     - quantizer_levels and comparator_offset at the three corners in CI. modulator_dc at slow ran to its end by hand with the tails leaking to vmid (mean code +0.056 %FS).
   * - DR27
     - serious
     - The model's opamps dropped the delay fitted to each loop bench and put a lag at five times the frequency of a lead, so the model's loops were faster than the transistors'. Read by the opamp response bench of the model on the typical case of tests/cases, that model gave margins of 76.5, 114.6 and 70.2 degrees against the benches' 69.6, 79.5 and 67.8 (int1, int2, summer).
     - Each model opamp carries its fitted delay as a first-order all-pass state (model/nitdsm_opamp.sv). A lead gets a lag at twenty times its frequency, no shorter than 1.25 ns, and the delay is then fitted again so that the bench's margin holds (model_opamps in python/nitdsm/model_run.py). The spread check of modulator_dc compares with the model at the same corner within 30% of the model's spread.
     - tests/test_model_margins.py holds the margin of each model opamp within 3 degrees of its loop bench at typical, slow and fast, from the cases that python/nitdsm/model_margins.py wrote from the model bench runs, and fails with the delay doubled (tests/faults/opamp_delay.patch). tests/test_measure.py checks the relative spread difference. In hand runs of the model on the fast parameter file of make model-parameters (seeded units and trip points, no noise) the code spread at +FS/2 is 0.486 with the delays and 0.453 without them, against the transistors' 0.604 that the README gives, so the delays do not account for that difference.
   * - DR28
     - serious against the specification
     - blocks.py copied one nominal DAC element into all seven units and took the trip points from a staircase with no mismatch, so element mismatch and comparator offsets never reached sndr_peak, and the test-mode recovery used an invented spread.
     - The model bench runs seven DAC elements, each with the kit's mismatch sections and a seed of its own, and a trip-point search of the whole quantizer with the mismatch sections and one more seed (first a staircase of 6 mV steps, now a rising search to 2 mV in one run, doc/failures.rst). The parameter file names the seeds, and ``make test-mode`` recovers those units. The model reference of modulator_dc keeps the nominal element and quantizer, because its transistor run has no mismatch.
     - The parameter files of the model bench at typical, slow and fast (make model-parameters) hold seven distinct units and seven trip points, and sndr_peak comes from them (doc/sweep.rst). tests/test_blocks.py checks the mismatch header and the seeds, and doc/test_mode.rst names the element runs whose units it recovers.
   * - DR29
     - moderate
     - bias_startup timed 90% of the run's own final current from the start of a 10 us supply ramp and never judged the final current. With the start-up device XMS3 removed, the core crept up on leakage and met the row at the typical corner (19.36 us against 20).
     - bias_startup judges each current against 0.6 to 2.0 times its design value (1.75, 1.0 and 1.75 uA) and times from VDD at 90%. Because leakage starts the core without XMS3 at the fast corner, a second generator with its core held off must show that its start-up branch alone drives every mirror into its band.
     - bias_startup at every corner, and the planted fault fault_startup (tests/faults/startup.patch), which fails it at every corner.
   * - DR30
     - moderate
     - sel had no reset, so it was unknown from power-up to the first falling clock edge and stayed unknown in reset with the clock stopped, driving the DAC switches at mid-rail. logic_reset checked sel only after the first falling edge.
     - sel resets asynchronously with rst_n to elements 0 to 3, which balances the DAC within one unit. The loop is then open while rst_n is low. Each model opamp clips at the output limit of its loop bench at the corner and stops integrating there, as the transistor opamp does, so the model settles within 19 to 23 clocks of a 12 us reset (doc/failures.rst).
     - logic_reset checks code and sel at the reset with the clock stopped, logic_bench expects the reset selection, and the planted fault fault_sel_reset (tests/faults/sel_reset.patch) fails logic_reset. test_the_loop_settles_after_a_long_reset and test_a_clipped_integrator_stops_at_its_limit_and_recovers in tests/test_model.py pass. With the limits the model bench (make model-parameters) gave sndr_peak_db 86.60, 84.39 and 86.86, dr_db 86.62, 78.09 and 82.74, and sqnr_m2dbfs_db 83.88, 83.99 and 87.88 at the typical, slow and fast corners. The tests that average the code from the release are listed misses.
   * - R1
     - serious
     - With Cx open the loop oscillates, and a bounded oscillation still averages to the right mean code, so mean_code and model_agreement pass.
     - modulator_dc also computes the spread (standard deviation) of the code over the same 256 clocks and fails when it differs from the behavioural loop's by more than 0.3 codes.
     - modulator_dc prints code_spread and model_spread, the real-number model's spread at the same corner, and fails when they differ by more than 30% of the model's spread. In tests/test_model.py the model with Cx open spreads 324% (typical) and 282% (fast) wider than the designed loop.
   * - R2
     - serious
     - The model would take opamp figures from the corner runs but keep the loop's RC values, driver delay and line delay nominal, so the 78 dB row would never see the RC spread.
     - The model takes every loop resistor and capacitor, the driver delay and the DAC line delay from block runs at the same corner.
     - python/nitdsm/blocks.py runs the kit's rppd and cap_cmim at the loop's geometry, a DAC element with its resistor chain (DC and a step), a rising search of y through the quantizer (first a staircase), the three loop benches and int1_noise at the corner, and the model and modulator_dc benches take their parameters from it.
   * - R3
     - serious
     - Scaling x1 or x2 cannot shrink y, whose size is set by the ladder thresholds.
     - The ladder has end resistors of 1.75 segments that shrink the thresholds to 0.8, and the script scales Rf by the same factor.
     - The script prints the swings it sets. comparator_offset runs on the ladder with its end resistors.
