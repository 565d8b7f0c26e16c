Tabrel datasheet
================

Tabrel is one potentiostat channel for an implantable neurochemical-sensing chip, a hard
macro on IHP SG13G2. It holds the working electrode at the virtual ground of a current
integrator and converts the redox current, full scale ±200 nA at G=1, with a current-mode
first-order incremental delta-sigma modulator. The 1-bit switched-current DAC feeds the
integrating node for one clock cycle in every G and steers to a shunt at vref otherwise, so
the range is set by duty cycle (gain modulation). A conversion lasts G·OSR cycles of the
2 MHz clock.

The analog blocks are hand-written SPICE on sg13_hv devices, the control is SystemVerilog on
sg13g2_stdcell. The drawn core (``tabrel_dac``: DAC sources, trim arrays, every switch on
the integrating node, the amplifier's input device, C2 and the auto-zero switch) passes DRC
and LVS, and every result below was simulated with it extracted.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Pin
     - Direction
     - Supply
     - Meaning
   * - we
     - analog
     - avdd
     - Working electrode, held at vref by the integrator. Positive current flows out of the
       electrode into we and raises the code.
   * - vref
     - in
     - avdd
     - Electrode potential, reset level of we and of the DAC shunt, 1.5 V nominal, 1.2 to
       1.8 V, decoupled at the chip level
   * - vmid
     - in
     - avdd
     - Reset level of vout and comparator threshold, 1.65 V
   * - iref
     - in
     - avdd
     - 200 nA reference current, sunk by the macro
   * - trim_p[5:0], trim_n[5:0]
     - in
     - avdd
     - Static trim codes of the +Iref and -Iref arrays, 0.25% of Iref a step, 32 at mid-scale
   * - clk
     - in
     - dvdd
     - 2 MHz clock
   * - rst_n
     - in
     - dvdd
     - Reset, asserted low; every switch goes to its reset state at once
   * - gain[7:0]
     - in
     - dvdd
     - G-1, so that G runs from 1 to 256
   * - osr[7:0]
     - in
     - dvdd
     - OSR-1, so that OSR runs from 1 to 256; OSR below 4 gives no code
   * - shunt
     - in
     - dvdd
     - Test mode that holds the DAC on the shunt for the whole conversion
   * - code[7:0]
     - out
     - dvdd
     - Number of decisions of 1 (vout below vmid) in the last conversion
   * - ready
     - out
     - dvdd
     - One-cycle strobe when code and ovr are updated, two cycles after the conversion ends
   * - ovr
     - out
     - dvdd
     - The last conversion was out of range: vout left the window detector's band while
       integrating, or the hold after an overload before it was shorter than 36 us
   * - avdd, dvdd, vss
     - supply
     -
     - Analog and logic supplies and their one ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 2 MHz
   * - iref
     - 200 nA
   * - Electrode as simulated
     - Randles cell, Rs 10 kohm, Cdl 100 pF, Rct 100 Mohm

The sign-off corners are tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, 0 C, worst-case
passives) and ff_hot (3.6 V, 1.32 V, 70 C, best-case passives), with five fixed-seed mismatch
samples at tt where matching matters.

Conversion
----------

The ideal code is (OSR-1)/2·(1 + G·Iin/Iref), from 0 to OSR-1, so one LSB is
2·Iref/(G·(OSR-1)): 1.569 nA at G=1 and OSR=256. The first G cycles of each conversion are
the reset: we goes to vref, C1's plate to vmid, and the amplifier auto-zeroes. Integration
then runs for G·(OSR-1) cycles, with one comparator decision at the end of each group of G
cycles and one DAC pulse in the first cycle of the next group. Conversions run back to back
from the release of ``rst_n``. Settings are taken at the start of a conversion. ``code``,
``ovr`` and ``ready`` are published on the second rising edge after the conversion ends,
so that the window detector's last samples count for it, and ``ready`` rises for one cycle
every G·OSR cycles. A ``rst_n`` in those two cycles discards the code. The phases against the clock are in
``doc/timing.rst``.

