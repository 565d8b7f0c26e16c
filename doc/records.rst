Records on the channel model
============================

The records that are too long for CI run on the real-number model of the channel
(``model/tabrel_channel_model.sv`` under ``rtl/tabrel_control.sv``, built with Verilator). The
model takes its DAC currents, loop, swing ends, edge charge, leakage, comparator offset and noise
from block runs at the corner, on the netlist that signoff simulates, with ``tabrel_dac`` extracted from its
layout (capacitance only) and the other blocks as schematics. Every run starts as the transistor
benches do, from 5 us of reset with the input flowing, then one OSR=4 conversion, then the
conversions that are recorded.

Every table and figure below comes from one run of the ``records`` bench,
``signoff sim signoff/tabrel.toml records --corner tt`` (``make records``), with the model
characterised on the extracted core at tt, on commit f74cb48 (the window detector with its
clamp latch and held flag in the model, KLU). It took about 6.5 minutes on one core, of which 4.7 min went to
the block runs and 107 s to 3,250 model conversions. The bench writes its tables as CSV files,
and the copies in ``doc/records/`` are the ones plotted here by ``python3 -m tabrel.plots``
(``make plots``).

Transfer curve and linearity
----------------------------

We swept the input from -200 to +200 nA in 1 nA steps at G=1, OSR=256. Between the two sweep
points around each code transition the level was then found by bisection to 1/64 nA. INL and DNL
are taken from these transition levels against the endpoint line, which runs through the first
and the last transition (codes 1 and 255). The LSB is the step of that line.

.. list-table:: Linearity at G=1, OSR=256, tt
   :header-rows: 1

   * - Figure
     - Value
   * - LSB (ideal 1.5686 nA)
     - 1.5673 nA
   * - INL of largest size (``inl_max_lsb``, code 96)
     - +1.01 LSB
   * - Largest DNL (``dnl_max_lsb``, code 52)
     - +0.71 LSB
   * - Smallest DNL (``dnl_min_lsb``, code 110)
     - -0.82 LSB
   * - Missing codes
     - none
   * - Steps of 1 nA where the code fell by one
     - 2 (at -116 and -80 nA)

The code is not monotonic. The loop lag leaves the charge of the last decisions on C1 and Cdl,
and that residue moves the integer code by up to about one count either way, so 42 of the 254
codes have a DNL of more than 0.5 LSB in size. The fine code (code less the last decision plus
the residue) rose at every step of the sweep and stayed within -0.11 and -0.02 codes of the ideal
code. The LSB gives a gain error of +0.08%. No input of the sweep set ``ovr``.

.. image:: records_transfer.png

The five points at OSR=64 in the plot come from the ``model`` bench
(``signoff sim signoff/tabrel.toml model --corner tt``, extracted core), read from its
``command.log`` in the clean-clone run on c0f9318. At -150, -75, 0, +75 and +150 nA the
transistors read 8, 19, 32, 44 and 55 and the model 8, 19, 32, 43 and 56, so its
``error_codes`` was -1, and its zero-input offset at G=256, OSR=256 was the same -0.2044
codes as in the range table below.

Range against G
---------------

For each setting we searched, on each side, the largest input magnitude that still converts with
``ovr`` low, to 0.05% of the ideal full scale Iref/G. The offset is the fine code at zero input
less the ideal code, first with the leakage characterised at tt (0.005 pA) and then with the
50 pA of the charge budget.

