Design failures
===============

Each entry records a failure met while the design was built, its cause and the fix taken.

Bias current twice its target
-----------------------------

The first constant-gm generator used 2 x 35 kOhm of rppd, sized for a weak-inversion core, and gave 2.14 uA per branch at the typical corner. The core runs in moderate inversion at 1 uA, where the current falls faster than 1/R. The resistor was raised to 2 x 60 kOhm, which gives 1.04 uA in ibias2 at the typical corner (bench bias_startup).

Verilator library named after no source
---------------------------------------

ngspice's vlnggen script names its shared library after the first argument that ends in ``.v``. The logic is SystemVerilog (``.sv``), so the library came out as a hidden file ``.so``. The Makefile renames it to build/logic/nitdsm_cosim.so and fails when vlnggen wrote nothing.

First-cut Cx too small
----------------------

The first-cut Cx of 0.46 pF assumed an excess loop delay of T/2 alone. With the DAC driver delay, the distributed delay of the DAC resistors (about 45 ns) and the lags of INT1 and the summer, the script's model gave H∞ = 3.25 at nominal RC. The script now fits Rff1, Rff2 and Cx against the NTF with those delays, and Cx came out at about 2.5 times the ideal value.

Summer ringing over the GBW spread
----------------------------------

With c1 = 2 and Rf = 160 kOhm the fit matched at nominal, but ±30% of GBW raised H∞ to 7.4. Cx puts a zero in the summer's 1/β near its crossover, so the closed summer rang at about 5 MHz. Doubling c1 to 4 and lowering Rf to 100 kOhm removed it.

Loop model unstable with very fast opamps
-----------------------------------------

A single-pole opamp model above about 300 MHz, closed around the distributed rppd lines, was unstable in the script. The known-answer case uses unit integrators, and the opamp models keep the GBW of the block runs.

Common mode seen as a loop pole
-------------------------------

The script first reported a pole at radius 0.87, which was the common mode of the virtual grounds (time constant R2 C2). The loop is now projected onto its differential mode before the poles are taken.

Fit dropped the x2 path
-----------------------

A single start of the least-squares fit could converge with the x2 path gone, and a joint fit over several corners traded it away (in-band NTF -36 dB). The fit now tries several starting values of Cx at one corner and keeps the best.

Slow first-stage CMFB pole in ota_p
-----------------------------------

Driving the large low-noise first-stage loads from the CM1 loop put about 6 pF on its control node, and the CM1 margin fell to 42 degrees at the fast corner. The loads are now biased from a replica, and CM1 trims part of the tail, where its noise is common-mode.

Starved output stage
--------------------

Deriving the output-stage current from the difference between the tail and the fixed loads left the output stage at 0.6 uA. The sense current is now compared with a reference current (MREF).

Low opamp gain at the fast corner
---------------------------------

The first-stage output common mode equals the gate voltage of the output NMOS, which fell to about 0.18 V at ff and 125 C and put the loads in triode (41 to 49 dB). Minimum-length output devices and wide stacked loads in weak inversion restored the gain.

Output common-mode error
------------------------

A diode-loaded CM2 amplifier of low gain left the output common mode 40 to 85 mV off. CM2 is now an OTA with Miller capacitors to its control node. In ota_n it could not pull low at the fast corner (output common mode 0.35 to 0.41 V), so it became a symmetrical OTA whose output swings rail to rail.

Positive CM1 loop in INT2
-------------------------

With CM1 broken, the path from the output common mode through C2 to the virtual-ground common mode, the tail current and the first-stage common mode closed a positive loop. The high-gain CM2 of the previous entry removed it.

One ota_n cell for INT2 and the summer
--------------------------------------

The summer needs a lead zero in ota_n (70 kOhm with 0.6 pF) to cancel the pole that Cx puts on its summing node, and that zero pushed INT2, whose feedback factor was near 0.93, to about 45 MHz with 22 degrees of margin. A 3.6 pF capacitor across INT2's virtual grounds sets its feedback factor near 0.48.

Noise of the first-stage loads
------------------------------

NMOS loads of 6 um length gave 55% of ota_p's noise. Stacked loads of 10 um length brought the opamp to about 6 uV rms.

Mirror ratio off with one long finger
-------------------------------------

A 20 um single-finger replica, beyond the model's 10 um finger range, gave a wrong mirror ratio. It is drawn as two fingers.

ngspice traps in the loop benches
---------------------------------

A save list hides the noise vectors, so the noise bench deletes it before .noise. A ``<`` in ``let`` is read as a redirection, so ``lt`` is used. A ``meas`` result disappears after the next analysis, so it is copied with ``set``.

INT1 too slow for the loop
--------------------------

The PMOS pair of ota_p puts about 3.4 pF on each virtual ground, and against C1 = 0.81 pF that gave β = 0.15 and a 2 MHz crossover. The lag of about 80 ns acted as excess loop delay that Cx cannot cancel, and the refit with the opamps as built missed the NTF (in-band -41 dB against -47 dB). Rin was lowered to 50 kOhm (Ru to 350 kOhm) and C1 raised to 2.6 pF, which gives β = 0.39 and a 4.85 MHz crossover at the typical corner, with 72.6 degrees of margin.

H∞ spread over the opamp corners
--------------------------------

With 0.55 pF on the summing node, the closed summer made H∞ reach 5 to 7 at 0.7 and 1.3 times the opamp speed for every c1, c2 and Rf that was tried against the reference NTF. The x1 swing was raised to 1.25 times the first cut, Rf lowered to 60 kOhm and the design H∞ set to 1.9, and the worst H∞ over the grid is now 3.53.

Opamp model too simple for the benches
--------------------------------------

A single-pole opamp with an ideal output gave the summer about 33 degrees of margin against 56.5 degrees on the bench, because it lacks ota_n's lead zero. The script's opamp model now has a zero or pole and an all-pass delay, each set by one bench figure, and it reproduces every loop bench within 0.2 degrees.

Optimistic first refit
----------------------

The first refit predicted 72.7 degrees for INT1 where the bench gave 64.9 degrees, because the larger C1 loads ota_p and lowers its second pole. The bench figures and the fit were iterated until the include changed by less than 0.3%, after which the predictions matched within 0.1 degrees.

Wrong root in the opamp calibration
-----------------------------------

The pole branch of the opamp calibration used sqrt(1 - 1/|T|^2) where sqrt(|T|^2 - 1) belongs, so INT1's model crossed 1% away from its bench. The test that compares the model with every bench caught it.

Modulator run far over its CPU budget
-------------------------------------