The codes are set once by trim at 27 C, 3.3 V, G=1 and OSR=256 (``doc/trim.rst``) and held
over supply and temperature.

Leakage on WE is taken at the vref of use. At ff_hot it is 11.06 pA at 1.2 V, 5.50 pA at
1.5 V and 2.80 pA at 1.8 V (``blk_leakage``, extracted core), and at tt and ss_cold it stays
under 0.04 pA over that range. The model takes it at the vref of the deck it is compared
with.

Results
-------

Each row of the specification and each own row of the project, with its limit, the figure
at each corner (and the span over the mismatch samples), the worst margin over all of them,
and the netlist. "extracted core" means ``tabrel_dac`` extracted from its layout (capacitance
only) and reduced by ``make extracted`` (parallel strips and resistor segments merged,
capacitors under 0.1 fF moved to ground except on g, we, vout and x), with the other analog
blocks, the window detector among them, as schematics with estimated wire loads. The noise is an
estimate from ``.noise`` in the integrate phase, because ngspice has no periodic noise
analysis. The logic and flow rows run once, on RTL and on the routed control.

The untrimmable offset (``offset_untrimmable``) is taken in shunt mode at zero input, G=1 and
OSR=256. Most of it is the charge that lands on C1 once per conversion as integration
begins, and that charge adds to it in inverse proportion to the conversion length, so a
shorter conversion shows a larger equivalent current.

In the clean-clone run on commit c0f9318, power at tt is 21.5 µW from avdd and 6.2 µW from dvdd, with the control as kit cells from
Yosys over one conversion; the window detector takes about 3.0 µW of it (``blk_window`` at tt). The OpenROAD flow's
own report for the routed control gives 13.4 µW at its fast corner (1.32 V, -40 C), with
OpenSTA's default switching activity rather than the control's own, so it does not stand for
the power row.

.. results: written by python3 -m tabrel.datasheet

