Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the
plan, and who worked concrete cases by hand and with a charge-balance recursion of the
modulator. A second reading of the plan added two cases (R16 and R17). Each finding is kept
below with the fix we adopted and the test or run that covers it. "Not in place" means the
part that would carry the test is not built yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - gm/Id above the hv NMOS limit was needed for a 1 us loop time constant; the real
       constant is 1.5 to 2 us, and a model 10% off in tau misses the transistors by 2 codes.
     - medium
     - Budget corrected. The model is to carry the loop and electrode dynamics with gm from
       the stability bench at each corner.
     - The stability bench prints ``ugf_integrate_khz`` and ``dc_gain_db``. The model
       agreement row is not in place (no model yet).
   * - R2
     - A 500 ns reset cannot clear Cdl through Rs, so up to two thirds of the lag charge
       carries into the next conversion.
     - medium
     - C1's plate goes to vmid on the first reset edge. The WE reset path stays under
       500 ohm. Every bench starts from the reset state with its input flowing.
     - The function bench runs each input on its own channel from the reset state. The
       carry-over record on the model is not in place.
   * - R3
     - Charge left on the amplifier gate reaches C1 multiplied by about 101, the finite-gain
       step adds more, and an early integrate edge drains charge into vref.
     - medium
     - Compensated auto-zero switch (0.2 fC), at least 80 dB of DC gain, and vref and vmid
       let go before the integrate switch closes (ordered in ``tabrel_clkdrv``).
     - ``offset_untrimmable`` over the whole window at every corner; ``dc_gain_db`` in the
       stability bench; the edge order in the clock-driver block bench.
   * - R4
     - DAC edge charge of 2 fC a pulse differs between G=1 (joined pulses) and G=4 (63 edge
       pairs), half a code of the gain-modulation window.
     - medium
     - On plus off edges of a DAC switch leave at most 0.5 fC. The model is to count charge
       per switching event.
     - ``gain_modulation`` at every corner; ``q_up_fc`` and ``q_dn_fc`` in the DAC block
       bench.
   * - R5
     - The code formula counted OSR decisions instead of OSR-1, a 0.875-code error at
       +150 nA, OSR=64.
     - low
     - The ideal code is (OSR-1)/2 (1 + G Iin/Iref), kept once in ``tabrel/codes.py``.
     - Known-answer tests at OSR 4, 64 and 256 in ``tests/test_codes.py``.
   * - R6
     - 0.45 fC a cycle pins the code at high G.
     - high
     - Leakage 50 pA and per-cycle charge 0.05 fC.
     - ``offset_untrimmable`` at every corner. The model record at G=256 is not in place.
   * - R7
     - The untrimmable-offset budget summed to 1.29 nA at ff_hot.
     - high
     - ``offset_na`` is C1 times the change of vout over the whole window at G=1, OSR=256,
       release included; budget 0.31 nA.
     - ``offset_untrimmable`` at every corner.
   * - R8
     - No overrange flag, and WE drifts 0.88 V in overload at G=256.
     - medium
     - Linear swing of vmid +/- 0.75 V, an ``ovr`` output, WE excursion to be recorded at
       G=1 and G=16.
     - ``ovr`` is in the control. The swing ends are printed by the stability bench. The
       overload records and the logic bench check of ``ovr`` are not in place.
   * - R9
     - With dvdd absent the level shifters hold an arbitrary state, and WE drifts 2 V in
       1 ms.
     - medium
     - The reset state is every shifter's state while dvdd is low (avdd-side pull) and the
       control's state during ``rst_n``.
     - The start-up bench in three supply orders prints ``settle_us`` and
       ``we_excursion_mv``; the clock-driver block bench reads every output with dvdd at 0.
       The logic bench with ``rst_n`` mid-conversion is not in place.
   * - R10
     - G=2, OSR=2 gives the same code for every input within +/-100 nA.
     - low
     - OSR below 4 gives no code and ``ready`` stays low. The code reader refuses such
       records.
     - ``tests/test_readcodes.py`` and ``tests/test_codes.py``. The logic bench is not in
       place.
   * - R11
     - The trimmed offset inherits the model's own error at the trim condition, which the
       model agreement row does not bound tightly enough.
     - high
     - The model bench is to print model minus transistor offset and gain at the trim
       condition, within 2 nA and 0.5%.
     - Not in place (no model or trim search yet).
   * - R12
     - In the noise bench WE had no DC return, so the DAC source sat in triode.
     - medium
     - The Faradaic current is set to the DAC current of the corner, a bench-only 1 Tohm
       path holds the amplifier gate, and the bench prints both conditions.
     - The noise bench prints ``we_offset_mv`` and ``saturation_margin_mv`` and gives no
       density when either is out of bounds.
   * - R13
     - The simulation-time budget had no margin.
     - medium
     - One G=1, OSR=256 conversion is timed, and every bench's CPU time is recorded.
     - ``doc/cpu_time.rst``.
   * - R14
     - 6% imbalance plus 2 fC a pulse used up the trim range.
     - medium
     - Edge charge at most 0.5 fC, leaving 1.5% of range in hand.
     - The DAC block bench prints the trim end points and the edge charge. The trim bench
       printing its codes is not in place.
   * - R15
     - The DAC and control power lines were over budget.
     - low
     - DAC and bias 4 uW, control 6 uW, margin 6 uW.
     - The power row, with analog and logic supplies printed apart. A breakdown by block
       is not in place.
   * - R16
     - The channel has no start pin, so conversions run back to back with 250 ns of
       auto-zero at G=1, while every row measured the first conversion after a long reset.
       An auto-zero left 10 mV short puts 5 codes of offset on every later conversion.
     - high
     - The trim, function, gainmod and shunted benches run a short conversion first with
       the same input and hold the row to the conversion that follows it directly.
     - The four benches. The function bench prints both conversions and takes the worst.
   * - R17
     - The auto-zero switch and its gate wiring were left out of the drawn core, although
       0.3 fF of clock coupling onto the gate gives about 0.8 nA of offset.
     - high
     - The drawn core is to hold the auto-zero switch, its compensation device and the gate
       wiring to C2, so that the shunted bench simulates their extracted coupling.
     - Not in place (no layout yet).
