Corner crossings
================

Each block's shortest bench was run once at the corners where the specification's ranges cross, outside CI, with

.. code-block:: sh

   make crossings CROSSING_BENCHES="int1_loop int2_loop summer_loop bias_startup comparator_offset quantizer_levels int1_noise"

which runs ``signoff sim benches/crossings.toml BENCH`` at four corners. slow is the project's own slow corner (ss, 1.08 V, -40 C, wcs passives). fast_low_supply is ff at 1.08 V and 125 C with bcs passives. slow_mos_fast_passives is ss at 1.08 V and -40 C with bcs passives, and fast_mos_slow_passives is ff at 1.32 V and 125 C with wcs passives. Every row of signoff/nitdsm.toml is judged there as in CI, and comparator_offset and quantizer_levels draw 5 seeded samples at each corner. int1_loop and int1_noise simulate the extracted integrator1, and the other benches the schematic. modulator_dc was not run at these corners (signoff/pending).

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow
     - fast_low_supply
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - int1_loop pm_deg
     - 69.8
     - 71.0
     - 68.3
     - 71.3
   * - int1_loop pm_cm_deg
     - 60.0
     - 55.4
     - 58.5
     - 57.8
   * - int1_loop out_sat_margin_mv
     - 196
     - 115
     - 192
     - 241
   * - int1_noise noise_uv (125 C)
     - 16.7
     - 15.1
     - 15.6
     - 16.0
   * - int2_loop pm_deg
     - 87.3
     - 73.1
     - 82.2
     - 76.3
   * - int2_loop pm_cm_deg
     - 78.6
     - 76.7
     - 77.0
     - 77.7
   * - int2_loop out_sat_margin_mv
     - 287
     - 219
     - 282
     - 343
   * - summer_loop pm_deg
     - 74.1
     - not measured
     - 69.7
     - 64.7
   * - summer_loop pm_cm_deg
     - 69.2
     - not measured
     - 65.3
     - 62.3
   * - summer_loop out_sat_margin_mv
     - 52.8
     - **-18.0**
     - 46.9
     - 109
   * - summer_loop cx_residual_pct
     - 0.13
     - 0.07
     - 0.06
     - 0.50
   * - bias_startup settle_us
     - 7.10
     - 6.35
     - 7.16
     - 6.17
   * - quantizer_levels wrong_levels, nominal and 5 seeded
     - 0
     - 0
     - 0
     - 0
   * - quantizer_levels overshoot_mv
     - 12.1
     - 8.4
     - 12.4
     - 9.8
   * - quantizer_levels vmid_mv
     - 426
     - 364
     - 444
     - 413
   * - quantizer_levels droop_xy_mv, worst of 5 seeded
     - 0.04
     - **1.04**
     - 0.11
     - 0.61
   * - comparator_offset runs finished of 5
     - 5
     - 5
     - 5
     - 5
   * - comparator_offset offset_mv
     - -4.6 to 7.9
     - -2.6 to 8.4
     - -4.4 to 8.6
     - -2.6 to 7.6
   * - comparator_offset hysteresis_mv
     - 0.25 to 1.75
     - -0.25 to 0.25
     - **0.75 to 7.25**
     - -0.25 to 0.25

Misses
------

At fast_low_supply the summer's output devices leave saturation at the loop's peak swing of y (0.732 V differential), by 18 mV, and the bench fails, so its margins are not measured there. The quantizer rows above come from a second run of the two comparator benches, after their largest time step was set to 1 ns (``make crossings CROSSING_BENCHES="comparator_offset quantizer_levels" JOBS=3``), and every one of their runs finished. At slow_mos_fast_passives two of the five seeded comparator_offset runs show 5.75 and 7.25 mV of hysteresis, over the 5 mV bound. At fast_low_supply one seeded quantizer_levels run shows 1.04 mV of x - y droop at comparator 4 while it tracks, over the 1 mV bound. None of these is mended yet, and each stands in signoff/pending. These runs were made before the benches set 1 aF from each node to ground (cshunt), and they were not made again after it.