Figures from the clean-clone .ci/run of 25 December 2026 on commit fff5ace (5,474 s, SIGNOFF PASS for both configurations).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - 5 samples at tt
     - Worst margin
     - Simulated on
   * - offset_trimmed
     - ±4 codes
     - 0.5
     - 0.5
     - -0.5
     -
     - 3.5
     - transistors, extracted core
   * - offset_trimmed_mismatch
     - ±4 codes
     -
     -
     -
     - -0.5 to 0.5
     - 3.5
     - transistors, extracted core
   * - gain_error_trimmed
     - ±2 %
     - 0.3922
     - 0.3922
     - 0.3922
     -
     - 1.608
     - transistors, extracted core
   * - gain_error_trimmed_mismatch
     - ±2 %
     -
     -
     -
     - -0.1307 to 0.915
     - 1.085
     - transistors, extracted core
   * - offset_untrimmable
     - ±1 nA
     - 0.4907
     - 0.3961
     - 0.6359
     -
     - 0.3641
     - transistors, extracted core
   * - gain_modulation
     - ±2 codes
     - 0
     - 0
     - 0
     -
     - 2
     - transistors, extracted core
   * - noise
     - ≤ 1 pA/rtHz
     - 0.285
     - 0.2762
     - 0.2968
     -
     - 0.7032
     - transistors, extracted core
   * - noise_stretch (stretch)
     - ≤ 0.5 pA/rtHz
     - 0.285
     - 0.2762
     - 0.2968
     -
     - 0.2032
     - transistors, extracted core
   * - power
     - ≤ 35 uW
     - 28.21
     -
     -
     -
     - 6.792
     - transistors, extracted core
   * - function_typical
     - ±3 codes
     - 0.875
     -
     -
     -
     - 2.125
     - transistors, extracted core
   * - function
     - ±3 codes
     - 0.875
     - 0.875
     - 0.875
     -
     - 2.125
     - transistors, extracted core
   * - stability_integrate
     - ≥ 60 deg
     - 116.8
     - 119.9
     - 112.8
     -
     - 52.78
     - transistors, extracted core
   * - stability_autozero
     - ≥ 60 deg
     - 74.76
     - 75.06
     - 74.99
     -
     - 14.76
     - transistors, extracted core
   * - startup
     - ≤ 50 us
     - 35.57
     - 36.58
     - 35.37
     -
     - 13.42
     - transistors, extracted core
   * - model_agreement
     - ±2 codes
     - 0
     - -1
     - -1
     -
     - 1
     - model against transistors, extracted core
   * - logic_bench
     - ≤ 0
     - 0
     -
     -
     -
     - 0
     - RTL and model
   * - logic_reset
     - ≤ 0
     - 0
     -
     -
     -
     - 0
     - RTL
   * - flow_setup_slack
     - ≥ 0 ns
     - 123.4
     -
     -
     -
     - 123.4
     - routed control
   * - flow_hold_slack
     - ≥ 0 ns
     - 0.1919
     -
     -
     -
     - 0.1919
     - routed control
   * - flow_drc
     - ≤ 0
     - 0
     -
     -
     -
     - 0
     - routed control
   * - flow_antenna
     - ≤ 0
     - 0
     -
     -
     -
     - 0
     - routed control
   * - stops_plus
     - ≤ 0 runs
     - 0
     -
     -
     -
     - 0
     - transistors, extracted core
   * - stops_vref
     - ≤ 0 runs
     - 0
     -
     -
     -
     - 0
     - transistors, extracted core
   * - range_end_flags
     - ≤ 0 conversions
     -
     -
     -
     -
     - 0
     - transistors, extracted core
   * - range_end_codes
     - ±3 codes
     -
     -
     -
     -
     - 2
     - transistors, extracted core
   * - overload_hold_flag
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - overload_hold_next_flag
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - overload_hold_next
     - ≤ 2 codes
     - 0.5
     - 0.5
     - 0.5
     -
     - 1.5
     - transistors, extracted core
   * - overload_hold_electrode
     - ≤ 50 mV
     - 3.504
     - 3.511
     - 3.503
     -
     - 46.49
     - transistors, extracted core
   * - overload_flag_short
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - overload_flag
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - overload_flag_gain
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - overload_false_flag
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - overload_next
     - ≤ 2 codes
     - 0
     - 0
     - 0
     -
     - 2
     - transistors, extracted core
   * - overload_next_gain
     - ≤ 2 codes
     - 0
     - 0
     - 0.5
     -
     - 1.5
     - transistors, extracted core
   * - overload_electrode
     - ≤ 50 mV
     - 3.177
     - 3.153
     - 3.29
     -
     - 46.71
     - transistors, extracted core
   * - overload_electrode_gain
     - ≤ 50 mV
     - 1.315
     - 1.235
     - 1.415
     -
     - 48.59
     - transistors, extracted core
   * - supply_dvdd_alone
     - ≤ 5 uA
     - 0.06602
     - 0.007867
     - 1.938
     -
     - 3.062
     - transistors, extracted core
   * - supply_avdd_alone
     - ≤ 10 uA
     - 5.324
     - 5.353
     - 5.289
     -
     - 4.647
     - transistors, extracted core
   * - window_trip_high
     - 250 to 450 mV
     - 352.7
     - 383.6
     - 324.1
     -
     - 66.42
     - window block, schematic
   * - window_trip_low
     - -450 to -250 mV
     - -353.4
     - -384.6
     - -324.3
     -
     - 65.37
     - window block, schematic
   * - window_trip_high_mismatch
     - 250 to 450 mV
     -
     -
     -
     - 332.4 to 362.9
     - 82.42
     - window block, schematic
   * - window_trip_low_mismatch
     - -450 to -250 mV
     -
     -
     -
     - -356.6 to -349
     - 93.44
     - window block, schematic
   * - window_false_trips
     - ≤ 0 trips
     - 0
     - 0
     - 0
     -
     - 0
     - window block, schematic
   * - swing_high
     - ≤ 250 mV
     - 65.13
     - 66.57
     - 99.05
     -
     - 151
     - transistors, extracted core
   * - swing_low
     - ≥ -250 mV
     - -174.4
     - -159.9
     - -189.2
     -
     - 60.8
     - transistors, extracted core
   * - swing_trips
     - ≤ 0 trips
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - swing_flags
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - overload_clamp_electrode
     - ≤ 50 mV
     - 14.68
     - 15.29
     - 14.61
     -
     - 34.71
     - transistors, extracted core
   * - overload_clamp_flag
     - ≤ 0 conversions
     - 0
     - 0
     - 0
     -
     - 0
     - transistors, extracted core
   * - window_clamp_missed
     - ≤ 0 events
     - 0
     - 0
     - 0
     -
     - 0
     - window block, schematic
   * - window_clamp_dropped
     - ≤ 0 events
     - 0
     - 0
     - 0
     -
     - 0
     - window block, schematic
   * - window_clamp_stuck
     - ≤ 0 events
     - 0
     - 0
     - 0
     -
     - 0
     - window block, schematic
   * - window_flag_dropped
     - ≤ 0 events
     - 0
     - 0
     - 0
     -
     - 0
     - window block, schematic
   * - window_false_clamps
     - ≤ 0 events
     - 0
     - 0
     - 0
     -
     - 0
     - window block, schematic
   * - window_switch_pass
     - ≤ 0 events
     - 0
     - 0
     - 0
     -
     - 0
     - window block, schematic
   * - trim_step_monotonic
     - ≥ 0 LSB
     -
     -
     -
     - 0.4642 to 0.8564
     - 0.4642
     - DAC block, extracted core
   * - dac_imbalance
     - ±6 %
     - 0.001904
     - 2.2e-05
     - 0.02475
     -
     - 5.975
     - DAC block, extracted core
   * - trim_reach_low
     - ≤ -8 %
     - -8.319
     - -8.25
     - -8.257
     -
     - 0.2498
     - DAC block, extracted core
   * - trim_reach_high
     - ≥ 7.75 %
     - 8.05
     - 7.982
     - 7.995
     -
     - 0.2323
     - DAC block, extracted core
   * - trim_step_mean_high
     - ≤ 0.275 %
     - 0.2601
     - 0.2614
     - 0.2631
     -
     - 0.01191
     - DAC block, extracted core
   * - trim_step_mean_low
     - ≥ 0.225 %
     - 0.2598
     - 0.2577
     - 0.258
     -
     - 0.03265
     - DAC block, extracted core
   * - amplifier_dc_gain
     - ≥ 80 dB
     - 91.5
     - 92.78
     - 83.18
     -
     - 3.182
     - transistors, extracted core
   * - amplifier_swing_low
     - ≥ 0 mV
     - 141.9
     - 138.2
     - 147.7
     -
     - 138.2
     - transistors, extracted core
   * - amplifier_swing_high
     - ≥ 0 mV
     - 141.3
     - 118.1
     - 147.2
     -
     - 118.1
     - transistors, extracted core
   * - release_charge
     - ±0.5 fC
     - 0.06939
     - 0.1326
     - -0.01091
     -
     - 0.3674
     - extracted tabrel_dac alone