The first whole-modulator run used a 1 ns print step, which ngspice also takes as its largest time step, and it had not finished 120 us after 20 CPU minutes. The step is now 20 ns. The bridges of the logic also make ngspice cut trtol from 7 to 1 for the whole circuit, which nearly doubles the time points, but restoring 7 (``set xtrtol=7``) let the step control collapse in long runs (next entry), so the XSPICE default stands. Most of the remaining time is spent at the clock-phase edges, where ngspice takes about 400 time points and 5 Newton iterations a clock, so a run still takes several times the 10 CPU minutes aimed at (README). Relaxing reltol to 1e-3 stopped the runs with "timestep too small".

Step control collapse in the modulator
--------------------------------------

Long modulator runs stopped with "timestep too small, cause unrecorded", each time about 90 ns after a rising clock edge, while the comparators are reset and their latch nodes float. Those runs had trtol restored to 7. Neither the trapezoidal method nor a larger gmin helped, and a 10 GOhm shunt from every node (``.option rshunt``) helped at the typical corner but not at the slow one. With the XSPICE default trtol of 1 the same slow-corner deck ran past the point where it had stopped, and the bench now keeps that default and the shunt, whose 0.1 nA per volt is far below every bias current. The slow-corner run of the CI still stopped, at 41.1 us and about 3 ns after a rising clock edge, so mean_code stands open at that corner.

Slow clock generator
--------------------

The first clock generator chained nine RC stages with standard-cell buffers and cost about 2.6 CPU seconds a clock. It now has four delays that are reset together while clk is low, and interlocks order the close edges (L rises after LC is low, LT and LR rise after L is low, LT falls after LR is low, LC rises after LT is low).

Plate switch charge
-------------------

With 0.5/0.5 um LC switches, comparator 1 read no ones at y = -0.35 V, a 60 mV shift at its threshold, because the channel charge left on the floating plate depends on the input level. The LC switches are now 0.15/0.3 um. The LT switches stay 0.5/0.5 um, since their charge is wiped when LC closes.

Timestep too small in the comparator bench
------------------------------------------

Runs of the comparator bench stopped with "timestep too small" at the edges of the clock generator's delays. Driving the last delay from an inverter, instead of from the weak output of the delay before it, and removing the positive-feedback pull-ups on the delay nodes made all 30 seeded runs finish at the typical and fast corners. At the slow corner 7 of 30 still stop, and gmin, rshunt, a smaller largest step, reltol 1e-3, the trapezoidal method and ideal capacitors did not help. offset_sigma stands open there.

ngspice control language
------------------------

Inside ``let``, ``>`` is an output redirection, so ``gt`` is used, and ``lt`` is an operator, so the benches name the phase nets ``phlt`` and the like.

xschem exit code 10
-------------------

xschem exits with code 10 and an empty log when a port's direction in the schematic differs from its symbol pin, and the Makefile then stops.

Loop not settled at reset release
---------------------------------

With a 2 us supply ramp and rst_n rising at 6 us, the first modulator runs showed the opamp output common modes between 0.05 and 0.2 V for several microseconds and x1 saturated at +1.2 V when rst_n rose, because the bias generator and the CMFB loops had not settled. The bench now ramps the supply over 5 us and releases rst_n at 12 us, and the 64 settling clocks follow from there.

Where a modulator run spent its time
------------------------------------

A profile run of modulator_dc at the typical corner (the supply ramp and 12 us to the reset release, then 20 clocks, ``rusage everything`` after tran) took 702 CPU seconds for 49,960 accepted and 20,437 rejected time points (29%), with 3.3 Newton iterations a point and 85% of the time in device loading. After the reset release it took 882 accepted points a clock, in clusters at the rising clock edge (248 points in its first 20 ns), at 70 to 90 ns (200), at 100 to 110 ns (137) and at the DAC update at 160 to 170 ns (190), with one to nine points in every other 10 ns. The quantizer alone, with the same clock and a sine on y, took 810 points a clock, while the DAC and the first integrator alone took 85, so the comparators and their clock generator set the time step. The quantizer alone stopped with "timestep too small, trouble with node clk" once trtol was restored to 7, with 50 Ohm or with 100 Ohm and 1 pF at the clock pin, and the whole modulator stopped with reltol 1e-3 or trtol 7 in the supply ramp or soon after the reset release. The 10 GOhm shunt changed nothing at the typical corner (702 against 673 CPU seconds, the same points) and was removed. The cure was the comparator of the entry "Floating latch nodes" below.

Extracted integrator slow in the default solver
-----------------------------------------------

The extracted integrator1 carries 1,713 capacitors, most of them between its own nets, and the default sparse solver's fill-in on that matrix made an int1_loop run take about 60 CPU seconds against 1.5 on the schematic, and a short DAC and integrator run more than ten times longer. With ``.option klu`` the same int1_loop run took 7.5 seconds with the same figures (69.60 and 57.87 degrees at the typical corner), and the short run took twice its schematic time. The modulator and loop benches set KLU. The noise bench does not, because KLU breaks .noise.

Floating latch nodes
--------------------

While L was low the comparator's X and Y and its two tail nodes connected only to capacitors and off devices. At the slow corner 7 of 30 seeded comparator_offset samples failed the operating point and stopped with "timestep too small", and X and Y overshot the rails by 156 mV at the extreme taps. The reset now has two steps. LR shorts X to Y, so they share the latch's charge, and LM then sets X, Y and both tails to a mid-rail level vmid from the ladder cell. While they track, X and Y each leak to vmid through an NMOS and a PMOS in series, each biased from a replica, so neither is left floating and the droop over a clock is about 1 mV.

Overshoot came from the reset edges
-----------------------------------

The first analysis put the overshoot at the moment LC connects the plates. A run showed that it came about 85 ns after the clock edge, from the L, LT and LR gate edges kicking the floating latch nodes (1.356 V peak at the typical corner). The X to Y short now conducts first, LT rises after LR, and the vmid switches close last. About 10 mV of overshoot for under 1 ns remains.

Leak turned into a clamp
------------------------

A single NMOS leak from each latch node to vmid conducted microamperes whenever its node fell below vmid in the latch phase, and pulled vmid down to 0.29 V. An NMOS and a PMOS in series, each with its own replica bias, leak a few nanoamperes either way.

Reset to vmid lifted the high node
----------------------------------

Setting X and Y to vmid directly lifted the low node first, and the latch's gate capacitance carried the high node to 1.45 V. The X to Y short now conducts before the vmid switches.

Hysteresis from the leak devices
--------------------------------

Leak devices of 0.15/7.5 um stored the previous decision on their middle node and gave 7 mV of hysteresis. At 0.15/2 um the hysteresis is within 0.25 mV at the typical corner.

