Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow, beyond the three sign-off corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - avdd
     - dvdd
     - Temperature
     - Resistors, capacitors, bipolars
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - 0 C
     - typical
   * - fast_hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 70 C
     - bcs
   * - slow_bcs
     - ss
     - 3.0 V
     - 1.08 V
     - 0 C
     - bcs
   * - fast_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - 70 C
     - wcs
   * - avdd_high_dvdd_low
     - tt
     - 3.6 V
     - 1.08 V
     - 27 C
     - typical
   * - avdd_low_dvdd_high
     - tt
     - 3.0 V
     - 1.32 V
     - 27 C
     - typical

The run was ``signoff sim bench/crossings.toml blk_integrator blk_dac blk_leakage blk_bias
blk_comparator blk_clkdrv stability -j 5`` (9 min 25 s of wall time, 46 CPU minutes), with
``tabrel_dac`` extracted (capacitance only) from the layout as it stood before the g bar was
raised from 1.25 to 2 um above the auto-zero pair, and the other blocks as schematics. That
change moved azb's extracted coupling into g by 0.007 fF; the block benches were not rerun
after it. The comparator figures also predate the comparator testbench's 1 kohm source for
vin, which did not move its figures at tt (``signoff sim signoff/tabrel.toml blk_comparator
--corner tt``: no decision error, slowest decision 8.96 ns); the crossings were not rerun
with it.

The DAC rows below come from a later run of the DAC bench alone, after the trim slices
were resized (``signoff sim bench/crossings.toml blk_dac --samples 0 -j 1``, 6 min 32 s of
wall time, 6.4 CPU minutes, extracted core). The other benches, which load the same core,
were not rerun after that change. It left the currents at code 32 as they were, the
slices' gate area on vp the same and on vn 3% smaller.

No block stopped working at any crossing, and no figure below crosses a limit or a budget
of the plan, so no row was added and nothing was listed in ``signoff/pending``.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure (bench)
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - avdd_high_dvdd_low
     - avdd_low_dvdd_high
   * - Charge on C1 10 us after the release, zero input, fC (blk_integrator ``release_fc``;
       budget 20 fC once a conversion)
     - -13.1
     - -18.6
     - -16.9
     - -9.5
     - -9.7
     - -13.4
   * - Integrator lag, us (blk_integrator ``lag_us``)
     - 2.27
     - 2.22
     - 2.35
     - 2.43
     - 2.02
     - 2.01
   * - Ramp slope against 20 nA / 1 pF, % (blk_integrator ``slope_error_pct``; C1's
       capacitor corner, which the modulator cancels)
     - -1.7
     - +8.2
     - +8.8
     - -10.9
     - -1.9
     - -1.9
   * - Integrator supply current, uA (blk_integrator ``iavdd_ua``)
     - 3.27
     - 3.21
     - 3.27
     - 3.21
     - 3.25
     - 3.25
   * - +Iref and -Iref at trim code 32, nA (blk_dac)
     - 198.70, 198.70
     - 198.98, 198.97
     - 198.79, 198.78
     - 198.83, 198.81
     - 198.79, 198.78
     - 198.79, 198.78
   * - PMOS trim steps 30-31, 31-32, 32-33, LSB (blk_dac; LSB 0.51 to 0.52 nA)
     - 1.005, 0.998, 0.995
     - 0.999, 1.014, 0.990
     - 1.005, 0.995, 0.995
     - 0.998, 1.016, 0.990
     - 1.004, 0.996, 0.996
     - 1.005, 0.997, 0.995
   * - NMOS trim steps 30-31, 31-32, 32-33, LSB (blk_dac; LSB 0.51 to 0.52 nA)
     - 1.048, 1.033, 0.953
     - 1.028, 1.048, 0.954
     - 1.047, 1.026, 0.954
     - 1.043, 1.098, 0.936
     - 1.061, 1.045, 0.941
     - 1.044, 1.026, 0.957
   * - Trim reach at codes 0 and 63, +Iref, % of code 32 (blk_dac ``reach_p_low_pct``,
       ``reach_p_high_pct``; rows -8% and +7.75%)
     - -8.36, +8.10
     - -8.26, +8.00
     - -8.36, +8.10
     - -8.26, +7.99
     - -8.32, +8.06
     - -8.32, +8.06
   * - Trim reach at codes 0 and 63, -Iref, % of code 32 (blk_dac ``reach_n_low_pct``,
       ``reach_n_high_pct``)
     - -8.25, +7.98
     - -8.43, +8.15
     - -8.25, +7.99
     - -8.43, +8.14
     - -8.32, +8.05
     - -8.32, +8.05
   * - Mean trim step, +Iref and -Iref, % (blk_dac ``step_p_mean_pct``, ``step_n_mean_pct``;
       rows 0.225 to 0.275%)
     - 0.261, 0.258
     - 0.258, 0.263
     - 0.261, 0.258
     - 0.258, 0.263
     - 0.260, 0.260
     - 0.260, 0.260
   * - WE leakage, pA (blk_leakage ``leak_we_pa``; budget 50 pA)
     - -0.008
     - 1.66
     - -0.012
     - 5.53
     - -0.061
     - 0.007
   * - Amplifier bias, uA, and its settling after power-up, us (blk_bias ``ibamp_0v8_ua``,
       ``settle_amp_us``)
     - 0.462, 35.2
     - 0.455, 36.9
     - 0.462, 35.0
     - 0.455, 37.3
     - 0.459, 34.7
     - 0.459, 37.3
   * - Comparator decision errors of 13, and slowest decision, ns (blk_comparator)
     - 0, 9.62
     - 0, 8.99
     - 0, 9.62
     - 0, 8.63
     - 0, 8.82
     - 0, 9.17
   * - Clock driver: az off before the resets, ns, and int on after az off, ns
       (blk_clkdrv ``d_az_off_ns``, ``d_int_on_ns``)
     - 2.15, 12.96
     - 1.46, 10.92
     - 2.15, 12.96
     - 1.04, 8.83
     - 1.93, 11.73
     - 1.06, 8.61
   * - Loop phase margin, integrate and auto-zero, degrees (stability; at least 60)
     - 118.8, 74.0
     - 112.6, 75.0
     - 117.9, 72.8
     - 114.0, 77.0
     - 116.6, 74.8
     - 116.6, 74.8
   * - Amplifier DC gain, dB, and unity-gain frequency in integrate, kHz (stability)
     - 92.8, 88.2
     - 85.4, 66.2
     - 92.8, 84.5
     - 83.3, 71.2
     - 89.3, 80.1
     - 92.0, 80.0
   * - Smallest output saturation margin, mV (stability ``sat_margin_high_mv``,
       ``sat_margin_low_mv``)
     - 120
     - 62
     - 120
     - 146
     - 141
     - 98