.. end of results


Trim
----

Before trim, the offset and gain error are the model's at the trim condition with both codes
at 32. After trim, they are the transistors' at the corner with the codes that the search
found on the model, from the codes at -150, 0 and +150 nA (the residue-corrected figures in
parentheses). The last column is the model less the transistors after trim, where the corner
is the trim condition.

.. trim results: written by python3 -m tabrel.datasheet

Figures from the clean-clone .ci/run of 25 December 2026 on commit fff5ace (5,474 s, SIGNOFF PASS for both configurations).

.. list-table::
   :header-rows: 1

   * - Corner or sample
     - Offset before, model (codes)
     - Gain error before, model
     - trim_p, trim_n
     - Offset after, transistors (codes)
     - Gain error after, transistors
     - Model less transistors after trim
   * - tt
     - -0.03
     - -0.03%
     - 32, 32
     - +0.5 (-0.47)
     - +0.39% (-0.08%)
     - +0.70 nA, +0.05%
   * - ss_cold
     - -0.05
     - -0.03%
     - 32, 32
     - +0.5 (-0.42)
     - +0.39% (-0.11%)
     -
   * - ff_hot
     - -0.04
     - -0.04%
     - 32, 32
     - -0.5 (-0.39)
     - +0.39% (-0.13%)
     -
   * - tt, sample 1
     - -0.16
     - +0.05%
     - 33, 32
     - -0.5 (-0.43)
     - -0.13% (-0.16%)
     - +0.69 nA, +0.08%
   * - tt, sample 2
     - -0.26
     - +0.09%
     - 33, 32
     - +0.5 (-0.50)
     - +0.39% (-0.12%)
     - +0.66 nA, +0.07%
   * - tt, sample 3
     - -0.10
     - -0.09%
     - 33, 32
     - +0.5 (-0.44)
     - +0.39% (-0.28%)
     - +0.78 nA, +0.07%
   * - tt, sample 4
     - +0.10
     - -0.65%
     - 30, 31
     - +0.5 (-0.27)
     - +0.39% (-0.33%)
     - +0.49 nA, +0.21%
   * - tt, sample 5
     - -0.30
     - +0.30%
     - 34, 32
     - +0.5 (-0.24)
     - +0.92% (-0.01%)
     - +0.44 nA, +0.05%