Resistor ends left open in the layout
-------------------------------------

LVS first saw 118 separate rppd where the schematic has 18 series chains. With ``vias 0`` Magic's rppd heads carry Metal1 only from 0.07 to 0.23 um, and the metal stubs missed them. The stubs now start inside the heads.

DRC faults of the first integrator1 layout
------------------------------------------

The MOS generator's default via options left Metal2 islands of 0.07 um² (M2.d), so they are set to 0. Painted tap contacts had no Metal1 end cap (M1.c1), so Metal1 is painted 0.06 um around them. Magic merged SalBlock across 0.2 um gaps and covered the heads of the shorter resistor between rppd and rhigh (Rppd.c, Rhi.d), so the compensation row's pitch is 2.4 um. The EXTBlocks of neighbouring resistors were too close at 1.6 um pitch (EXTB.b), so they are merged in the top cell. NMOS rows had ties only at their ends (LU.b), so a tie is added wherever two would lie more than 34 um apart.

Phase margin lost to wiring
---------------------------

With every trunk along the right edge of integrator1, the extracted wiring came to 7.4 pF, and int1_pm fell to 61.4 degrees and int1_pm_cm to 43.1 degrees at the typical corner. Trunks beside their terminals and a new row order cut the wiring to 5.7 pF, and the margins to 69.6 and 57.9 degrees.

Device probes lost in extraction
--------------------------------

Extraction renumbers the devices, so the int1 benches' probes of ota_p's devices failed on the extracted netlist. The benches now read copies of those devices, each held at its original's terminal voltages through voltage sensors that draw no current.

Stale next-stage load
---------------------

After the loop resistors outside the DAC became single devices, the int1 benches still drew R2 and Rff1 as four segments of the new whole length, four times the load. They now use single devices.

Summer Cx step unsettled at the slow corner
-------------------------------------------

With the real quantizer load, the zero of ota_n's compensation (RZ with CC) sat at 3.8 MHz, below the summing node's pole, and left a slow tail of about 45 ns. The residual of the Cx step at half a clock less the driver delay was 1.18% at the slow corner. CC is now 0.52 pF, which moves the zero to 4.4 MHz, and the residual is 0.13%.

Loop model stopped by the drawn integrator1
-------------------------------------------

The loop-filter script read integrator1's estimated wire loads, which went when the block was drawn, and every model build stopped. A drawn cell now gets no estimated load, and an error if it still carries one.

Looser tolerances after the comparator rework
---------------------------------------------

With the reworked comparator, no shunt and KLU, 20-clock runs of modulator_dc tried each looser setting once. trtol restored to 7 stopped with "timestep too small, cause unrecorded" at 17.8 us at the typical corner and at 8.0 us at the slow corner. reltol 1e-3 stopped at 7.0 us at the typical corner, and the trapezoidal method at 14.8 us. With the kit's settings (reltol 1e-4, gear, XSPICE's trtol of 1) the same run finished, with 972 accepted points a clock after the reset release and 851 CPU seconds on a loaded machine. The settings stay as they are, and the modulator run stays several times over its CPU target.

Operating point with every supply at 0 V
----------------------------------------

At the slow corner the modulator's operating point at time 0, with the supply and references at 0 V, failed dynamic gmin, true gmin and source stepping and fell back to a transient operating point. The run now starts from every node at 0 V (uic), which is what the supply ramp describes.

Stops at the clock generator's receiver edges
---------------------------------------------

At the slow corner 4 of 30 seeded comparator_offset runs stop with "timestep too small", 26 ns or 127 to 137 ns after the clock edge, and the slow modulator run stops the same way 0.6 us after the reset release. In each case the slow RC ramp of a delay node (nb or ne) crosses its weak receiver while ngspice takes steps of 2 to 3 ns, the gates behind the receiver flip inside one step, and that step fails to converge. At the typical corner the same failure at the delay-E edge left one comparator's hold latch on its other state, so quantizer_levels reads two wrong levels there. The nodes that ngspice names (clk, vrefp, vrefn) are linear nodes of a matrix that is already badly conditioned. Ideal resistors in place of every rppd and rhigh did not remove it, and neither did KLU, which moved the stops to other samples. Standard-cell inverters (sg13g2_inv_1) in place of the four receivers let all 30 seeded comparator_offset runs finish at the slow corner, with an offset sigma of 5.46 mV, but quantizer_levels then stopped at the slow corner 1.43 us into its run, where it had finished before, so that change was not taken. Receivers with well-driven edges, or a clock generator built from the clock's two edges, were the fix looked at next. The entry "Newton failures at every step" below found the cause in the simulation instead, and the generator stands as it is.

Bounded time steps at the receiver edges
----------------------------------------

Three settings were tried on comparator_offset, each with all 30 seeded samples at the slow corner (``signoff sim signoff/nitdsm.toml comparator_offset --corner slow --samples 30``, schematic netlists). A largest time step of 2 ns left one run stopping (sample 12, 2.4 us into it), vntol 1e-5 left one (sample 23) and abstol 1e-10 left two. With a largest step of 1 ns all 30 slow and all 30 typical runs finished, and quantizer_levels read every level right at the three corners, but fast sample 8 then stopped 53 ns after the first clock edge, where the delay-C ramp crosses its receiver. On that run the trapezoidal method, maxord 2, itl4 100 and xmu 0.49 each stopped at the same point. The two comparator benches keep the 1 ns step, which leaves one of 90 seeded runs void instead of four, so the stops are made rarer and not removed. A trial netlist with about 12 fF on each of the four receiver outputs, so that no receiver edge is faster than its load allows, also left one of 90 runs stopping (typical sample 27, 94 ns after a clock edge), and it was not taken.

The modulator did not take the bounded step. 20-clock runs of the modulator_dc deck at the typical corner, on the extracted integrator1 and every other block's schematic, took 984 accepted points a clock with the present settings, 1046 with a 2 ns step, 617 with a 2 ns step and trtol 7, and 559 with a 2 ns step and reltol 1e-3. Whole runs with the last of these stopped with "timestep too small" at 10.6 us at the typical corner (-FS/2) and at 8.7 us at the slow corner, and a 2 ns step alone stopped the slow run at 5.8 us, earlier than without it. The modulator deck keeps its settings, and modulator_cpu stays open.

Summer output stage at low supply and high temperature
------------------------------------------------------

At the crossing of ff, 1.08 V and 125 C, the summer's output devices leave saturation by 18 mV at the loop's peak swing of y. The fix, a wider output stage in ota_n or a smaller swing of y, is not built yet (signoff/pending, crossing_summer_out).

