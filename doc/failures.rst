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