.. end of trim results

.. image:: trim.png

Before trim on transistors, with both codes at 32, from the clean-clone sign-off run of
22 December 2026 on the extracted core (the trim bench of that run converted untrimmed):

.. list-table::
   :header-rows: 1

   * - Corner or sample
     - Codes at -150, 0, +150 nA
     - Offset, codes (residue-corrected)
     - Gain error (residue-corrected)
     - +Iref less -Iref
   * - tt
     - 31, 127, 225
     - -0.5 (-0.43)
     - +1.44% (+0.54%)
     - +0.002%
   * - ss_cold
     - 31, 127, 225
     - -0.5 (-0.45)
     - +1.44% (+0.64%)
     - +0.000%
   * - ff_hot
     - 32, 128, 225
     - +0.5 (-0.35)
     - +0.92% (+0.44%)
     - +0.019%
   * - tt, samples 1 to 5
     - 31 to 32, 127 to 128, 224 to 225
     - -0.5 to +0.5 (-0.89 to -0.07)
     - +0.92 to +1.44% (+0.25 to +0.66%)
     - -0.67 to +0.54%

The search itself, run once on transistors at tt (``make trim-transistors`` on commit 985c384,
``doc/trim.rst``), found trim_p 33 and trim_n 31, where the model at tt finds 32 and 32. At the
transistors' codes the channel read codes 32, 128 and 224 at -150, 0 and +150 nA, an offset of
+0.5 codes (+0.03 residue-corrected) and a gain error of +0.39% (-0.14% residue-corrected).

Noise
-----

.. image:: noise_density.png

The density rises below a few hundred hertz from the devices' flicker noise and above a few
kilohertz from the amplifier's voltage noise on the electrode's capacitance.

Transfer, range and history
---------------------------

These records run on the model, characterised on the extracted core at tt, and are kept in
``doc/records.rst`` with the run that made them.

.. image:: records_transfer.png

.. image:: records_range.png

.. image:: records_electrode.png

.. image:: records_history.png

Limits of use
-------------

- ``ovr`` is set by a window detector on vout, enabled while the integrate switch is closed,
  at about vmid ± 353 mV (±324 mV at ff_hot, ±384 mV at ss_cold, ``blk_window`` in the
  clean-clone run on c0f9318). Once it trips,
  a latch in the detector closes the WE reset switch within about 40 ns (38 to 41 ns in
  ``signoff sim signoff/tabrel.toml blk_window`` at the three corners on 70fb630) and holds the
  detector's output high until the integrate switch opens, and WE is held on vref to the end
  of the conversion, which keeps its length of G·OSR cycles. A trip in the
  last cycles of a conversion flags that conversion. Every conversion whose integration
  resumes less than 36 us (four Rs·Cdl of a 30 kohm, 300 pF electrode) after the last hold
  began is flagged too, however many conversions fit in that time. A flagged code must be
  discarded.
