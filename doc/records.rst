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
characterised on the extracted core at tt. It took about 7 minutes on one core, of which 6 min
went to the block runs and about 70 s to 3,250 model conversions. The bench writes its tables as CSV files,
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
     - 1.5574 nA
   * - INL of largest size (``inl_max_lsb``, code 78)
     - +0.94 LSB
   * - Largest DNL (``dnl_max_lsb``, code 215)
     - +0.85 LSB
   * - Smallest DNL (``dnl_min_lsb``, code 216)
     - -0.91 LSB
   * - Missing codes
     - none
   * - Steps of 1 nA where the code fell by one
     - 5 (at 48, 62, 70, 87 and 132 nA)

The code is not monotonic. The loop lag leaves the charge of the last decisions on C1 and Cdl,
and that residue moves the integer code by up to about one count either way, so 39 of the 254
codes have a DNL of more than 0.5 LSB in size. The fine code (code less the last decision plus
the residue) rose at every step of the sweep and stayed within -0.82 and +0.69 codes of the ideal
code. Its slope is a gain error of about +0.6%, close to the +0.54% that the trim bench reads
residue-corrected on transistors.

.. image:: records_transfer.png

The five points at OSR=64 in the plot come from the ``model`` bench
(``signoff sim signoff/tabrel.toml model --corner tt``, extracted core), read from its
``command.log``. The model and the transistors both read 8, 20, 32, 44 and 56 at -150, -75, 0,
+75 and +150 nA, so its ``error_codes`` was 0, and its zero-input offset at G=256, OSR=256 was
the same -0.2018 codes as in the range table below.

Range against G
---------------

For each setting we searched, on each side, the largest input magnitude that still converts with
``ovr`` low, to 0.05% of the ideal full scale Iref/G. The offset is the fine code at zero input
less the ideal code, first with the leakage characterised at tt (0.013 pA) and then with the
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
     - 0.994 (1)
     - 0.984 (254)
     - -0.044 (-70)
     - -0.013
   * - 2
     - 256
     - 100 nA
     - 1.078 (1)
     - 0.986 (254)
     - -0.027 (-21)
     - +0.037
   * - 4
     - 256
     - 50 nA
     - 1.177 (1)
     - 0.987 (254)
     - -0.015 (-5.7)
     - +0.120
   * - 8
     - 256
     - 25 nA
     - 1.260 (1)
     - 0.987 (254)
     - -0.014 (-2.7)
     - +0.241
   * - 16
     - 256
     - 12.5 nA
     - 1.192 (1)
     - 0.987 (254)
     - -0.050 (-4.9)
     - +0.466
   * - 32
     - 256
     - 6.25 nA
     - 1.074 (1)
     - 0.986 (254)
     - +0.026 (+1.3)
     - +1.052
   * - 64
     - 256
     - 3.125 nA
     - 0.998 (1)
     - 0.986 (254)
     - +0.046 (+1.1)
     - +2.098
   * - 128
     - 256
     - 1.5625 nA
     - 0.999 (1)
     - 0.986 (254)
     - -0.001 (0.0)
     - +4.102
   * - 256
     - 256
     - 0.78125 nA
     - 0.996 (1)
     - 0.988 (254)
     - -0.202 (-1.2)
     - +8.006
   * - 256
     - 16
     - 0.78125 nA
     - 0.983 (1)
     - 0.874 (14)
     - -0.103 (-11)
     - +0.383

The positive side ends 1.2 to 1.6% short of full scale at OSR=256, about two LSB, mostly
because of the model's gain error of +0.7% (an LSB of 1.5574 nA against 1.5686 nA). A code can
also read up to one count above the ideal code (the function bench reads 56 for 55.125 at
+150 nA, OSR=64), so the top code and ``ovr`` can arrive one LSB early. At OSR=16 that LSB is
13% of full scale, and only 0.874 of full scale converts with ``ovr`` low.

The offset at zero input stays within 0.21 codes at every G. With the whole 50 pA leakage budget
it grows with G to 8.0 codes at G=256, OSR=256, which is 6% of half scale (R6, R25).

.. image:: records_range.png

Dependence on the electrode
---------------------------

We converted -150, 0 and +150 nA at G=1, OSR=64 over a grid of Rs and Cdl, and compare each code
with the code at the nominal 10 kohm and 100 pF. Because one code moves by a whole count wherever
its input sits near a transition, each input was also converted at eight points spread over one
LSB around it, and the mean change over those points is given in parentheses.

