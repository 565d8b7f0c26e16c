Trim
====

Each DAC source carries a 6-bit binary trim array (0.25% of Iref a step, code 32 at the
nominal current). The codes are found once, at 27 C, 3.3 V, G=1 and OSR=256, and held over
supply and temperature. The trim corrects the imbalance of the two sources and the error of
their sum, which act one cycle in G. Charge that is injected every clock or once a conversion
is not trimmed, and is held small by design (the untrimmable-offset row).

Arrays
------

Bit 5 of each array is one slice in parallel with the main source, and bits 4 to 0 split a
second, equal slice over 32 legs, one of which is always dumped. Each reference mirror holds
a twin of the bit 5 slice beside its main device. Code 32 therefore gives Iref, code 0 the
main device alone and code 63 Iref plus 31/32 of a slice, so the slice sets both the reach
and the step (1/32 of it).

The slices are sized by current at tt against the main devices as they are drawn. The layout
builds each 3.68 um main device from four 0.92 um strips for the common centroid, and at that
width the kit's devices carry a different current per micron than one 3.68 um device. The
first slices (0.64/89 um PMOS, 0.64/130 um NMOS) carried 7.5% and 9.2% of Iref in the
extracted core (14.9 and 18.2 nA in the DAC bench at tt). An operating point of each mirror
alone at tt gave them 8.0% beside one 3.68 um device and the same 7.5% and 9.2% beside four
strips, and that deck was not kept. The slices are now 0.68/84 um and 0.60/134 um, about
the same gate area as before, and carry 8.3% of Iref in the extracted core. The extra 0.3% over
the nominal 8% keeps codes 0 and 63 beyond -8% and +7.75% at every corner. The schematic now
writes each main device with ng=4, as drawn, and a schematic run of the DAC block testbench
at tt reads the same reach and step as the extracted core (-8.32% and +8.05%, 0.260% a step,
``signoff sim signoff/tabrel.toml blk_dac --corner tt --schematic --samples 0``).

The DAC block bench prints the reach at codes 0 and 63 and the mean step from code 0 to 63,
each in percent of the array's current at code 32. These figures come from
``signoff sim signoff/tabrel.toml blk_dac`` at each corner (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - +Iref reach, code 0 and 63
     - -Iref reach, code 0 and 63
     - Mean step, +Iref and -Iref
   * - tt
     - -8.32%, +8.06%
     - -8.32%, +8.05%
     - 0.260%, 0.260%
   * - ss_cold
     - -8.36%, +8.10%
     - -8.25%, +7.98%
     - 0.261%, 0.258%
   * - ff_hot
     - -8.26%, +8.00%
     - -8.43%, +8.15%
     - 0.258%, 0.263%
   * - tt, five samples
     - -8.32 to -8.26%, +8.04 to +8.10%
     - -8.46 to -8.26%, +7.92 to +8.12%
     - 0.259 to 0.260%, 0.258 to 0.263%

The rows hold the reach at code 0 at -8% or below, at code 63 at +7.75% or above, and both
mean steps within 0.225 to 0.275%. They are judged at the three corners without mismatch.
The same runs at the ss_cold and ff_hot mismatch draws read a reach of -8.19% at worst at
code 0 and +7.85% at code 63.

Search
------

``tabrel/trimsearch.py`` runs three binary searches on fractional codes, that is the code
less the last decision plus the charge left on C1 and the double layer at the end of the
window, so that a step smaller than one count is seen:

1. Offset with the PMOS array at zero input, with the NMOS array at 32.
2. Gain with the NMOS array, by setting the code at +150 nA to its ideal value of 223.125
   while the offset is nulled.
3. Offset with the PMOS array again, since the NMOS step moves it.

Each search bisects for the sign change of its error over codes 0 to 63, then compares the
two codes around it and their outer neighbours. A neighbour that breaks the expected order
is reported as a non-monotonic step, and the code with the smallest error is kept (the lower
one on a tie). An error that keeps one sign over the whole array is refused as out of range.

Setting the code at +150 nA rather than the span from zero to +150 nA makes the third search
disturb the gain less. In a channel whose sources are 3 nA low and 4 nA high the span
version leaves 2% of gain error after the third search and this version 0.25%
(``tests/test_trimsearch.py``).

On the model
------------

The trim bench (``python3 -m tabrel.trim bench/trim.sp``) characterises the model at the
trim condition, with the process and mismatch draw of the corner or sample that signoff
gives, searches on it, and then converts on transistors (extracted core) at the corner with
the codes found. The ss_cold and ff_hot rows therefore use codes found at 27 C and 3.3 V on
the slow and fast process.

The trim bench characterises what moves the fractional code at G=1, OSR=256, at the trim
condition: both DAC currents at eight trim codes from an operating point of the very channel
netlist that is then converted (``bench/model/dac_currents.sp``), the loop and swing from the
stability bench, the WE leakage at the conversion decks' vref of 1.5 V (interpolated between
the leakage bench's points at 1.2, 1.5 and 1.8 V), the DAC edge charge (``q_up_fc`` and
``q_dn_fc``), the release charge of the integrator bench and the comparator offset. Noise stays
out, because the search compares noiseless fractional codes. The three runs of edge charge,
release charge and offset add about 4 minutes to each trim job.