.. list-table:: Range and offset, tt
   :header-rows: 1

   * - G
     - OSR
     - Full scale
     - Negative limit / full scale (code)
     - Positive limit / full scale (code)
     - Offset, codes (pA)
     - Offset with 50 pA, codes
   * - 1
     - 256
     - 200 nA
     - 1.014 (0)
     - 1.004 (255)
     - -0.049 (-77.3)
     - -0.017
   * - 2
     - 256
     - 100 nA
     - 1.005 (1)
     - 1.006 (255)
     - -0.028 (-22.1)
     - +0.036
   * - 4
     - 256
     - 50 nA
     - 1.007 (1)
     - 1.007 (255)
     - -0.015 (-5.9)
     - +0.113
   * - 8
     - 256
     - 25 nA
     - 1.007 (1)
     - 1.007 (255)
     - -0.021 (-4.2)
     - +0.234
   * - 16
     - 256
     - 12.5 nA
     - 1.007 (1)
     - 1.007 (255)
     - -0.051 (-5.0)
     - +0.459
   * - 32
     - 256
     - 6.25 nA
     - 1.007 (1)
     - 1.007 (255)
     - +0.019 (+0.9)
     - +1.039
   * - 64
     - 256
     - 3.125 nA
     - 1.014 (0)
     - 1.006 (255)
     - +0.039 (+0.9)
     - +2.078
   * - 128
     - 256
     - 1.5625 nA
     - 1.014 (0)
     - 1.006 (255)
     - -0.009 (-0.1)
     - +4.069
   * - 256
     - 256
     - 0.78125 nA
     - 1.013 (0)
     - 1.008 (255)
     - -0.204 (-1.2)
     - +7.954
   * - 256
     - 16
     - 0.78125 nA
     - 1.224 (0)
     - 1.118 (15)
     - -0.101 (-10.5)
     - +0.379

``ovr`` now comes from the window detector on vout, as on transistors, and no longer from the
code. At OSR=256 every G converts with ``ovr`` low up to 0.5 to 1.5% beyond full scale on both
sides, where the code has reached 0 or 255: an input must carry vout past the window before
the last edge, so the limit lies in the flag's dead band beyond full scale (datasheet, limits
of use). At G=256, OSR=16 the band is wider, 1.22 of full scale below and 1.12 above, and
codes 0 and 15 read there with ``ovr`` low.

The offset at zero input stays within 0.21 codes at every G. With the whole 50 pA leakage budget
it grows with G to 8.0 codes at G=256, OSR=256, which is 6% of half scale (R6, R25).

.. image:: records_range.png

Dependence on the electrode
---------------------------

We converted -150, 0 and +150 nA at G=1, OSR=64 over a grid of Rs and Cdl, and compare each code
with the code at the nominal 10 kohm and 100 pF. Because one code moves by a whole count wherever
its input sits near a transition, each input was also converted at eight points spread over one
LSB around it, and the mean change over those points is given in parentheses.

.. list-table:: Code at +150 nA, G=1, OSR=64, tt (nominal code 55)
   :header-rows: 1

   * - Rs
     - Cdl 10 pF
     - 30 pF
     - 100 pF
     - 300 pF
     - 1 nF
   * - 1 kohm
     - 56 (-0.50)
     - 55 (-1.00)
     - 55 (-1.00)
     - 55 (-0.50)
     - 57 (+0.38)
   * - 3 kohm
     - 56 (-0.62)
     - 55 (-1.00)
     - 55 (-0.62)
     - 56 (+0.38)
     - 56 (0)
   * - 10 kohm
     - 56 (-0.25)
     - 56 (-0.38)
     - 55 (0)
     - 56 (-0.12)
     - 52 (-3.50)
   * - 30 kohm
     - 56 (-0.25)
     - 56 (-0.25)
     - 56 (-0.25)
     - 53 (-3.00)
     - 44 (-11.75)
   * - 100 kohm
     - 56 (-0.38)
     - 56 (-0.50)
     - 52 (-3.62)
     - 44 (-11.75)
     - 36 (-19.62)

The change follows the product Rs·Cdl:

- up to 3 us (the nominal electrode is 1 us), the code moves by at most two counts (57 at
  1 kohm with 1 nF) and the mean by at most 1.0 codes;
- near 10 us (10 kohm with 1 nF, 30 kohm with 300 pF, 100 kohm with 100 pF) the code at
  +150 nA loses 3.0 to 3.6 codes;
- at 30 us it loses 11.75 codes, and at 100 us 19.6 codes.

