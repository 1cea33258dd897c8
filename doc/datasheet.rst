nitdsm datasheet
================

nitdsm is a second-order continuous-time delta-sigma modulator for IHP SG13G2 (sg13_lv devices). It converts a 24 kHz band at a 3.072 MHz clock into a 3-bit code stream, for a decimation filter that follows it off the block.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vrefp, vrefn
     - reference input
     - 0.7 V and 0.1 V, from a low-impedance source. They carry the DAC and ladder current.
   * - inp, inm
     - analog input
     - differential input, full scale ±0.6 V around 0.4 V. The input resistors (50 kOhm per side) load the source.
   * - clk
     - digital input
     - 3.072 MHz, 50% duty. The input is sampled on the rising edge.
   * - rst_n
     - digital input
     - active low, held low for at least two clocks with clk running. It resets the DWA pointer, the test-mode window and code, and sets the DAC selection to elements 0 to 3.
   * - test_mode
     - digital input
     - freezes the DWA rotation for the unit-weight test
   * - code[2:0]
     - digital output
     - the number of comparators above their threshold, registered on the falling edge of clk. It reads 0 from the fall of rst_n until the first falling edge of clk after rst_n rises.

Operation
---------

The input is integrated against the seven-element DAC, and a second integrator and the summing amplifier shape the quantization noise away from the signal band. The code is the ones count of the seven comparators, so a bubble in the thermometer code costs one level at most. The mean of the code over a long record is 3.5 (1 + vin_fs) for a DC input of vin_fs x 0.6 V differential.

The DAC elements are rotated by data-weighted averaging. Each clock selects as many elements as the code, starting at the pointer, and the pointer advances by the code modulo 7. From the fall of rst_n the DAC selects elements 0 to 3, with the clock running or stopped, and the pointer stays at element 0. The loop is open until rst_n rises, and the first falling edge of clk after that selects from element 0.

The code and the DAC selection are registered on the falling edge of clk. The loop is designed for that half clock of excess delay, which the feed-in capacitor Cx compensates.

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Time from the rising edge of clk
   * - input sampled, comparators decide
     - 0
   * - therm valid at the logic
     - 90 ns at the latest
   * - code and DAC selection registered
     - 162.8 ns (falling edge)
   * - sel settled at the DAC switches
     - 165.8 ns at the latest

The logic is timed at these figures by the OpenROAD flow (flow/nitdsm_logic.sdc). rst_n and test_mode may change within 50 ns of a rising edge.

Test mode
---------

The first falling edge of clk that samples test_mode high selects from element 0, and the pointer advances by one element every 2^17 clocks (42.7 ms) from then on. Within a window with the pointer at p, code c uses elements p to p + c - 1 (mod 7). When test_mode falls, the rotation resumes from the element at which the pointer stands. A reset in test mode restarts the test at element 0 on the first clock after rst_n rises.

The unit weights are measured as follows.

1. Apply a DC input near +FS/4, raise test_mode and wait for the first window boundary.
2. Record the histogram of the code in each of seven windows. The mean DAC output of a window is a known linear combination of the seven unit weights, and it equals the input.
3. Repeat at a DC input near -FS/4, so that the integrator's offset drops out of the difference.
4. Solve the fourteen equations for the seven weights by least squares.

Units match to about 0.03%, and one count in a window of 2^17 clocks is worth about 0.003% of a unit, so the windows must not be shortened on the tester.

Layout
------

The first integrator is drawn (layout/integrator1.tcl, run by ``make layout``). Its input pair sits in two mirrored ABBA rows with dummies at both ends, Rin and the fourteen DAC resistors form one interleaved rppd array of 8 segments per DAC resistor with dummies, and C1 is a common-centroid array of four cap_cmim units per side. The block measures 240.9 by 453.1 um. The picture below is drawn from the GDS by layout/picture.py (``make layout-png``).

.. image:: integrator1_layout.png
   :width: 50%

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - clock
     - 3.072 MHz, 50% duty
   * - signal band
     - 20 Hz to 24 kHz (OSR 64)
   * - references
     - Vrefp 0.7 V, Vrefn 0.1 V

The table gives every row of the specification at each corner. The rows come from the clean-clone CI run of commit b73bfaa, except the four rows of the whole modulator, which that run cuts at 15 minutes and which come from hand runs of modulator_dc on the same circuits (README). The transistor rows simulate integrator1 as its extracted layout, with the parallel fingers of each device merged, and every other block as its schematic. The model rows take their parameters from block runs at each corner, and the logic rows come from logic_bench, logic_reset and the flow script. A row marked open is listed in signoff/pending with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - Source
   * - peak SNDR in 24 kHz
     - at least 78 dB
     - 86.7
     - 83.7
     - 86.4
     - model
   * - dynamic range (SNDR at -60 dBFS plus 60 dB, stretch row)
     - at least 86 dB
     - 86.1
     - 78.2
     - 84.0
     - model
   * - first-integrator noise at 125 C, .noise estimate
     - at most 25 uV
     - 15.9
     - 16.7
     - 15.0
     - extracted
   * - first-integrator phase margin
     - at least 60 deg
     - 69.6
     - 69.8
     - 70.1
     - extracted
   * - comparator offset sigma, 30 seeded samples
     - at most 18 mV
     - 4.17
     - 4.59
     - 4.75
     - schematic
   * - mean code error at +FS/2
     - within 1.5 %FS
     - 0.000
     - +0.056
     - 0.000
     - extracted
   * - model against transistors at +FS/2
     - within 0.5 %FS
     - +0.056
     - +0.056
     - 0.000
     - model and extracted
   * - mean code error at -FS/2
     - within 1.5 %FS
     - 0.000
     -
     -
     - extracted
   * - supply current, 1.2 V, 27 C
     - at most 250 uA
     - 112.6
     -
     -
     - extracted
   * - INT2 and summer phase margins, differential and common mode
     - at least 45 deg
     - 63.5 or more
     - 69.0 or more
     - 58.5 or more
     - schematic
   * - bias start-up, from VDD at 90% to every current in its band
     - at most 20 us
     - 0
     - 0
     - 0
     - schematic
   * - logic bench failures, reset unknowns, router violations
     - 0
     - 0, 0, 0
     -
     -
     - RTL and routed logic
   * - routed logic setup and hold slack, slow and fast Liberty with 5% derate
     - at least 0 ns
     - 2.102 and 0.19
     -
     -
     - routed logic

The SNDR against input level and the long spectrum below come from ``make sweep`` and ``make spectrum`` (doc/sweep.rst and doc/spectrum.rst, model with block-run parameters). The NTF is the loop-filter script's, beside the model's from its pulse bench.

.. image:: sndr_level.png
   :width: 60%

.. image:: spectrum.png
   :width: 60%

.. image:: ntf.png
   :width: 60%

The unit-weight procedure above was run on the model in test mode with seeded unit values (``make test-mode``, doc/test_mode.rst).