Where the corner is the trim condition (tt and its mismatch samples), the bench also prints
the model less the transistors after trim (``model_offset_error_na`` and
``model_gain_error_difference_pct``), against the 2 nA and 0.5% that the trim needs of the
model. At ss_cold and ff_hot the trim condition is no corner that the transistors convert at,
and these two figures are not printed.

Results
-------

In the clean-clone sign-off run of 23 December 2026 (commit c413133, extracted core) the
search found codes 34 and 34 at tt, ss_cold and ff_hot, and 32 to 35 at the samples. The
transistors then read an offset of ±0.5 codes everywhere, -0.51 to -0.34 codes
residue-corrected, and a gain error of -0.13 to +0.92% (-0.09 to +0.16% residue-corrected),
against ±4 codes and ±2%. The residue-corrected offset after trim is the model's offset error
at the trim condition, about half a code low on transistors at every corner and sample. Each
corner and sample, before and after trim, is in the datasheet.

The bench iref source of that run lost 1.2 nA (0.6%) to vss through its 1 Gohm, and the
model's untrimmed gain error there (+0.53 to +0.72%) was mostly that loss. With the source's
50 Gohm placed across it, one run of the trim bench at tt on commit be4320f
(``signoff sim signoff/tabrel.toml trim --corner tt``, extracted core, stopped at its first
mismatch sample) characterised both DAC currents at 200.05 nA, a model offset of -0.03 codes
and gain error of -0.04% before trim, and found codes 32 and 32. A search outside the bench
on the same parameters with the edge charge, release charge and comparator offset at zero
found the same codes, with the offset at +0.003 codes. The transistors then read codes 32, 128 and 224, an
offset of +0.5 codes (-0.42 residue-corrected) and a gain error of +0.39% (-0.07%
residue-corrected). The model less the transistors was +0.61 nA and +0.03%.

With the trim slices resized but the 1 Gohm still in the rig, the trim bench was run again at tt alone
(``signoff sim signoff/tabrel.toml trim --corner tt --samples 0``, extracted core, 37 CPU
minutes). It found codes 34 and 34 again, and the transistors read an offset of -0.5 codes
(-0.40 residue-corrected) and a gain error of +0.39% (+0.09% residue-corrected). The two
changes were not run together outside the clean-clone sign-off run.

On transistors
--------------

