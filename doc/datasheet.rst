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
     - active low, held low for at least two clocks with clk running. It resets the DWA pointer, the test-mode window and code.
   * - test_mode
     - digital input
     - freezes the DWA rotation for the unit-weight test
   * - code[2:0]
     - digital output
     - the number of comparators above their threshold, registered on the falling edge of clk. It reads 0 from the fall of rst_n until the first falling edge of clk after rst_n rises.

Operation
---------

The input is integrated against the seven-element DAC, and a second integrator and the summing amplifier shape the quantization noise away from the signal band. The code is the ones count of the seven comparators, so a bubble in the thermometer code costs one level at most. The mean of the code over a long record is 3.5 (1 + vin_fs) for a DC input of vin_fs x 0.6 V differential.

The DAC elements are rotated by data-weighted averaging. Each clock selects as many elements as the code, starting at the pointer, and the pointer advances by the code modulo 7. While rst_n is low the pointer stays at element 0 and the DAC still follows the quantizer, so the loop never opens.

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

The measured figures, each with the run that made it and whether it comes from the schematic, an extracted layout or the model, are in the results table of the README. The rows not met yet are listed in signoff/pending.