Modulator runs killed for memory
--------------------------------

The modulator deck saved every node, and with the extracted integrator1 the run has 3,452 equations, so each run held about 7 GB of vectors two thirds of the way through. With three other runs beside the ones of the check, the kernel killed the fast-corner run. The deck now saves only the code bits, the clock, rst_n and the three supply currents that it reads.

Corner reference on the extracted integrator
--------------------------------------------

The first CI run with the extracted integrator1 voided mean_code and supply at the typical corner. modulator_dc builds its behavioural reference from the loop benches at the corner, and int1_loop's sensors named nodes inside the schematic's opamp instance (xint1.xota.tail). The extracted cell is flat and names them xint1.xota_tail, so the sensors hung on new floating nodes and the operating point was singular. The deck builder now maps such names to the flat ones and leaves out includes whose cells the netlist already holds.

Modulator runs at the bench's time-out
--------------------------------------

A typical modulator_dc run takes about 98 CPU minutes on one core, and with its measurement about 99 minutes of its bench's 100-minute time-out. A CI run made beside other simulations timed both typical runs out. The time-out is now 110 minutes, which still ends the whole CI inside its 120 minutes on this machine. The fix is a cheaper modulator run (signoff/pending, modulator_cpu).

Comparator misses at the crossings
----------------------------------

Once every comparator run finished at the crossings, two misses showed. At ss MOS with bcs passives two of five seeded comparator_offset runs trip 5.75 and 7.25 mV apart after a 1 and after a 0, and at ff, 1.08 V and 125 C one of five seeded quantizer_levels runs lets x - y drift by 1.04 mV while it tracks. Neither cause has been traced to a device yet, and neither is mended (signoff/pending, crossing_quantizer).

Newton failures at every step
-----------------------------

Fast sample 8 of comparator_offset stopped 72.8 ns into its run, where a delay ramp of the clock generator crosses its receiver, at the same time point with the gear and trapezoidal methods, maxord 2, itl4 100 and xmu 0.49. ngspice cut the step down to 1.25e-21 s and the Newton iteration failed at every step. At such a step every capacitance holds its node, so an iteration that still fails points at a node whose row of the Jacobian is not held by a capacitance. The node that ngspice names (clk here, vrefp or vrefn in other runs) is only the first one that it tests. With 1 aF from every node to ground (``.option cshunt=1e-18``) the same run went through. All 30 seeded comparator_offset runs then finished at each of the three corners and quantizer_levels read every level right at each corner (``signoff sim signoff/nitdsm.toml BENCH --corner C``, schematic netlists, and again in CI). A slow-corner modulator_dc deck cut at 16 us, on the extracted integrator1 and every other block's schematic, went past the 12.6 us where the whole run had stopped. The whole slow run in CI then stopped at 53.3 us, 130 ns after a rising clock edge, with "timestep too small, cause unrecorded", which is a time step cut by the truncation error and not a failed iteration, so mean_code stays void at that corner. At the slow corner LR, LM and LT fall and LC rises 125 to 140 ns after the clock edge (comparator_offset), so this stop lies at the end of the comparators' reset, as do the typical-corner stops of the looser settings in the next entry. 1 aF is under a hundredth of the gate capacitance of the smallest transistor in the design, and it adds no DC path, unlike the rshunt that the comparator rework removed. The option is set for every bench of signoff/nitdsm.toml.

Looser tolerances with the node capacitance
-------------------------------------------

