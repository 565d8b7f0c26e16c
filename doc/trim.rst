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

``make trim-transistors`` runs the same search on transistor conversions at tt
(``python3 -m tabrel.trim bench/trim.sp --transistors``), one OSR=256 conversion for each
code that the search asks for, and logs each conversion to
``build/signoff/trim_transistors/spec/trim_transistors/tt/search.log`` as it ends.

One run was started on 22 December 2026 with the rest of the development running beside it,
and stopped by hand after three conversions, to free the machine for the sign-off run. Each
conversion took 15 to 18 minutes of wall time, so the whole search, about thirty conversions
at one a time, would take eight to nine hours. The first search (offset with the PMOS array,
NMOS array at 32) had these points:

.. list-table::
   :header-rows: 1

   * - trim_p
     - Code at zero input
     - Fine code
     - Offset, fine code less 127.5
     - Wall time
   * - 0
     - 123
     - 122.113
     - -5.39
     - 1,105 s
   * - 63
     - 132
     - 131.540
     - +4.04
     - 883 s
   * - 31
     - 127
     - 126.920
     - -0.58
     - 896 s

The points put the offset's zero near code 35 or 36 on transistors. The model at
the same condition put it at 32 (``search_1_offset_code`` of the trim bench at tt), because
the model reads the fine offset at mid-scale 0.45 codes (0.7 nA) above the transistors; the
trim bench prints that difference as ``model_offset_error_na`` (+0.67 nA at tt and +0.56 to
+0.82 nA at the five samples in the clean-clone run of 23 December 2026, against the 2 nA
budget). The search on transistors did not finish, so it gave no codes, and it stays in
``signoff/pending``.