``make trim-transistors`` runs the same three searches on transistor conversions at tt
(``python3 -m tabrel.trim bench/trim.sp --transistors --jobs 9``, extracted core, the trim
deck's OSR=256 conversion with its input and codes set), and logs each conversion to
``build/signoff/trim_transistors/spec/trim_transistors/tt/search.log`` once it and the
conversions before it in its round have ended.

One conversion at a time, the serial search needs 27 conversions (two ends of the range, six
bisection steps and the closing comparison, for each of three searches) of 12 to 15 minutes
each. The search therefore runs in rounds (``trimsearch.search_in_rounds``): each round
converts at once every code that the bisection can ask for in its next three steps from
where it stands (the midpoint, the two quarter points and the four eighth points of the
interval still open), and in the first round both ends of the range, and in the second the
two codes just outside the interval, which the closing comparison may take. The serial search
itself then runs on the errors known, and a code that it asks for and that no round has
given starts the next round; so the codes, residues and order checks are the serial search's
by construction. Every search ends in two rounds of up to nine conversions, whatever the
transfer, since after the first round the interval is at most eight codes wide
(``tests/test_trimsearch.py``: rising and falling transfers with the zero at both ends of
the range, on a code and between two codes, a non-monotonic step, neighbours outside the
second interval, out-of-range and not-a-number errors, and the three searches against the
serial ``trim``). A seventh round converts the trim bench's -150 and +150 nA at the codes
found; the conversion at zero input is the last search's. Each conversion runs in its own
folder with one ngspice thread, and one that stops with "timestep too small" is rerun once at
ngspice's default charge tolerance (``retried_conversions``).

The run
~~~~~~~

``make trim-transistors`` on commit 985c384 ran to its end on 24 December 2026, with nothing
else on the 8-core machine but a few seconds of unit tests, in 89 minutes of wall time: 56
conversions in seven rounds, nine at once in the first six, none of them rerun. A zero-input
conversion took 816 to 868 s of wall time with nine running, a +150 nA conversion 686 to
735 s, and the last two 564 s each. The next commit changed only how the command prints the
rounds (as counts, with their codes in the search log); the deck, the search and the circuit
are the same on the head.

The decisions of the serial search, in its order, each with its conversion (round, code and
fine code as the log gives them; the error is the fine code less the ideal code, 127.5 at
zero input and 223.125 at +150 nA). The other 27 conversions of the rounds were on codes
that the bisection did not take:

.. list-table::
   :header-rows: 1

   * - Search
     - Code tried
     - Input, nA
     - Round
     - Code
     - Fine code
     - Error, codes
   * - 1, offset (trim_n 32)
     - 0
     - 0
     - 1
     - 122
     - 121.5497
     - -5.9503
   * - 1, offset (trim_n 32)
     - 63
     - 0
     - 1
     - 132
     - 131.9953
     - +4.4953
   * - 1, offset (trim_n 32)
     - 31
     - 0
     - 1
     - 128
     - 126.9023
     - -0.5977
   * - 1, offset (trim_n 32)
     - 47
     - 0
     - 1
     - 130
     - 129.4791
     - +1.9791
   * - 1, offset (trim_n 32)
     - 39
     - 0
     - 1
     - 129
     - 128.2296
     - +0.7296
   * - 1, offset (trim_n 32)
     - 35
     - 0
     - 2
     - 128
     - 127.4548
     - -0.0452
   * - 1, offset (trim_n 32)
     - 37
     - 0
     - 2
     - 129
     - 127.8797
     - +0.3797
   * - 1, offset (trim_n 32)
     - 36
     - 0
     - 2
     - 128
     - 127.7662
     - +0.2662
   * - 1, offset (trim_n 32)
     - 34
     - 0
     - 2
     - 128
     - 127.3197
     - -0.1803
   * - 2, gain (trim_p 35)
     - 0
     - +150
     - 3
     - 234
     - 232.6142
     - +9.4892
   * - 2, gain (trim_p 35)
     - 63
     - +150
     - 3
     - 215
     - 214.3904
     - -8.7346
   * - 2, gain (trim_p 35)
     - 31
     - +150
     - 3
     - 224
     - 223.2430
     - +0.1180
   * - 2, gain (trim_p 35)
     - 47
     - +150
     - 3
     - 220
     - 218.8223
     - -4.3027
   * - 2, gain (trim_p 35)
     - 39
     - +150
     - 3
     - 222
     - 221.0079
     - -2.1171
   * - 2, gain (trim_p 35)
     - 35
     - +150
     - 4
     - 223
     - 222.0694
     - -1.0556
   * - 2, gain (trim_p 35)
     - 33
     - +150
     - 4
     - 224
     - 222.5787
     - -0.5463
   * - 2, gain (trim_p 35)
     - 32
     - +150
     - 4
     - 224
     - 222.8498
     - -0.2752
   * - 2, gain (trim_p 35)
     - 30
     - +150
     - 4
     - 225
     - 223.5166
     - +0.3916
   * - 3, offset (trim_n 31)
     - 0
     - 0
     - 5
     - 122
     - 121.8352
     - -5.6648
   * - 3, offset (trim_n 31)
     - 63
     - 0
     - 5
     - 133
     - 132.3471
     - +4.8471
   * - 3, offset (trim_n 31)
     - 31
     - 0
     - 5
     - 127
     - 127.2198
     - -0.2802
   * - 3, offset (trim_n 31)
     - 47
     - 0
     - 5
     - 130
     - 129.8073
     - +2.3073
   * - 3, offset (trim_n 31)
     - 39
     - 0
     - 5
     - 129
     - 128.5535
     - +1.0535
   * - 3, offset (trim_n 31)
     - 35
     - 0
     - 6
     - 129
     - 127.8739
     - +0.3739
   * - 3, offset (trim_n 31)
     - 33
     - 0
     - 6
     - 128
     - 127.5260
     - +0.0260
   * - 3, offset (trim_n 31)
     - 32
     - 0
     - 6
     - 128
     - 127.3547
     - -0.1453
   * - 3, offset (trim_n 31)
     - 34
     - 0
     - 6
     - 129
     - 127.7123
     - +0.2123

The first search lands on trim_p 35 (error -0.045 codes against +0.266 at 36), the second on
trim_n 31 (+0.118 against -0.275 at 32) and the third on trim_p 33 (+0.026 against -0.145 at
32). No search saw a non-monotonic step. Near the answers the offset moves 0.166 codes a step
of trim_p (codes 31 to 39) and the code at +150 nA 0.279 codes a step of trim_n.

Codes on transistors against the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Codes (trim_p, trim_n)
     - Where found
     - Codes at -150, 0, +150 nA
     - Offset, codes (fine)
     - Gain error, % (fine)
   * - 33, 31
     - transistors, this run
     - 32, 128, 224
     - +0.5 (+0.026)
     - +0.39 (-0.140)
   * - 32, 32
     - model at tt, trim bench of the clean-clone run on 6f14b7c
     - 32, 128, 224
     - +0.5 (-0.429)
     - +0.39 (-0.133)

The whole codes are the same at both sets of trim codes; the residue-corrected figures show
the difference. The codes differ by one to three steps because the model reads the offset at
mid-scale about 0.4 codes (0.62 nA, ``model_offset_error_na`` 0.615 at tt on 6f14b7c) above
the transistors: 0.4 codes is 2.4 steps of trim_p, so the first search on transistors lands on 35
where the model's lands on 32. With trim_p at 35 the code at +150 nA sits 0.12 codes above its
ideal value at trim_n 31 and 0.28 below at 32, so the gain search takes 31; the model, at
trim_p 32, takes 32. The last offset search then returns trim_p to 33. At the transistors'
codes the residue-corrected offset is +0.03 codes and the gain error -0.14%; at the model's,
-0.43 codes (0.67 nA) and -0.13%. The model's codes leave 0.67 nA of offset on transistors,
inside the 2 nA that the trim needs of the model, and both sets meet the ±4 codes and ±2% of
the trim rows with wide margins.

The figures at the model's codes come from the trim bench at tt of the clean-clone run on
6f14b7c, whose deck and circuit are those of this run. Its zero-input conversion at codes 32
and 32 read the same fine code, 127.0715, as this run's conversion at those codes in the
first search's second round.