The code at -150 nA moves by the same amount the other way (up to +19), and the code at zero
input stays within one count of 32 over the whole grid, so the slow electrode shows as a loss of
gain. Charge on Cdl that has not reached C1 at the end of the window is not counted.

Over 3 to 30 kohm and 30 to 300 pF the model reads 53 to 56 at +150 nA. The electrode bench on
transistors read 55 to 58 over 2 to 30 kohm and 30 to 300 pF (tt, schematic core), so at the slow
end of that range (30 kohm, 300 pF) the model sits 2 codes below the lowest transistor code.

.. image:: records_electrode.png

Dependence on the previous input
--------------------------------

Each run converts the previous input twice (the OSR=4 conversion and one at the recorded OSR),
then the measured input three times, all at G=1. A change is the code less the code of the same
conversion in the run whose previous input equals the measured one. As above, the mean over
eight inputs spread over one LSB is given in parentheses.

.. list-table:: First conversion at +150 nA after the previous input, tt
   :header-rows: 1

   * - Previous input
     - OSR=4 (code 3)
     - OSR=16 (code 14)
     - OSR=64 (code 56)
   * - -200 nA
     - -1 (-0.50)
     - -1 (-1.12)
     - -1 (-1.00)
   * - -150 nA
     - -1 (-0.88)
     - -1 (-1.12)
     - -1 (-0.75)
   * - 0
     - 0 (-0.12)
     - -1 (-1.00)
     - -1 (-0.75)
   * - +200 nA
     - 0 (0)
     - 0 (-0.12)
     - 0 (+0.25)
   * - +300 nA (overload)
     - 0 (0)
     - 0 (+0.25)
     - 0 (+0.75)

.. list-table:: First conversion at 0 nA after the previous input, tt
   :header-rows: 1

   * - Previous input
     - OSR=4 (code 2)
     - OSR=16 (code 7)
     - OSR=64 (code 32)
   * - -200 nA
     - -1 (-0.62)
     - +1 (-0.88)
     - -1 (-0.75)
   * - -150 nA
     - -1 (-0.75)
     - +1 (-0.88)
     - -1 (-0.75)
   * - +150 nA
     - +1 (+1.12)
     - +2 (+0.25)
     - +1 (+1.00)
   * - +200 nA
     - +1 (+1.12)
     - +2 (+0.38)
     - +1 (+0.50)
   * - +300 nA (overload)
     - +1 (+1.12)
     - +2 (+0.88)
     - +1 (+0.88)

Within full scale the mean change is at most about 1.1 codes at every OSR, and its sign follows
the previous input. At OSR=64 a step from -150 to +150 nA reads 1 code low, as on transistors
(history bench, tt, schematic core). The +300 nA conversion sets ``ovr`` at OSR=16 and 64 (at
OSR=4 it lies inside the flag's dead band, below +550 nA) and the window's clamp holds WE, so
the excess charge no longer waits on Cdl: the first conversion after it reads within 2 codes of
its reference at every OSR (mean at most +0.88), and so do the second and third. The records
give the codes of the following conversions, not their flags; by the hold rule those that
resume integration within 72 cycles of the hold are flagged as well. At OSR=4 a +150 nA input
reads 3, the top code, whatever came before.

.. image:: records_history.png

Results out of line
-------------------

- **Codes 0 and 255 with ovr low.** Inputs just beyond full scale read the end codes with
  ``ovr`` low, up to the limits of the range table (0.5 to 1.5% at OSR=256, up to 22% at
  G=256, OSR=16). The excess charge is too small to carry vout past the window before the last
  edge. The code-based flag of earlier records, which set ``ovr`` at the top code even at 0.75
  of full scale, OSR=16, is gone.
- **Slow electrode.** At 30 kohm and 300 pF the model reads 53, 2 codes below the lowest code
  of the electrode bench on transistors. The transistor code at exactly this point is not in
  the project's records, so the two have not been compared point by point.
