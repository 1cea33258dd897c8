Design failures
===============

Each entry records a failure met while the design was built, its cause and the fix taken.

Bias current twice its target
-----------------------------

The first constant-gm generator used 2 x 35 kOhm of rppd, sized for a weak-inversion core, and gave 2.14 uA per branch at the typical corner. The core runs in moderate inversion at 1 uA, where the current falls faster than 1/R. The resistor was raised to 2 x 60 kOhm, which gives 1.04 uA in ibias2 at the typical corner (bench bias_startup).

Verilator library named after no source
---------------------------------------

ngspice's vlnggen script names its shared library after the first argument that ends in ``.v``. The logic is SystemVerilog (``.sv``), so the library came out as a hidden file ``.so``. The Makefile renames it to build/logic/nitdsm_cosim.so and fails when vlnggen wrote nothing.