With cshunt set, 20-clock runs of the modulator_dc deck (cut at 18.5 us, typical corner, on the extracted integrator1 and every other block's schematic, run by hand with ngspice) tried looser settings once each. trtol 7 stopped with "timestep too small, cause unrecorded" at 13.2 us, reltol 1e-3 at 8.0 us, and both together at 3.4 us, and both together at the slow corner at 2.8 us. The stops at the typical corner lie 85 to 88 ns after a rising clock edge, where LR, LM and LT fall and LC rises (84 to 93 ns in comparator_offset), and the one at the slow corner 91 ns after, near the fall of Ld. With a cshunt of 0.1 fF, reltol 1e-3 stopped at 7.3 us and trtol 7 at 6.0 us. quantizer_levels with reltol 1e-3 and cshunt (``signoff sim``, schematic netlists) read one wrong level at the typical corner and two at the fast corner, and stopped at the slow corner 2.3 ns after a clock edge, so that tolerance is too coarse for the comparators whatever the logic does. The modulator deck keeps reltol 1e-4 and XSPICE's trtol of 1, and a run stays at about 80 CPU minutes (signoff/pending, modulator_cpu).

Test-mode restart a clock late
------------------------------

The first clock that saw test_mode high still selected from the rotating pointer, and element 0 began a clock later, so after a reset in test mode the first window lasted 2^W + 1 clocks. The first test-mode clock now selects from element 0, and every window lasts 2^W clocks (logic_bench with a window of 2^3 clocks and at the default 2^17).

Unknown pointer hidden in simulation
------------------------------------

The selection arithmetic cast the pointer to int, which turns an unknown value into 0, so a copy of the logic with the pointer's reset removed still passed the Icarus reset test. The arithmetic now stays in four-state vectors, and the same copy reads 98 unknown output bits (logic_reset).

Output code undefined in reset
------------------------------

code had no reset and stayed unknown from the fall of rst_n to the first falling clock edge. It now resets asynchronously to 0. sel keeps no reset, because the DAC must follow the quantizer while rst_n is low, and it is defined from the first falling edge after rst_n falls.

Clock-tree dummy load read as an unannotated net
------------------------------------------------

The first timing of the routed logic failed its parasitic check on the output of a dummy load that the clock-tree builder places and connects to no net. flow/logic_timing.tcl now passes an unannotated output only when it drives no net, and any other unannotated driver still fails the run.

Model opamps without the script's delay term
--------------------------------------------

The loop-filter script fits each opamp with a delay all-pass, and gives int2 and the summer a lead with no lag, neither of which the model's opamp takes. The model drops the delay and puts a lag at a fifth of the lead's time constant, which keeps each loop bench's phase margin within 3 degrees of the script's at the typical corner and moves H∞ by 1 to 3% (tests/test_model.py).

Model unstable at 32 steps a clock
----------------------------------

With those lags the fourth-order Runge-Kutta step diverged below 96 steps a clock at the typical corner and below 128 at the fast corner. The model runs at 256 steps a clock, and stops with "not finite" when a state diverges.

Ideal-opamp NTF of the model off the script's
---------------------------------------------

With opamps of 120 dB and 1 GHz and no virtual-ground capacitance, the model's pulse bench gives H∞ 3.89 against the script's 3.09, while the in-band NTF agrees to 0.0001 dB. At that bandwidth the summer's own loop has 7.8 degrees of margin and rings near 40 MHz, so the sampled y depends on the shape of the DAC line and on the summing node's capacitance, which the model takes as a first-order lag and the script as eight RC segments. With the same lumped network in both, and with the measured opamps at each corner, the two agree within 1.5% in H∞. The test stays in as a listed miss (signoff/pending, model_ideal_ntf).

Quantizer trip points inside the nominal thresholds
---------------------------------------------------

The first staircase of the model's quantizer run read each comparator within 12 mV of its nominal threshold, (k - 4) x 137.1 mV. At the typical corner comparators 1, 2, 6 and 7 did not trip inside that window, and a wider one found every trip point 4 to 9% inside the nominal one (-384 and +390 mV for the outer pair at the typical corner, -376 and +382 mV at the fast corner, runs of python/nitdsm/blocks.py on the schematic netlists). The staircase now reads eleven levels 6 mV apart around 0.95 of each nominal threshold, and the model takes the trip points that it finds. The loop-filter script still assumes the nominal thresholds, so the quantizer's gain in the loop is a few percent above the one the script fitted.

Opamp fit against the nominal passives
--------------------------------------

The first block runs fitted each opamp to its loop bench against the nominal values of the generated include, scaled by the corner's RC. A Cx typed into the geometry (cx_w) then reached the bench but not the fit, which found a feedback factor above what its passives give and stopped, so the model gave no SNDR at all. The fit now takes the resistors and capacitors that the device runs measure at the corner. With the Cx of the planted fault the model then reads 72.3 dB of peak SNDR at the fast corner, and the design reads 87.2, 84.3 and 87.1 dB (``signoff sim signoff/nitdsm.toml model``).

A doubled Cx caught only by a stopped block run
-----------------------------------------------

The first Cx fault doubled Cx. The summer's loop bench then printed its own Cx-residual Error line inside the model's block runs, the block run stopped, and the model gave no SNDR, which is a crash and not a catch. The block runs now pass over the loop decks' swing and Cx-residual judgements, which their own rows hold, and the fault swaps two digits of cx_w instead (see the next entry for the result).

CI over its time limit with the model's block runs
--------------------------------------------------

In the clean-clone CI run of commit dc52f12 the spec phase took 110 minutes of wall time. Each typical modulator_dc transistor run took about 99 CPU minutes against 81 before, because other model runs shared the machine during its first half hour, and each modulator_dc run and model bench now adds about 9 CPU minutes of block runs, most of it the quantizer staircase of 79 clocks. The CI therefore ends past 120 minutes. Not mended (signoff/pending, ci_time and modulator_cpu).

Looser truncation control, third round
--------------------------------------

Three looser settings were tried again on the modulator_dc deck of the CI run of dc52f12, run by hand with ngspice on one thread. Cut at 18.5 us at the typical corner, the kit's settings took 48,291 accepted points and 779 CPU seconds. A charge floor of the truncation-error test ten times ngspice's default (chgtol 1e-13) took 27,624 points and 508 seconds, XSPICE's trtol raised from 1 to 2 took 38,607 points and 635 seconds, and raised to 3 took 33,952 points and 584 seconds. Whole runs with them stopped with "timestep too small, cause unrecorded". With chgtol 1e-13 the stops came at 5.41 us at the slow corner and at 33.7 us (+FS/2) and 1.87 us (-FS/2) at the typical corner, and with the default sparse solver in place of KLU at 7.35 us at the typical corner. With trtol 3 they came at 24.6 us at the typical corner, 37.6 us at the fast corner and 4.66 us at the slow corner, and with trtol 2 at 11.3 us at the slow corner. The trtol 2 runs at the typical and fast corners were still going at 55 us when they were stopped by hand to free the machine. An iteration limit of 50 (itl4) left the stop and the iteration count of the slow chgtol run unchanged, so the step is cut by the truncation error and not by failed Newton iterations. The two stops that were traced at the slow corner, at 5.41 us and 3.83 us, came where an RC delay of the clock generator crosses its receiver after the step had grown to 1 to 10 ns, the second one in the supply ramp at 0.83 V. Schmitt-trigger receivers in a trial netlist moved those stops to 6.0 and 7.1 us without removing them. The modulator deck keeps the kit's settings (signoff/pending, modulator_cpu).

ngspice as installed evaluates the devices on two OpenMP threads unless it is told otherwise. By hand that took 25% less wall time and 47% more CPU time than one thread (583 wall and 1,145 CPU seconds against 781 and 779). signoff starts every run with one thread, and the benches' own decks inherit that start-up file.

Fingers of the drawn opamp
--------------------------

Magic writes each finger and each dummy of the drawn ota_p as a device of its own, 146 MOSFETs where the schematic has 35, and a perf profile of a running modulator deck put about three quarters of its time in the PSP model. The benches of signoff/nitdsm.toml now take Magic's netlist with the parallel fingers of one geometry merged into one instance with m, and with the 16 dummies whose four terminals share one net left out (python/nitdsm/extracted.py, 43 instances, every capacitor kept). On the modulator_dc deck cut at 14 us at the typical corner the accepted points and iterations stayed the same (34,531 against 34,532 and 160,305 against 160,366), and the run took 12% less CPU time (549 against 626 seconds). int1_loop reads the same margins, 69.60 and 57.86 degrees. In the CI runs of b3e780c and ec23397 the modulator's mean codes were those of the runs before, and the slow-corner run went to 76.1 us before it stopped, where it had stopped at 19.8 us in the CI run of dc52f12.

Block runs one after another
----------------------------

The model's block runs at a corner ran one after another, and in the CI run of dc52f12 the quantizer staircase of 79 clocks took about ten of their eleven minutes. They now run side by side, the staircase as two decks over the windows of four and of three comparators, at a lower scheduling priority (nice 10) so that they leave the processor to the modulator's transistor runs beside them. A model bench at the typical corner (``signoff sim signoff/nitdsm.toml model --corner typical``) read the same figures as before (87.152, 88.742 and 87.412 dB) with its block runs done in about 4.5 minutes on a loaded machine, and the planted faults of nitdsm took 280 and 382 seconds in the two CI runs that followed, against 581.

Planted layout fault stopped in its build
-----------------------------------------

The first build of the merged netlist was part of ``make layout``, which is also the build of the planted layout fault of signoff/integrator1.toml. ``signoff extract`` refuses a layout that does not match its schematic, so the fault's build failed, and signoff counts a failed build as no catch. The merged netlist is now the target ``make extracted``, which ``make all`` builds and the layout fault's build does not, and the fault is caught by LVS again.

Model loops faster than the transistors
---------------------------------------

The model's opamp had no delay term, and a lead got a lag at five times its frequency, so every model loop had more margin than its bench (DR27). Read by the model's opamp response bench on the typical case of tests/cases, the margins were 76.5, 114.6 and 70.2 degrees against the benches' 69.6, 79.5 and 67.8 (int1, int2, summer). Each model opamp now carries its fitted delay as an all-pass state.

No delay left beside a lag at five times the lead
-------------------------------------------------

With the lag kept at five times the lead's frequency, the summer's loop with the script's bench figures at the slow corner (loopfilter.MEASURED) had 1.3 degrees less margin than its bench with no delay at all, so no delay could be fitted. The lag now sits at twenty times the lead's frequency, no shorter than 1.25 ns so that RK4 stays stable at 128 steps a clock, and the delay is fitted again beside it.

Middle trip point on the idle level
-----------------------------------

The first model bench at the slow corner with the quantizer drawn with mismatch stopped with "comparator 4 does not trip once inside its window". That comparator's trip point lay between 0 and +6 mV, and the two idle clocks at the start of the staircase, at 0 V, decided high where the same level inside the window decided low. The idle clocks only settle the quantizer after start-up, and the staircase no longer reads them as a trip.

Seeded units and trip points cost SQNR
--------------------------------------

With the DAC units and trip points of the seeded runs, the model bench at the typical corner gave an SQNR of 85.6 dB at -2 dBFS (model_sqnr, at least 86 dB), where the model with the nominal element and staircase and no opamp delays had given 87.4 dB (signoff/pending). Hand runs of the model on that parameter file without noise gave 85.4 dB with seven equal units and 87.3 dB with equal units and the trip points at 0.95 of the nominal thresholds, so the comparators' drawn offsets take about 1.9 dB. At the slow corner the bench gave 83.6 dB, and the same hand runs gave 85.2 dB with equal units, so there the drawn unit mismatch takes about 1.6 dB. The trip points are read on a 6 mV staircase, so each carries up to 3 mV of the staircase's own step. Not mended.

Bias start-up that leakage passes
---------------------------------

bias_startup timed the start-up to 90% of the run's own final current from the start of the supply ramp, and never judged the final current. With the start-up device XMS3 removed, the core crept up on the ramp's displacement current and met the row at the typical corner (19.36 us against 20). The bench now judges each current against a band of 0.6 to 2.0 times its design value and times from VDD at 90%. Without XMS3 that still gave 9.95 us at the typical corner and 0 us at the fast corner, where leakage at 125 C starts the core during the ramp, so a time alone cannot show the start-up. The bench now also holds the core of a second generator off at ng and voids the run when its start-up branch drives any mirror below its band. Without XMS3 the held mirror of ibias1 carries 3.7 pA, 3.5 nA and 0.19 uA at the slow, typical and fast corners, and with it 41, 47 and 45 uA (``signoff sim signoff/nitdsm.toml bias_startup``, schematic, and the same runs on a copy with tests/faults/startup.patch applied).

Loop open in reset winds up the model
-------------------------------------

sel now resets to elements 0 to 3 with rst_n, so the DAC no longer follows the quantizer while rst_n is low. The real-number model's opamps had no output limit, so its integrators wound up without bound through the reset. At the typical corner, with the loop-filter script's values and 37 reset clocks (the modulator bench's 12 us), the mean code over clocks 65 to 320 was off by -3.5 %FS at +FS/2 and +1.7 %FS at -FS/2 (tests/test_model.py, test_the_loop_settles_after_a_long_reset). In runs by hand of the same model through model_run.run_values, y peaked at 90 and 160 V and came back within 1.2 times its steady peak only 167 and 272 clocks after the release, and at the slow and fast corners after 150 to 303 clocks. With the loop closed in reset the same runs gave the ideal mean codes from the first clock. A trial copy of the model with every opamp output clipped at ±0.9 V settled within 8 to 11 clocks at the three corners and gave the ideal mean codes. With the block-run parameters of ``make model-parameters`` and the 64 reset clocks of the model reference in modulator_dc, the model's mean code at +FS/2 at the typical corner was 5.113, 1.95 %FS below the ideal 5.25, where model_agreement allows 0.5 %FS between model and transistors. No transistor run of modulator_dc was made with the new reset. The model tests that run through a reset were listed misses.

The cause was the model, not the circuit. Each transistor opamp clips where its output devices leave saturation, so its output and the charge behind it stay bounded while the loop is open. Each model opamp now holds its dominant state and its output inside a differential limit, and the dominant state stops at the limit instead of integrating on, so it leaves the clip as soon as its input turns. The limit is the loop bench's peak swing (out_swing_v) plus twice its output saturation margin (out_sat_margin_mv), which are read from the block runs of the model bench at the corner (python/nitdsm/blocks.py, output_limit). From ``make model-parameters`` (``signoff sim signoff/nitdsm.toml model`` at typical, slow and fast, schematic) the limits of int1, int2 and the summer are 0.934, 0.924 and 0.901 V at the typical corner, 0.882, 0.859 and 0.838 V at the slow corner, and 0.955, 0.963 and 0.937 V at the fast corner. tests/test_model.py checks a clipped first integrator against its known answer (test_a_clipped_integrator_stops_at_its_limit_and_recovers).

With those parameter files and 37 reset clocks, ``PYTHONPATH=python python3 -m nitdsm.reset_settling build/model/parameters/typical.txt build/model/parameters/slow.txt build/model/parameters/fast.txt`` gives the mean codes below over clocks 65 to 320. Settled is the first clock after the release from which abs(y) stays within 1.2 times its peak over that window.

=======  ========  =========  ===========  ================
Corner   vin_fs    Mean code  Error (%FS)  Settled (clock)
=======  ========  =========  ===========  ================
typical  +0.5      5.2539     +0.056       21
typical  -0.5      1.7461     -0.056       21
slow     +0.5      5.2578     +0.112       23
slow     -0.5      1.7422     -0.112       23
fast     +0.5      5.2539     +0.056       19
fast     -0.5      1.7461     -0.056       19
=======  ========  =========  ===========  ================

Note that the loop is still open while rst_n is low, so every opamp rests at its limit at the release, and the model gives 23 codes of 7 at +FS/2 (0 at -FS/2) before the loop comes back (the loop-filter script's values at the typical corner, 64 reset clocks). Tests that average the code from the first clock after the release take that in, and four of them stay listed misses in tests/test_model.py. In the tone runs of the model bench at the slow and typical corners, y stayed below the summer's limit after the first 100 clocks at -12, -2 and -1 dBFS. The model bench figures with the limits are in the design review (DR30). No transistor run of modulator_dc was made with the new reset.


Comparator phases from RC delays
--------------------------------

The clock generator made each comparator phase from an rppd delay into a cap_cmim, whose slow ramp crossed a weak receiver (DR25). Every stop traced at the slow corner and at looser tolerances lay where such a ramp crossed its receiver. The generator now makes every phase from the two edges of clk through standard cells. The rising edge samples (lc falls), starts the latch (l) and opens the hold (ld). The falling edge closes the hold one delay cell after the logic's clock edge, ends the latch, and runs the reset (lr, lt, lm) from a chain of ten delay-cell and or-gate stages before lc rises again. quantizer_levels at the typical corner, run with ``signoff sim signoff/nitdsm.toml quantizer_levels --corner typical``:

.. list-table::
   :header-rows: 1

   * - Generator
     - Accepted points
     - Rejected points
     - Iterations
     - Points a clock
     - CPU s
   * - RC delays, largest step 1 ns (commit a91c00e)
     - 8,242
     - 2,112
     - 35,350
     - 745
     - 106.4
   * - gate delays, largest step 5 ns (commit a86ba81)
     - 6,848
     - 2,577
     - 35,726
     - 620
     - 158.4

Both runs were made side by side on the same machine, which was shared with other ngspice runs, and the CPU seconds are ngspice's analysis time from ``rusage everything``. The gate delays took fewer points but as many Newton iterations, and each iteration cost more, because the new generator and comparator have about 250 more devices than the old ones, most of them in the delay chain. The gain of the new generator lies in the runs that it lets finish, not in CPU time: the whole modulator at the slow corner, which stopped at 76.1 us with the RC delays, ran to its end with the gate delays (77 to 84 CPU minutes a run at the three corners).

Latch tails held at vmid through the tracking phase
---------------------------------------------------

The first fix of DR26 kept the tail switches on until l rises. While the plates track y, x and y sit about 0.15 V above vmid, because the taps lie near 0.4 V and y near VDD/2, so with the tails at vmid the latch became a weak amplifier with gain through the whole tracking phase. quantizer_levels at the typical corner then read one level wrong, with 126 mV of latch-node overshoot. The tails now leak to vmid through the same weak-inversion pair as x and y, and lm still sets them to vmid.

Plates pushed past the rails by the latch
-----------------------------------------

With the latch working on x and y themselves, the regenerating node carried its floating plate by up to 0.8 V, so the plates reached 340 mV above VDD and 270 mV below ground at the typical corner, and the tap charge at lt depended on the decision, which moved the threshold of comparator 1 by 44 mV and read one level wrong. The latch now works on its own nodes xl and yl, which a transmission gate joins to x and y while lc is high and an nmos while lm is high, so neither x nor a floating plate sees the latch swing.

Operating point of the new clock generator at 1.08 V and -40 C
--------------------------------------------------------------

The first Newton step of the operating point with the sparse solver gave NaN on every node of the clock generator at the slow corner, and gmin stepping, source stepping and the transient operating point all failed after it. With ``.option klu`` or with ``noopiter`` the operating point converges. The comparator benches and summer_loop, which hold the quantizer, take KLU.

Clock edges after a long step
-----------------------------

With a largest step of 20 ns, and at one corner also with 10 ns, quantizer_levels stopped with "timestep too small" at the rising edge of clk after a quiet half clock, with ngspice naming vrefp. A tenth of a nanosecond of shift in the first edge, or the ladder's rppd segments replaced by ideal resistors in a trial copy, let the same deck run to its end, and a clock from a smooth source without breakpoints stopped in the same way. The cause inside the kit's resistor model was not found. quantizer_levels, comparator_offset and the quantizer staircase of the block runs take a largest step of 5 ns, with which they ran to their end at the three corners.

Start-up fault that voided its row
----------------------------------

With the start-up device removed, bias_startup printed "Error:" for a mirror below its band, and signoff voids a run on any error line, so the planted fault fault_startup gave no value instead of a failing one, and the CI of the previous submission failed. A current still outside its band at the end of the run now gives the run's length from VDD at 90% as the settle time, which fails the row, and the held-off generator is ramped like the other. With the fault the row reads 51 us at every corner, and 0 us without it.

Model bench past its time-out
-----------------------------

In a clean-clone CI trial of commit feef4ac, which shared the machine with four hand runs of modulator_dc, the model bench did not finish within its 30 minutes at any corner. Its block runs were started with nice 10, meant to yield to a transistor run of modulator_dc, and the single quantizer search deck starved behind the other benches' runs. The block runs are now niced only as the model reference of modulator_dc, and the model bench took 8 to 9 minutes a corner in the next CI run.

Looser tolerances for the modulator run
---------------------------------------

A transistor run of modulator_dc at the project's reltol of 1e-4 takes about 580 accepted points a clock, and a whole run 77 to 84 CPU minutes at the three corners, against the 25 that CI can give it. Looser settings were tried on 20-clock decks (12 us of reset, then 20 clocks at +FS/2, the deck of modulator_dc with a shorter stop, sources of commit a86ba81), and accepted only if the codes after the reset release equal those of the tighter run at the typical and the slow corners. The decks ran side by side with up to ten other ngspice runs, and the CPU seconds are ngspice's analysis time.

.. list-table::
   :header-rows: 1

   * - trtol, reltol, largest step
     - Corner
     - CPU s
     - Points a clock
     - Result
   * - 1, 1e-4, 5 ns
     - typical, slow
     - 1,646, 1,694
     - 1,184, 1,224
     - reference codes
   * - 7, 1e-4, 5 ns
     - typical, slow, fast
     - 856, 886, 892
     - 581, 600, 555
     - the reference codes at typical and slow
   * - 7, 3e-4, 5 ns
     - typical, slow, fast
     - 594, 594, 604
     - 387, 394, 375
     - the last three of 20 codes differ at typical
   * - 7, 5e-4, 5 ns
     - fast
     - 337
     -
     - stopped at 12.14 us
   * - 7, 1e-3, 5 ns
     - typical, slow, fast
     - 370, 367, 359
     - 239, 238, 232
     - the reference codes at typical and slow, stopped at 17.35 us at fast
   * - 7, 1e-3, 10 ns
     - typical, slow, fast
     -
     -
     - stopped at 5.31, 2.77 and 16.38 us

Whole-length runs at 1e-3 also stopped at the typical corner, at 52.5 us (+FS/2) and 42.7 us (-FS/2). Every stop after the supply ramp lay within 0.6 ns of the start of a rising clock edge, while clk rose through the clock generator's first inverter and nothing else in the circuit moved, either with "timestep too small, cause unrecorded" or with no message after 1,212 Newton iterations at one time point. The cause was not found. The modulator bench keeps the project's reltol of 1e-4 with trtol 7 and a largest step of 5 ns, so its runs outlast the CI's 25 minutes.

The quantizer_levels bench read every level at the three corners with reltol 3e-4 and 1e-3 as well, but its figure of the floating plates moved with the tolerance. Judged from the half-way point of lc's fall to the half-way point of lt's rise, the plates' worst distance inside the rails was 13.9, 17.2 and 19.9 mV at typical, slow and fast with 1e-4, -22.1, -30.4 and -2.2 mV with 3e-4, and -23.7 and -32.2 mV at typical and slow with 3e-5. The worst point lay at the end of the window, where the rising edge of lt lifts a plate by about 30 mV through the tap switch's overlap for a fraction of a nanosecond, and how much of that spike the time points caught depended on the tolerance. plate_range now judges the plates from the moment lc is off to the moment lt starts to turn on, both at 10% of VDD, and reads 114.5, 120.1 and 109.7 mV at typical, slow and fast with 1e-4, and 117.2 and 109.3 mV at slow and fast with 3e-5. The spikes at the edges of lc and lt fall outside the floating phase and are not judged by any row.

Reset chain that propagated at the rising edge
----------------------------------------------

A chain of ten plain delay cells from l carried the rise of l through all ten cells as well as its fall, so the rising edge drew about 150 more time points a clock in quantizer_levels. Each stage is now a delay cell and an or gate that also takes l, so the chain rises at once and only the fall of l travels through it.

Shorter reset chain
-------------------

A chain of six delay cells from l, without the or gates, was tried to cut the devices and the time points of the falling edge. lm then lasted about 2.5 ns at the typical corner, and quantizer_levels at the slow corner read one level wrong, with x and y 85.4 mV from vmid as lm opened (25.8 mV with the ten-stage chain). The chain stays at ten stages with their or gates.

Mid taps not reached at the slow corner
---------------------------------------

With 2 um tap switches the plates on the taps near VDD/2 did not settle within lm at 1.08 V and -40 C, where both halves of each switch sit near their threshold, so the quantizer staircase of the model's block runs found comparator 2 tripping more than 30 mV below its window and the model bench stopped. With 4 um switches the staircase at the slow corner reads comparator 2 18 mV below 0.95 of its nominal trip point, inside its window. Their charge kicks the floating plate by up to 32 mV past a rail when lt opens, for the few hundred picoseconds before lc closes, which plate_range leaves out because it judges the plates from the sample to their return to the taps.

Reset settling at the slow corner
---------------------------------

x and y must stand within 1 mV of each other and of vmid as lm opens (reset_settling). The nmos reset switches pass vmid at about 0.43 V with the gate at VDD, which at 1.08 V and -40 C leaves them near their threshold. The attempts made, each with quantizer_levels at the slow corner:

.. list-table::
   :header-rows: 1

   * - Reset switches and chain
     - Worst x, y error at slow
   * - 2 um to vmid, 1 um between the nodes, ten stages
     - 30.1 mV
   * - 4 um and 8 um to vmid, 2 um between the nodes, 1 and 2 um tail switches
     - 33.7 to 35.7 mV
   * - 2 um to vmid with 4 um tap switches
     - 25.8 mV (8.8 mV at typical, 4.4 mV at fast)

The largest error belongs to the comparators at the extreme levels of quantizer_levels, whose x and y start the reset furthest from vmid, and it decays with a time constant of about 12 ns at the slow corner, several times the length of lm. The row stands open.

Cost of the quantizer's block run
---------------------------------

The staircase of the model's block runs read each comparator at eleven levels 6 mV apart, in two decks of 46 and 35 clocks. In a model bench at the typical corner (``signoff sim signoff/nitdsm.toml model --corner typical``, schematic, quantizer seed 8) the two decks took 470 and 368 CPU s of the block runs' 929 CPU s, and the bench took 945 CPU s in all.

A first search went round the seven comparators, one probe each in rising order with a clock at the lowest code before each round, so that every comparator had decided 0 in the clock before its probe. It reached 2 mV in 29 clocks at the typical corner and 37 at the slow corner, but at the slow corner its trip points lay up to 12 mV inside the staircase's. There the previous level of y, not only the previous decision, moves the trip point, since x and y keep part of their previous swing through the reset (Reset settling at the slow corner). In a trial deck at the slow corner comparator 6 decided 0 at 270 mV after clocks at 264 and 266 mV, and 1 once and 0 once after a clock at 137 mV.

The block run now counts a decision only where y rose to it by at most 6 mV from a clock that the comparator decided 0, as on the staircase. Each comparator in turn climbs in 6 mV steps from 12 mV below 0.95 of its nominal trip point to its first counted 1, and climbs again from below that step in 2 mV steps. Runs of the quantizer deck of python/nitdsm/blocks.py with quantizer seed 8 on the schematic netlists gave, in mV:

.. list-table::
   :header-rows: 1

   * - Comparator
     - Staircase, typical
     - Search, typical
     - Staircase, slow
     - Search, slow
   * - 1
     - -387.9
     - -389.9
     - -399.9
     - -397.9
   * - 2
     - -263.6
     - -263.6
     - -281.6
     - -279.6
   * - 3
     - -127.3
     - -127.3
     - -127.3
     - -129.3
   * - 4
     - -3.0
     - -1.0
     - -3.0
     - -1.0
   * - 5
     - 139.3
     - 141.3
     - 145.3
     - 143.3
   * - 6
     - 257.6
     - 259.6
     - 275.6
     - 271.6
   * - 7
     - 387.9
     - 389.9
     - 399.9
     - 397.9

Every search bracket lies inside the staircase's bracket or meets it at one level. Comparator 6 at the slow corner differs by 4.0 mV, because the staircase decided 0 and the search 1 at 272.57 mV, both after a clock decided 0 at 266.57 mV. The search took 47 clocks and 455 CPU s at the typical corner (28,495 accepted points, 27% of the points rejected) and 50 clocks and 521 CPU s at the slow corner. The model bench at the typical corner with it took 542 CPU s, of which the quantizer took 449 CPU s.

With reltol 1e-3 in the quantizer deck the search took 209 and 215 CPU s, and gave the same trip points at the typical corner, but moved comparators 1, 2 and 4 by 2 mV at the slow corner, so the deck keeps the header's 1e-4.