.. list-table:: Code at +150 nA, G=1, OSR=64, tt (nominal code 56)
   :header-rows: 1

   * - Rs
     - Cdl 10 pF
     - 30 pF
     - 100 pF
     - 300 pF
     - 1 nF
   * - 1 kohm
     - 56 (-0.62)
     - 55 (-0.88)
     - 55 (-0.75)
     - 57 (-0.12)
     - 57 (+0.50)
   * - 3 kohm
     - 56 (-0.62)
     - 55 (-0.88)
     - 55 (-0.38)
     - 57 (+0.25)
     - 56 (+0.12)
   * - 10 kohm
     - 56 (-0.12)
     - 56 (-0.62)
     - 56 (0)
     - 56 (0)
     - 53 (-3.38)
   * - 30 kohm
     - 56 (-0.12)
     - 56 (0)
     - 56 (-0.12)
     - 53 (-2.88)
     - 44 (-11.62)
   * - 100 kohm
     - 56 (-0.12)
     - 56 (-0.25)
     - 52 (-3.50)
     - 44 (-11.50)
     - 37 (-19.50)

The change follows the product Rs·Cdl:

- up to 3 us (the nominal electrode is 1 us), the code moves by at most one count and the mean
  by at most 1.1 codes;
- near 10 us (10 kohm with 1 nF, 30 kohm with 300 pF, 100 kohm with 100 pF) the code at
  +150 nA loses 2.9 to 3.5 codes;
- at 30 us it loses 11.5 codes, and at 100 us 19.5 codes.

The code at -150 nA moves by the same amount the other way (up to +19), and the code at zero
input stays within one count of 32 over the whole grid, so the slow electrode shows as a loss of
gain. Charge on Cdl that has not reached C1 at the end of the window is not counted.

Over 3 to 30 kohm and 30 to 300 pF the model reads 53 to 57 at +150 nA. The electrode bench on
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
     - OSR=16 (code 15)
     - OSR=64 (code 56)
   * - -200 nA
     - -1 (-0.50)
     - -2 (-0.88)
     - -1 (-1.00)
   * - -150 nA
     - -1 (-0.75)
     - -2 (-0.88)
     - -1 (-0.75)
   * - 0
     - 0 (0)
     - -2 (-0.50)
     - -1 (-0.50)
   * - +200 nA
     - 0 (0)
     - -1 (+0.38)
     - 0 (+0.25)
   * - +300 nA (overload)
     - 0 (0)
     - 0 (+1.38)
     - +7 (+7.25)

.. list-table:: First conversion at 0 nA after the previous input, tt
   :header-rows: 1

   * - Previous input
     - OSR=4 (code 2)
     - OSR=16 (code 7)
     - OSR=64 (code 32)
   * - -200 nA
     - -1 (-0.75)
     - +1 (-0.75)
     - -1 (-0.50)
   * - -150 nA
     - -1 (-1.12)
     - +1 (-0.75)
     - 0 (-0.38)
   * - +150 nA
     - +1 (+0.88)
     - +2 (+1.12)
     - +1 (+0.50)
   * - +200 nA
     - +1 (+0.88)
     - +2 (+0.75)
     - 0 (+0.62)
   * - +300 nA (overload)
     - +1 (+0.88)
     - +2 (+1.62)
     - +9 (+8.62)

Within full scale the mean change is at most about 1.1 codes at every OSR, and its sign follows
the previous input. At OSR=64 a step from -150 to +150 nA reads 1 code low, as on transistors
(history bench, tt, schematic core). After the +300 nA overload the first conversion reads 1.4
to 1.6 codes high (mean) at OSR=16. At OSR=64 the overload drives vout to its swing end, the
excess charge stays on Cdl, and the first conversion after it reads 7 to 9 codes high (63, the
top code, with ``ovr`` set, at +150 nA). The second and third are within one count of their
reference at every OSR. At OSR=4 a +150 nA input reads 3, the top code, whatever came before.

.. image:: records_history.png

Results out of line
-------------------

- **Negative overload without ovr.** At G=2 to G=32 an input beyond negative full scale still
  reads code 1 with ``ovr`` low, down to 1.26 times full scale at G=8 (-31.5 nA). The one is
  the first decision, which follows the fixed positive first DAC pulse while the lagging loop
  has not yet brought the input's charge to vout. A negative overload of up to a quarter of full
  scale is then read as a valid code near -Iref/G. This has not been checked on transistors.
- **False ovr at OSR=16.** Back-to-back conversions of +150 nA (0.75 of full scale) at G=1,
  OSR=16 read 15, 14 and 14 after the conversion at +150 nA, so one valid conversion in three
  reads the top code with ``ovr`` set. The OSR=16 column of the history table is taken against
  that reference of 15, which is why it shows -2 at +150 nA.
- **Overload carry-over unlike the transistors'.** The model holds vout at the swing ends that
  the stability bench gives. After a +300 nA conversion at OSR=64 it reads the next conversion
  at +150 nA 7 codes high (63, with ``ovr`` set) and the two after it on target, where the
  transistors read +2, +2 and +1 with ``ovr`` low (history bench). The rule that two
  conversions after one with ``ovr`` set are discarded rests on the transistor record, not on
  this one.
- **Slow electrode.** At 30 kohm and 300 pF the model reads 53, 2 codes below the lowest code
  of the electrode bench on transistors. The transistor code at exactly this point is not in
  the project's records, so the two have not been compared point by point.