- The flag is set once vout leaves the window while the integrate switch is still closed. The
  excess charge, about (|u|-1)(OSR-1)·100 fC on 1 pF for an input of u times full scale, less
  what the loop's lag leaves on Cdl, must pass the window before the last edge, so a dead band
  lies beyond full scale that narrows with OSR. At G=1 and tt, from the ``overload_short`` deck
  (5 us of reset with the input flowing, then one conversion, with the benches' 10 kohm,
  100 pF electrode, run by ``signoff sim ... --at flag_input=...`` on commit 96fb8c9), the
  flag is set:

  .. list-table::
     :header-rows: 1

     * - OSR
       - Positive input
       - Negative input
     * - 4
       - from +600 nA (+3.0 of full scale); +550 nA is not flagged
       - from -900 nA (-4.5 of full scale); -800 nA is not flagged
     * - 16
       - from +235 nA (+1.18 of full scale); +220 nA is not flagged
       - from -250 nA (-1.25 of full scale); -235 nA is not flagged

  The ends of the range convert without the flag. At -200, -190 and -180 nA, each conversion at
  OSR=16 and OSR=64 right after another at the same input ends with ``ovr`` low and its code
  within 3 of the ideal at the three corners (rows ``range_end_flags`` and
  ``range_end_codes``) and at ff, 3.6 V and 0 C, where the window is narrowest
  (``doc/crossings.rst``). In the clean-clone run on fff5ace every corner read codes 1 and 1
  at -200 nA, 1 and 2 at -190 nA and 1 and 4 at -180 nA (OSR=16, OSR=64), with vout at most
  177, 174 and 179 mV above vmid at tt, ss_cold and ff_hot. The results table leaves the
  corner cells of these two rows empty, because each corner holds three inputs, and gives
  the worst margin over all nine runs. At OSR=16 and tt, +200 nA takes vout 195 mV below vmid and
  -200 nA 162 mV above it (``overload_short`` with ``--at flag_osr=16`` on 96fb8c9). The
  rows set the flag at ±1 uA at OSR=4, at ±1.5 of full scale at G=1, OSR=16 and at -1.26 of
  full scale at G=8, and leave it clear at 0 and +150 nA at OSR=4, at every corner.
- In those overloads the potential across Cdl moves by at most 4.3 mV in the clean-clone run
  on c0f9318, against 22 and 62 mV before the detector. The WE pin still dips across Rs at each conversion start.
- At ±5 uA (25 times full scale), G=1, OSR=16 the potential across Cdl moves by at most
  7.8 mV at +5 uA and 17.0 mV at -5 uA over tt, ss_cold and ff_hot (``overload_clamp`` deck in
  the clean-clone run on c0f9318), most of it while vout is still inside the window.
- A reset shorter than 36 us right after an overload clears the hold and does not flag the
  next conversion.
- A short ``rst_n`` clears no charge on Cdl.
- The code moves with the electrode: over Rs of 3 to 30 kohm and Cdl of 30 to 300 pF the model
  moves an OSR=64 code by up to 3 codes.
- With a faster electrode the negative end comes closer to the window. With Rs of 3 kohm and
  Cdl of 30 pF, -190 nA at G=1 and OSR=16, after a conversion at the same input, takes vout
  339 mV above vmid at tt (348 mV with vref at 1.8 V) and is not flagged, but at ff_hot it
  reaches 344 mV against the 324 mV trip point and sets ``ovr``. +190 nA reaches 182 mV below
  vmid at tt and 205 mV at ff_hot. These runs are outside CI (``signoff sim
  signoff/tabrel.toml conversion --at electrode_rs=3k --at electrode_cdl=30p`` on f8c8a9d),
  and no row holds this electrode.

.. image:: tabrel_dac_layout.png