Every clock-driver output reached its rail at every crossing (``lvl_*``), and both DAC arrays
were monotonic over steps 30 to 33 at every crossing (``monotonic_up``, ``monotonic_dn``).
The smallest output saturation margin, 62 mV at fast_hot_low on the high side of vout, is
the one figure to watch: it is the stability bench's replica at vout = 2.4 V, the top of the
integrate-phase range, and it stays positive.

Negative end of the range at the narrowest window
-------------------------------------------------

The window detector is narrowest with fast devices at 3.6 V and 0 C, where ``blk_window``
trips at +314 and -315 mV (``signoff sim signoff/tabrel.toml blk_window --corner ff_hot
--at temp=0``). The ``range_end`` cases were run there once, outside CI, with ``signoff sim
signoff/tabrel.toml range_end --corner ff_hot --at temp=0 --at
range_input=-200n,-190n,-180n`` (ff_hot's passives and a 1.32 V dvdd, 0 C), before and after
the plate reset was moved behind the integrate switch. The run before the change had the
deck's first step cap of 10 ns, the run after it 50 ns.

.. list-table::
   :header-rows: 1

   * - Input
     - OSR=16, before (6a07fd3)
     - OSR=64, before
     - OSR=16, after (96fb8c9)
     - OSR=64, after
   * - -200 nA
     - code 2, ``ovr`` set, peak 333 mV
     - code 36, ``ovr`` set, peak 322 mV
     - code 1, clear, peak 186 mV
     - code 1, clear, peak 184 mV
   * - -190 nA
     - code 2, ``ovr`` set, peak 330 mV
     - code 2, ``ovr`` set, peak 236 mV
     - code 1, clear, peak 125 mV
     - code 2, clear, peak 129 mV
   * - -180 nA
     - code 2, ``ovr`` set, peak 326 mV
     - code 4, ``ovr`` set, peak 183 mV
     - code 1, clear, peak 88 mV
     - code 4, clear, peak 85 mV

The ideal codes are 0, 0.375 and 0.75 at OSR=16 and 0, 1.575 and 3.15 at OSR=64. Before the
change each OSR=64 conversion was flagged by the hold that its OSR=16 predecessor started,
and at -200 nA its code was 36. After it no conversion is flagged, and every code is within
one of the ideal.
