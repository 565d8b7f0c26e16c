Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the
plan, and who worked concrete cases by hand and with a charge-balance recursion of the
modulator. A second reading of the plan added two cases (R16 and R17). The runs of the first
whole channel added R18 to R29. The drawn-core split and the overload handling were then
read by one more reviewer, who had no part in them and saw the specification and the changed
plan, and whose findings are R30 to R38. The model, the trim search and the records on the
model added R39 to R42. A review of the landed channel and conversions on transistors outside
the benches added R43 to R52, and one more reviewer, who had no part in the overload change
and saw the specification and the changed plan, found R53 to R57. A review of the head with the window detector, with conversions on
transistors outside the benches, added R58 to R64, and one more reviewer, who had no part in
that change and saw the specification and the changed plan, found R65 to R67. The runs of
the flag's bound added R68, and the clean-clone CI run of 47d7de5 at ss_cold added R69 and
R70, the bound's runs on R70's fix R71, and the corner runs on it R72. The first drawn cuts of the comparator, bias, window detector and clock driver added R73 and R74. Each finding is kept below with the fix we adopted and the test
or run that covers it.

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
     - The stability bench prints ``ugf_integrate_khz`` and ``dc_gain_db``, and the model takes
       its transconductance from that crossover at each corner. ``model_agreement`` at
       every corner, with inputs of -150, -75, 0, +75 and +150 nA converted back to back in
       one transient on transistors and on the model.
   * - R2
     - A 500 ns reset cannot clear Cdl through Rs, so up to two thirds of the lag charge
       carries into the next conversion.
     - medium
     - C1's plate goes to vmid on the first reset edge. The WE reset path stays under
       500 ohm. Every bench starts from the reset state with its input flowing.
     - The function bench converts its inputs in sequence, each from 5 us of reset. The
       history bench records a conversion after an input step on transistors, and the
       history record of ``doc/records.rst`` on the model at OSR 4, 16 and 64.
   * - R3
     - Charge left on the amplifier gate reaches C1 multiplied by about 101, the finite-gain
       step adds more, and an early integrate edge drains charge into vref.
     - medium
     - Compensated auto-zero switch (0.2 fC), at least 80 dB of DC gain, and vref lets go
       before the integrate switch closes and vmid after it (ordered in ``tabrel_clkdrv``).
     - ``offset_untrimmable`` over the whole window at every corner; ``dc_gain_db`` in the
       stability bench; the edge order in the clock-driver block bench.
   * - R4
     - DAC edge charge of 2 fC a pulse differs between G=1 (joined pulses) and G=4 (63 edge
       pairs), half a code of the gain-modulation window.
     - medium
     - On plus off edges of a DAC switch leave at most 0.5 fC. The model is to count charge
       per switching event.
     - ``gain_modulation`` at every corner; ``q_up_fc`` and ``q_dn_fc`` in the DAC block
       bench, which the model puts half on each edge of a pulse.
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
     - ``offset_untrimmable`` at every corner. The model bench prints the G=256, OSR=256 offset
       at zero input with the characterised leakage at every corner, and the range record
       of ``doc/records.rst`` gives it against G, with the 50 pA budget too.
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
     - ``ovr`` is in the control, and the logic bench checks it at both ends of the range. The
       own rows ``amplifier_swing_low`` and ``amplifier_swing_high`` hold the saturation
       margins at the swing ends at every corner. The range record on the model is in
       ``doc/records.rst``; the WE excursion in overload at G=16 was not recorded.
   * - R9
     - With dvdd absent the level shifters hold an arbitrary state, and WE drifts 2 V in
       1 ms.
     - medium
     - The reset state is every shifter's state while dvdd is low (avdd-side pull) and the
       control's state during ``rst_n``.
     - The start-up bench in three supply orders prints ``settle_us`` and
       ``we_excursion_mv``; the clock-driver block bench reads every output with dvdd at 0.
       The logic bench asserts ``rst_n`` mid-conversion and checks every switch.
   * - R10
     - G=2, OSR=2 gives the same code for every input within +/-100 nA.
     - low
     - OSR below 4 gives no code and ``ready`` stays low. The code reader refuses such
       records.
     - ``tests/test_readcodes.py`` and ``tests/test_codes.py``; the logic bench at (2, 2), (1, 4),
       (1, 256) and (256, 4), and with OSR of 1 to 3.
   * - R11
     - The trimmed offset inherits the model's own error at the trim condition, which the
       model agreement row does not bound tightly enough.
     - high
     - The model bench is to print model minus transistor offset and gain at the trim
       condition, within 2 nA and 0.5%.
     - The trim bench prints ``model_offset_error_na`` and ``model_gain_error_difference_pct``
       at tt and at its five samples, where the corner is the trim condition. At ss_cold and
       ff_hot the transistors do not convert at the trim condition, and these figures are not
       printed.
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
     - The DAC block bench prints the trim end points and the edge charge, and the own row
       ``dac_imbalance`` holds the imbalance within 6% at every corner. The trim bench prints
       the codes it found at every corner and sample.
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
     - The four benches. Each prints the code of the short conversion and holds the row to
       the second one.
   * - R17
     - The auto-zero switch and its gate wiring were left out of the drawn core, although
       0.3 fF of clock coupling onto the gate gives about 0.8 nA of offset.
     - high
     - The drawn core is to hold the auto-zero switch, its compensation device and the gate
       wiring to C2, so that the shunted bench simulates their extracted coupling.
     - Closed by the drawn core (second reading, case 2). The switch, its dummy, C2 and the
       input device lie in the drawn ``tabrel_dac``, az and azb run as a pair beside the
       shielded g, and the release charge row of ``signoff/tabrel_dac.toml`` judges the
       extracted cell: +0.052 to +0.116 fC over tt, ss_cold and ff_hot, against 0.5 fC
       (``signoff run signoff/tabrel_dac.toml``). ``signoff extract`` gives 0.017 fF from
       az and 0.029 fF from azb into g. The planted fault ``tests/faults/az_unpaired.patch``
       (az under the g strap without azb) moves the row to -5.4 to -6.4 fC at the three
       corners, and the row fails.
   * - R18
     - One G=1, OSR=256 conversion cost about 11 CPU minutes, and a complete sign-off with
       mismatch samples, the extracted core, the model and four faults would pass the 120
       minutes after which CI is refused.
     - high
     - ``chgtol=5e-14`` for every deck (1.44 times fewer Newton iterations than the default
       on a 25 us probe). ``1e-13`` was faster but stopped four mismatch conversions.
     - Before and after runs of every bench at tt and the CPU times in ``doc/cpu_time.rst``.
       The 5-minute target is not met and stands in ``signoff/pending``.
   * - R19
     - The DAC and bias block testbenches fed iref from a supply through 1 Gohm, the rig
       returned it to vss, and the two differed by 1.65% of DAC current at tt.
     - medium
     - One reference subcircuit (``bench/references.spice``) in every bench. The trim bench
       reads both DAC currents from the very netlist it converts.
     - The trim bench prints ``iplus_na`` and ``iminus_na`` from each conversion.
   * - R20
     - One code is 0.52% of gain at OSR=256, so trimmed samples can print the same codes.
     - medium
     - The trim bench adds the charge left on C1 and Cdl at the last edge to each code
       (``fine_*``) and prints offset and gain from those figures too.
     - Known-answer tests in ``tests/test_trim.py``; the trim bench at the samples.
   * - R21
     - The trim bench's three processes must draw the same devices.
     - medium
     - Each process prints its DAC currents, and the bench fails if one sample's differ
       by more than one part in 10^4.
     - ``tests/test_trim.py``; the currents of the five samples agreed to every printed digit.
   * - R22
     - Bit 5 and the split unit were single 0.32 um devices, so the 31 to 32 step had a
       sigma of DNL of 0.5 to 0.7 LSB where the search lands.
     - medium
     - Both are four times the area, with lengths set by current (R30).
     - The own row ``trim_step_monotonic`` of ``signoff/tabrel.toml`` holds the smallest of
       the six steps above zero at five samples. Run at tt, ss_cold and ff_hot with five
       samples each (``signoff sim signoff/tabrel.toml blk_dac --corner tt,ss_cold,ff_hot``,
       extracted core), the smallest step was 0.443 LSB and the largest of the fifteen
       smallest steps 0.948 LSB; the 31 to 32 step of the NMOS array spread most (0.25 to
       0.80 nA against an LSB of 0.56 to 0.58 nA).
   * - R23
     - The noise bench held vout at the trip point, not near vmid.
     - low
     - The stability bench's servo and choke hold vout at vmid, and the bench prints the
       density with +Iref and with -Iref on WE and takes the worse.
     - The noise bench prints ``vout_plus``, ``vout_minus`` and both densities. With the
       extracted core the worse density was 0.275, 0.284 and 0.296 pA/rtHz at ss_cold, tt and
       ff_hot, vout within 2 mV of vmid (``signoff sim signoff/tabrel.toml noise``).
   * - R24
     - Block testbenches drove complementary switch gates with simultaneous ideal edges, and
       the auto-zero dummy was tuned on edges the channel never has.
     - medium
     - The integrator and DAC block testbenches drive their switches through
       ``tabrel_clkdrv`` with real loads, and the dummy was retuned there.
     - ``release_fc`` in the integrator block testbench at every corner (the charge on C1
       10 us after the release, every edge of the release included: -10.1, -8.9 and
       -13.4 fC at tt, ss_cold and ff_hot, against 20 fC once a conversion), and the release
       row of the drawn cell (the auto-zero switch alone: +0.052 to +0.116 fC).
   * - R25
     - WE leakage of a few pA is about 2 codes at G=256, OSR=256.
     - medium
     - Printed at every corner by a short bench for the model.
     - ``blk_leakage``, extracted core: 0.013 pA at tt, -0.014 pA at ss_cold and 5.50 pA at
       ff_hot, against 50 pA in the budget; 5.53 pA at the worst crossing
       (``doc/crossings.rst``).
   * - R26
     - Comments gave rhigh as 1.36 Meg and the slices as 16 nA.
     - low
     - Comments corrected (about 1.48 Meg with the kit's effective width); R16's covering
       text now says that the function bench records the second conversion.
     - Reading.
   * - R27
     - The loop lag spreads a DAC pulse over 4 to 5 cycles, so codes move with Rs, Cdl and
       the previous input.
     - medium
     - Bounded, not removed: the model is to carry the lag.
     - The electrode bench over Rs and Cdl, and the history bench after an input step, on
       transistors; the electrode and history records on the model (``doc/records.rst``).
   * - R28
     - Beyond full scale Cdl keeps about a picocoulomb that one reset does not clear, and the
       next conversion reads several codes off with ``ovr`` low.
     - medium
     - No change in the circuit. The datasheet states that the conversion after one with
       ``ovr`` set is to be discarded, and gives the error the history bench measured. A
       window detector is a later block (R33).
     - The history bench (+300 nA conversion, then +150 nA).
   * - R29
     - WE dips by 100 to 190 mV at each conversion start and rises by 40 to 80 mV entering
       the reset.
     - low
     - The dip comes from the integrate switch closing, when vout moves from the auto-zero
       level to vmid and draws about 30 fC through C1. The rise comes from the WE reset
       switch, whose NMOS closes about 0.8 ns before its PMOS. Both are ns pulses across Rs,
       and the electrode's own potential (across Cdl) moves by under 3 mV.
     - The boundary bench prints both excursions and the one across Cdl at every corner.
       With the extracted core: dips of 119, 104 and 131 mV, rises of 19, 14 and 27 mV, and
       at most 2.7 mV across Cdl at tt, ss_cold and ff_hot
       (``signoff sim signoff/tabrel.toml boundary``).
   * - R30
     - At four times the area with the same W/L the slices carried 14.3 nA (PMOS) and about
       17.3 nA (NMOS), because of the narrow-width effect, and the +Iref reach fell to +6.8%.
     - medium
     - Lengths set by current (0.64u x 89u and 0.64u x 130u).
     - The DAC block testbench prints bit 5 and both range ends.
   * - R31
     - Device probes inside the drawn core fail once its devices are renamed by extraction.
     - high
     - The stability and noise benches read margins from bench-only replicas at the drawn
       devices' terminal voltages, and the trim bench finds the shunt switches by their nets.
     - Every bench runs on the extracted core in ``signoff run``.
   * - R32
     - The locked configuration (kind models) runs no DRC, LVS or extraction.
     - high
     - ``signoff/tabrel_dac.toml``, kind analog, with limits of its own, judges the drawn
       cell, and ``signoff/tabrel.toml`` simulates its extracted netlist.
     - ``signoff run`` on both configurations.
   * - R33
     - An overload that ends inside a conversion leaves the code away from 0 and OSR-1, so
       no flag is raised, and the next conversion reads about 5 codes off.
     - medium
     - Stated in the datasheet. Detecting it needs a window comparator on vout, planned
       with the window detector.
     - Stated in the datasheet under its limits of use.
   * - R34
     - A flag on the conversion after an extreme code would be raised on the measured
       conversions of the benches, because an OSR=4 conversion reads 3 above +67 nA.
     - medium
     - The flag was dropped (R28).
     - Reading of the benches' sequences.
   * - R35
     - A short ``rst_n`` clears no charge on Cdl.
     - low
     - Stated in the datasheet with R28.
     - Stated in the datasheet under its limits of use.
   * - R36
     - The decay bound after an overload ignored the loop time constant for short
       conversions.
     - low
     - The carry-over is to be recorded on the model at OSR 4, 16 and 64.
     - The history record of ``doc/records.rst`` at OSR 4, 16 and 64 on the model.
   * - R37
     - The auto-zero dummy has source and drain on g, so LVS drops it and a wrong width
       passes.
     - low
     - The layout script takes every size from the schematic, and the release row judges
       the extracted cell.
     - The release row of ``signoff/tabrel_dac.toml``.
   * - R38
     - The 0.03 fF coupling bound of az and azb into g was not in the charge budget.
     - low
     - A 10 fC line for the uncancelled part is added to the untrimmable-offset budget, which
       still sums to 0.39 nA against 1 nA. The g bar of the drawn pair sits 2 um above the
       devices, which took azb's coupling into g from 0.036 to 0.029 fF (az: 0.017 fF), both
       from ``signoff extract signoff/tabrel_dac.toml tabrel_dac``.
     - ``offset_untrimmable`` at every corner, and the release row of the drawn cell.
   * - R39
     - Setting the gain from the span between zero and +150 nA lets the third search, on the
       PMOS array, move the sum of the two currents again. With sources 3 nA low and 4 nA
       high the span version leaves 2% of gain error.
     - medium
     - The gain search sets the code at +150 nA while the offset is nulled, which leaves
       0.25% in that case.
     - ``tests/test_trimsearch.py``; ``gain_error_trimmed`` at every corner and sample.
   * - R40
     - At G from 2 to 32, an input beyond -Iref/G reads code 1 with ``ovr`` low (to -1.26 of
       full scale at G=8), because with the loop's lag the fixed first DAC pulse yields one
       decision of 1. An overload of that sign is not flagged.
     - medium
     - No change yet. Stated in the datasheet's limits of use. A flag that reads the first
       decision would need its own review against R34.
     - The range record of ``doc/records.rst`` on the model; not simulated on transistors.
   * - R41
     - The model had no swing limit on vout, so after a +300 nA conversion it read the next
       conversions +1, 0 and 0 codes off, where the transistors read +2, +2 and +1.
     - low
     - The model now holds vout at the swing ends from the stability bench. It then reads
       the next conversion +7 codes off with ``ovr`` set and the two after it on target,
       still unlike the transistors. The rule to discard the conversions after one with
       ``ovr`` set rests on the transistor history bench, and the datasheet says so.
     - The history record of ``doc/records.rst`` against the history bench.
   * - R42
     - At OSR=16 a steady +150 nA (0.75 of full scale) read 13 to 15 over back-to-back
       conversions on the model, so one conversion set ``ovr`` in range.
     - low
     - No change. Stated in the datasheet's limits of use, with R34.
     - The history record of ``doc/records.rst``.
   * - R43
     - On transistors at tt, -1.26 of full scale at G=8, OSR=16 read code 1 with ``ovr`` low; a
       zero input at OSR=4 read 3 and set ``ovr``; after a +300 nA conversion the next two read
       37 and 34 against 31.5 with ``ovr`` low; the potential across Cdl moved 22 mV in that
       overload and 62 mV at -300 nA, G=4. The flag came from the code, not the circuit.
     - high
     - ``ovr`` comes from a continuous-time window detector on vout (``tabrel_window``),
       enabled while the integrate switch is closed. Once it trips, the control holds WE on
       vref through the WE reset switch to the end of the conversion, and flags the next
       conversion too if the hold was shorter than 72 cycles (36 us).
     - Own rows ``overload_flag``, ``overload_flag_gain``, ``overload_false_flag``,
       ``overload_next``, ``overload_next_gain``, ``overload_electrode`` and
       ``overload_electrode_gain`` at every corner; the logic bench (945 checks against an
       independent reference over G, OSR and the swing); the planted logic fault
       ``hold_late``.
   * - R44
     - At tt on the extracted core the +Iref trim array spanned -7.5% to +7.3% about code 32
       at 0.234% a step (bit 5 carried 14.9 nA), and the -Iref array -9.2% to +8.9% at
       0.284% (18.2 nA), against the specification's 8% in 0.25% steps. The PMOS side then
       kept about 0.8% of range in hand for the imbalance, not 1.5%.
     - medium
     - The slices were sized against a main device written as one 3.68 um device, while the
       layout draws it as four 0.92 um strips, which carry another current per width. They
       are now sized by current against the drawn strips (PMOS 0.68/84 um, NMOS 0.60/134 um,
       8.3% of Iref each), so the steps hold on the extracted core. A schematic run reads
       0.277% and 0.226% a step. Own rows hold the reach at codes 0 and 63 and the mean step.
     - ``trim_reach_low``, ``trim_reach_high``, ``trim_step_mean_high`` and
       ``trim_step_mean_low`` from ``blk_dac`` at every corner (-8.25 to -8.32%, +7.98 to
       +8.05%, 0.258 to 0.263% on the reduced core); ``trim_step_monotonic`` at the five tt
       samples; ``dac_imbalance`` and its planted fault; ``doc/crossings.rst``.
   * - R45
     - The README and datasheet tables named a run of an earlier commit, while the model,
       trim and agreement scripts had changed after it.
     - medium
     - ``make signoff`` writes the commit and any uncommitted change of the design folders
       beside the run, and ``tabrel.datasheet`` refuses a run with uncommitted design
       changes, an unknown commit, a commit whose ``bench/``, ``tabrel/``, ``model/``,
       ``spice/``, ``rtl/`` or ``layout/`` differ from HEAD, or a run text that names another
       commit.
     - ``tests/test_datasheet.py``; the tables of the closing clean-clone run.
   * - R46
     - The trim bench's model ran with zero edge charge, release charge and comparator
       offset.
     - low
     - The trim bench characterises the DAC, integrator and comparator blocks at the trim
       condition as the model bench does. At tt the search found 32/32 with and without them
       (the model's offset moved by 0.04 codes); the change from the earlier 34/34 comes from
       R47.
     - ``signoff sim signoff/tabrel.toml trim --corner tt``; the trim rows at every corner.
   * - R47
     - The rig put 1 Gohm from iref to vss, which took about 1.2 nA (0.6%) from both DAC
       sources. That was most of the untrimmed gain error of the datasheet, and the trim codes
       34/34 corrected the bench, not the design.
     - medium
     - The reference current comes from its own supply with 50 Gohm across the source, the
       low end of a cascoded PMOS mirror's output resistance, so no current is lost to vss.
       The untrimmed gain error left is about -0.05% (mirror ratio and loop residue).
     - ``blk_dac`` at tt (both sources 200.05 nA); the trim bench at tt (32/32, untrimmed
       model gain -0.04%).
   * - R48
     - The start-up row watched vn and vout only; vp reached its level 31.2 us after the
       supplies against 26.8 us for vn.
     - low
     - Every bias node is watched (vn, vp, vcp, the iref pin, ibamp, ibcmp within 1 mV, vout
       within 5 mV), and ``settle_us`` is the latest. vcp is the last.
     - ``startup`` at every corner: 33.6, 34.6 and 33.4 us at tt, ss_cold and ff_hot.
   * - R49
     - The release bench held vout and x with ideal sources through 100 ohm, and the
       auto-zero dummy had been tuned on that load.
     - low
     - vout and x come from the integrator's own amplifier and bias, with the comparator and
       wire loads on vout. The figure moved by at most 0.13 fC and stays inside 0.5 fC, so
       the dummy is unchanged.
     - The release row at every corner (+0.068, +0.132 and -0.013 fC at tt, ss_cold and
       ff_hot) and its planted layout fault (-5.3 to -6.3 fC).
   * - R50
     - WE leakage was taken at vref 1.5 V only; at ff_hot it is 11.06 pA at 1.2 V, 5.50 pA at
       1.5 V and 2.80 pA at 1.8 V.
     - low
     - ``blk_leakage`` prints the leakage at 1.2, 1.5 and 1.8 V, and the model interpolates it
       at the vref of the deck it is compared with. The datasheet gives the three points.
     - ``tests/test_characterise.py``; ``blk_leakage`` at every corner in the model bench.
   * - R51
     - Magic's netlist of ``tabrel_dac`` has 157 MOS instances, 20 resistor segments and
       1,275 capacitors for the schematic's 75 devices. On the 25 us probe at tt each Newton
       iteration of the channel cost 55% more than with the schematic core (2.00 ms against
       1.29 ms, same iteration count), and every block drawn later would add as much.
     - high
     - ``make extracted`` writes a reduced netlist (``tabrel/reduce.py``) that both
       configurations simulate through ``extracted``: parallel strips of equal finger width
       merged with widths, fingers and junction areas summed, rhigh segments merged, and
       capacitors under 0.1 fF moved to vss except on g, we, vout and x. The kit draws
       threshold and mobility mismatch once a device with sigma over the root of its total
       gate area (``delvto`` and ``factuo`` of ``sg13_hv_nmos`` and ``sg13_hv_pmos`` in
       ``sg13g2_moshv_mod_mismatch.lib``: ``agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12))``),
       so one draw for the summed width has the statistics of the strips' draws. Its width
       and length draws (3 nm absolute a device) add up by the root of the strip count in
       the drawn stacks and are taken once for the merged device, a 0.1% effect on a 1 um
       strip. A merged rhigh loses the heads of its inner segments (18 of 160 ohm), 0.2% of
       its 1.48 Mohm. The fixed seed draws other numbers once the instance list changes,
       so the mismatch rows moved (``trim_step_monotonic`` 0.65 to 1.01 LSB against 0.47
       to 0.94).
     - The probe in ``doc/cpu_time.rst`` (1.37 ms an iteration, 6% over the schematic);
       ``tests/test_reduce.py`` (known answers, a merged and an unmerged pair in ngspice,
       garbled, empty, stale and already reduced netlists refused); the release row and its
       planted layout fault, whose build extracts and reduces again; every row of the
       clean-clone run in ``doc/cpu_time.rst``.
   * - R52
     - The comparator's decision passes through the latch, two isolating inverters, NMOS set
       and reset devices, the dvdd latch and its output inverter, each a separate edge.
     - low
     - One isolating inverter, whose outputs drive hv PMOS set devices from dvdd (8 um, to
       override the keepers with 1.08 V of gate drive at ss_cold). Both are off while the
       latch is reset, which is what the second inverter gave before. The probe took 54,361
       iterations against 54,992, 1.1% fewer.
     - ``blk_comparator`` at tt, ss_cold and ff_hot (no decision error, the ss_cold memory
       case included, slowest decision 9.5, 10.2 and 9.1 ns); every row of the clean-clone
       run.
   * - R53
     - A window near vmid ± 0.8 V sees only the excess charge, about (|u|-1)(OSR-1)·100 fC on
       1 pF less the lag charge on Cdl. At OSR=16 the model ends 0.55 V from vmid at -1.26 of
       full scale and 0.56 to 0.75 V at ±300 nA, so such a window never trips.
     - high
     - Thresholds I·R from vmid on two rppd resistors (rhigh spread them from 230 to 450 mV
       over the corners), tripping at +350/-350 mV at tt, ±380 mV at ss_cold and ±322 mV at
       ff_hot, and from 336 to 351 mV over five samples. The largest in-range swing with a
       30 kohm, 300 pF electrode at ±200 nA is -184 mV (ff_hot), which leaves 138 mV. The
       guarantee is a dead band that narrows as 1/(OSR-1), stated in the datasheet.
     - ``blk_window`` at every corner and five samples; the ``swing`` deck at every corner
       (no trip, no flag); the overload rows.
   * - R54
     - A detector strobed once a period acts every G cycles (128 us at G=256), and WE drifts
       about 2 mV/us through Cdl once vout has railed, about 240 mV before it acts.
     - high
     - The detector is continuous-time, two NMOS pairs of about 50 nA a side with mirror
       loads, and trips 84 to 93 ns after vout passes its threshold, then two synchroniser
       cycles. It is enabled by the integrate switch, since vout sits near the trip point
       during auto-zero.
     - ``blk_window`` (delay, and no trip in auto-zero, at the enable edge or while disabled);
       the logic bench's G=64 case with +300 nA stepped in just after a strobe (6.8 mV on the
       model). The same case on transistors is not built and stands in ``signoff/pending``.
   * - R55
     - A strobed latch costs its regeneration at every strobe; two more would add about a
       third to every channel transient.
     - medium
     - No clocked device in the detector. It draws 0.64 uA from avdd while enabled.
     - The probe of ``doc/cpu_time.rst`` (54,286 iterations with the window against 54,361
       without, 4% over the schematic's time per iteration); the power row (26.1 uW at tt).
   * - R56
     - The WE pin dips about 100 mV across Rs at every conversion start (R29), so a bound on
       v(we) at the pin fails in normal operation.
     - medium
     - WE's excursion is taken across Cdl (v(we) less the solution node) against its value
       at the end of the reset period.
     - ``overload_electrode`` (at most 5.2 mV over the corners) and
       ``overload_electrode_gain`` (at most 1.3 mV).
   * - R57
     - Lengthening the reset after an overload would move ``ready`` and break a later array's
       lockstep.
     - medium
     - The hold runs to the end of the conversion, which keeps G·OSR cycles, and a hold under
       72 cycles flags the next conversion. A reset shorter than 36 us right after an
       overload clears the hold and does not flag, which the datasheet states.
     - The logic bench's ``ready`` timing and reference checks; ``overload_next`` and
       ``overload_next_gain`` (the conversions after an overload read 7 to 10 against 7.5,
       flagged, except one of 8 at ff_hot after G=8, within 0.5 codes).
   * - R58
     - The window detector reaches the control through two flops and ``ovr`` was latched at
       the conversion's end, so a trip in its last two cycles flagged the next conversion and
       started no hold. At -600 nA (3x full scale), G=1 and OSR=4, two conversions in a row
       read code 1 with ``ovr`` low, and the zero-input conversion after them was not flagged
       either (transistor run at tt, reduced extracted core, trim 32/32).
     - high
     - ``code``, ``ready`` and ``ovr`` are published on the second rising edge after the
       conversion ends, and the two samples that arrive in between fold into the conversion
       that ended. Such a late trip starts the WE hold, and the 72-cycle rule then decides the
       next conversion. ``ready`` stays a one-cycle strobe every G·OSR cycles, and every
       analog phase keeps its edges (``doc/timing.rst``).
     - The logic bench at 421c81d (33,399 checks, 0 failures in Icarus and Verilator): its
       reference is taken from the model's vout, and trips stepped into each of the last
       three cycles at G=128, OSR=4 flag their own conversion and leave the next clear. The
       ``ready`` latency of two cycles and its G·OSR spacing are checked at every conversion.
       ``function`` at tt on 9fe3074 (0.5 codes). The overload decks read each code at its
       own ``ready``. The flag's bound at G=1, tt, from ``overload_short`` with
       ``--at flag_input``: at OSR=4 from +600 and -800 nA, at OSR=16 from +235 and -200 nA
       (R68); the ``overload_flag_short`` row at ±1 uA, OSR=4, at every corner. The
       -600 nA case stays unflagged at OSR=4, inside that bound, where vout reaches 304 mV
       before the integrate switch opens.
   * - R59
     - Samples from the last cycles of a conversion that already held WE set the carry-over
       flag whatever the hold's length. At G=64, OSR=4 with +300 nA stepped in ten cycles
       into integration and 0 nA from the next conversion on, WE was held 238 cycles, vout
       drifted to 1.34 V below vmid, and the next zero-input conversion read 2 with ``ovr``
       set although the window never tripped in it (``overload_g64`` at tt on 1cfd021). The
       model's amplifier relaxed toward vmid during a hold, so the logic bench could not show
       it.
     - medium
     - A late sample of a conversion that already holds WE flags nothing further, so only a
       hold shorter than 72 cycles flags the next conversion. The model now drives vout away
       from vmid at 22.2 mV/us while WE is held with the integrate switch closed, up to
       1.34 V from vmid, as fitted to the same transistor run.
     - ``overload_g64`` at tt on 9fe3074 (overloaded conversion flagged, the next one clear
       with code 2, 0.5 codes from 1.5, cdl_max_mv 3.38); the logic bench's G=64, OSR=4 case
       at 421c81d. Rows ``overload_hold_flag``, ``overload_hold_next_flag``,
       ``overload_hold_next`` and ``overload_hold_electrode`` at every corner (at ss_cold and
       ff_hot by ``signoff sim`` on 8cc5dc9: flagged, next clear at 0.5 codes, at most
       3.76 mV); R66 on what the code row can show.
   * - R60
     - At +5 uA (25 times full scale), G=1, OSR=16 the potential across Cdl rose by about
       55 mV before WE was held on vref, because the trip reached the WE reset switch only
       through the synchroniser and the control (1 to 1.5 us), while 5 uA moves 100 pF by
       50 mV a microsecond. ``overload_clamp`` at tt on 70c8ac3 read 56.5 mV at +5 uA and
       57.0 mV at -5 uA.
     - medium
     - A static latch on avdd in ``tabrel_window``, set by the window's trip and reset while
       int is low, closes the WE reset switch together with the clock driver's rstwe. Each
       switch gate passes through one gate and one inverter of the clock driver's output
       size, so the order of the two edges and the break-before-make are kept. No node of the
       latch moves at an enable edge without a trip, and it draws no standing current. The
       control keeps the synchronised trip for ``ovr`` and the hold.
     - ``blk_window`` at tt, ss_cold and ff_hot on 19dee64 (no missed, dropped, stuck or false
       clamp; clamp 80 to 89 ns after a step 100 mV beyond the window); ``blk_weswitch`` at
       tt; ``overload_clamp`` at tt, ss_cold and ff_hot (at most 17.9 mV, both conversions
       flagged); ``overload`` at tt on 218c2bb and at ss_cold and ff_hot on 19dee64; the probe's Newton
       iterations. At tt on 19dee64 the ``overload`` deck stopped inside a comparator decision
       (``doc/failures.rst``); with R62's fix it runs through at tt on bdeed3a (3.86 mV),
       where ``overload_clamp`` reads 17.6 mV.
   * - R64
     - The window's enable switches sit between the input pairs and tails whose gate is vn,
       the DAC's reference gate. While disabled the tails' drains fell to vss, so each int
       edge moved their channel charge onto vn: +2.34 mV as int closed and -1.74 mV as it
       opened, half gone after 1.3 us. The sink was 2.15 nA (1.1%) off 0.5 us after the edge,
       and over the next 10 us the sink delivered 7.1 fC and the source 6.3 fC more than at
       rest, about 7% of the 100 fC of one cycle (``blk_refkick`` at tt on 0932a9a).
     - low
     - While disabled, each tail draws from avdd through a minimum PMOS gated by int, so it
       stays saturated. The detector then draws 0.66 uA while disabled, against 0.43 uA.
     - ``blk_refkick`` at tt on 19dee64 (-0.21 and +0.24 mV on vn, +0.85 fC from the sink and
       +0.74 fC from the source per edge); ``blk_window`` at every corner.

   * - R62
     - Two of 25 whole-channel sequences at tt stopped with "timestep too small" 6.6 and
       8.9 ns after the strobe rose, and a user's conversion at such a point gives no code.
       The latch outputs and injector nodes have about 0.5 fF each and float once the reset
       devices let go. The falling stbb pulled them 0.2 to 0.3 V below vss, and their charge
       stayed far under ``chgtol``, so the step was not limited across the regeneration and
       then collapsed until the large capacitors (vref, iref) failed to converge.
     - high
     - A PMOS gate to avdd (1/1 um, about 5 fF) on each of o1, o2, h1 and h2. The options
       are unchanged. The decision delay is 11.4, 12.3 and 11.1 ns at tt, ss_cold and ff_hot
       against 9.5, 10.2 and 9.1 ns, and the probe takes 56,059 iterations against 54,286
       (3.3% more). ``blk_comparator_offset`` reads 0.75 mV at every corner, as before.
     - ``blk_comparator_stress`` (240 decisions, 0.1 ns step): at e21538f it stopped at
       1.257 us, 7.4 ns after the second strobe, with the same signature; at 0b8279c it runs
       to its end at tt and ss_cold. ``stop_plus`` and ``stop_vref`` (rows at tt; both ran through before and after
       the fix); ``blk_comparator`` at every corner; the ``stop_sweep`` record on bdeed3a:
       15 runs, 2,592 decisions, none stopped (at e21538f only 3 runs, 576 decisions, none
       stopped).
   * - R63
     - With avdd absent and dvdd up, the isolating inverters sit at 0 V and turn both 8 um
       set devices on against the keepers: q and qb at about 1.12 V and 60.7 uA from dvdd for
       the channel at tt, 88.6 uA at ff_hot and 9.9 uA at ss_cold (``supplies`` at e21538f).
     - medium
     - Each set path passes an hv NMOS gated by avdd (2/0.45 um), which is off without avdd
       and has 1.9 V of drive at ss_cold. The keepers then hold the last state.
     - ``supplies`` at f047774: ``dvdd_alone_ua`` 0.056, 0.0043 and 1.75 at tt, ss_cold and
       ff_hot, ``avdd_alone_ua`` 4.84, 4.87 and 4.80 (the bias, unchanged by the fix);
       ``blk_comparator`` at every corner.
   * - R61
     - ``bench/swing.sp`` and ``bench/block/window.sp`` had no row, so an in-range trip with
       the slowest electrode, the trip points, the detector's delay and the checks at the
       enable edge were printed and judged by nothing, and the five mismatch samples that
       R53 cites were drawn by no CI run. The swing deck also kept the larger excursion of
       only two of its three conversions.
     - medium
     - Own rows at every corner: the swing deck's largest excursion within ±250 mV of vmid,
       with no trip and no flag; the trip points between 250 and 450 mV from vmid, also at
       five mismatch samples; no trip while disabled, at the enable edge or in range; the
       clamp latch's checks. The two rows meet at 250 mV, so no in-range conversion with the
       slowest electrode reaches a trip point. The overload deck follows its +150 nA, OSR=4
       conversion with one at zero input.
     - ``swing`` (79.5 and -179.1 mV at worst, ff_hot), ``blk_window`` (trip points 327 to
       387 mV over the corners, 334.6 to 365.3 mV over five samples at tt) and
       ``overload`` by ``signoff sim`` on 5ebbc37 and after; the clean-clone run.
   * - R65
     - The 72-cycle rule flagged only the conversion right after a short hold. At G=1,
       OSR=4 with the 30 kohm, 300 pF electrode a trip in conversion k flags k+1, but k+2
       resumes integration 5.5 cycles after the hold with 74% of the charge still on Cdl,
       about 0.87 codes off for 5 mV across Cdl, and seventeen unflagged conversions start
       inside the 72 cycles.
     - medium
     - The count of cycles since the last hold began runs across conversions, and every
       conversion whose integration resumes before it reaches 72 is flagged.
     - The logic bench's case of 1 uA at G=1, OSR=4 followed by 22 zero-input conversions:
       19 flagged, each against the reference, the last ones clear (Icarus and Verilator).
   * - R66
     - At OSR=4 the codes run from 0 to 3 and the ideal code at zero input is 1.5, so the
       G=64, OSR=4 row on the conversion after a long hold (within ±2 codes) cannot fail.
     - medium
     - Not built. The row stays as it stands, beside the rows on its flag and on Cdl. A row
       on that conversion's residue-corrected code, as the trim bench takes it, would see
       leftover charge; it is listed in ``signoff/pending``.
     - None yet.
   * - R67
     - The model held WE only through the control's ``rstwe_n``, 1.0 to 1.5 us after the trip,
       where the transistors hold it about 90 ns after it through the window's latch; at
       ±5 uA that is about 5.8 pC more on Cdl in the model. Its hold drift above vmid is
       taken as the mirror image of the one run below it.
     - low
     - The model carries the latch: WE is held 90 ns after vout leaves the window
       (``blk_window``, 80 to 89 ns at every corner) until the integrate switch opens. The
       drift above vmid stays an assumption, stated beside its equation.
     - The logic bench on the model after the change (0 failures).
   * - R68
     - At G=1, OSR=16, -200 and -190 nA after another conversion passed the 353 mV trip, as
       vout began integrating 50 mV below vmid.
     - medium
     - The plate reset opens after the integrate switch closes.
     - ``range_end_flags``, ``range_end_codes``.
   * - R69
     - At ss_cold the operating point of the ``overload_gain`` deck, with -31.5 nA flowing at
       t=0, did not converge (gmin and source stepping failed), so its three rows gave no
       value in the clean-clone CI run of 47d7de5. A 1 Gohm from the NOR's inner node wp to
       vss, or WE gates fed from fixed levels in place of the latch, let it converge; 1 Gohm
       on the latch's own inner nodes did not. The solver settled the clamp latch set, where
       wp floats.
     - medium
     - The circuit's operating point is the one that int low forces (q low, qn high), and a
       nodeset there converged too, so the circuit is right and the solver's path is not.
       The sign-off now runs KLU in place of Sparse 1.3 (``[spice] options``), with which the
       same deck converged without a hint; KLU refuses nodesets, so none is kept in the
       circuit, and the stability and noise decks, which need theirs, and the DAC block
       deck, whose .noise analyses KLU does not run, take Sparse 1.3, and so does the
       supplies deck, which ran far slower under KLU. KLU also cut one OSR=256 conversion's analysis time by 17% with the same fine code to
       1e-4 codes (``doc/cpu_time.rst``).
     - ``overload_gain`` at ss_cold with KLU and the window of R70 and R71: both conversions
       flagged as the rows want, 0 codes, 1.32 mV across Cdl (``signoff sim
       signoff/tabrel.toml overload_gain --corner ss_cold``).
   * - R70
     - At ss_cold, -1 uA at G=1, OSR=4 (five times full scale) read code 0 with ``ovr`` low,
       and so did the zero-input conversion after it: vout crossed the 386 mV trip point
       about 140 ns before the integrate switch opened and reached 434 mV, but the detector,
       with 106 nA tails, did not trip before it was disabled (``overload_flag_short`` failed
       at ss_cold in the clean-clone CI run of 47d7de5).
     - high
     - Each tail of the window doubled to 212 nA (0.9 against 0.65 uA from avdd, 2.99 against
       2.15 uW at tt; ``signoff sim signoff/tabrel.toml blk_window`` before and after, the
       three corners after). The detector's delay on a 100 mV step fell from 85 to 46 to 50 ns and
       the clamp's from 80 to 89 ns to 38 to 41 ns at the three corners; the trip points
       moved by under 3 mV. The model takes the clamp delay from ``blk_window`` at each
       corner in place of a fixed 90 ns.
     - ``overload_short`` at ss_cold on the fix: both inputs flagged, 427 and -432 mV of
       swing; ``blk_window`` at tt, ss_cold and ff_hot, all rows met; the logic bench on the
       model, 0 failures.
   * - R71
     - With the tails of R70, +235 nA at G=1, OSR=16 (``overload_short --at flag_osr=16
       --at flag_input=235n`` at tt) stopped with "timestep too small" at 12.63 us, 126 ns
       after a clock edge, while trip rose over about 75 ns and the clamp latch began to
       regenerate. The latch's nodes are minimum devices with under 1 fF each, the case of
       the comparator's latch in R62.
     - high
     - A 1/1 um PMOS gate (about 5 fF) on q and on qn. The same on the inner nodes qs and qp
       as well also ran through, but kept the operating point of the ``overload_gain`` deck
       at ss_cold from converging, so those two have none.
     - The same run on the fix, with KLU: both inputs flagged, 366 and -368 mV; ``overload_gain``
       and ``overload_short`` at ss_cold met.
   * - R72
     - With the faster detector of R70, -31.5 nA at G=8, OSR=16 (``overload_gain``) read code 4
       with ``ovr`` low at ff_hot: the window tripped 24 us into the integration, the latch
       closed the WE switch about 40 ns later, vout came back inside the window, and ``over``
       fell again before the control's synchroniser sampled it at a clock edge.
     - high
     - ``over`` is the NOR of trip and the latch's q on dvdd, so it stays high from the trip to
       the end of the integration, while the latch holds. The model holds its ``over`` the same
       way. The window bench opens the integrate switch for 0.5 us before each timed trip to
       clear the latch, and a new row, ``window_flag_dropped``, counts the times ``over`` falls
       while the latch holds.
     - ``overload_gain`` at ff_hot, tt and ss_cold on the fix: flagged as the rows want;
       ``blk_window`` at the three corners, every row met; the logic bench on the model, 0
       failures. Conversions outside the benches on c0f9318 (``overload_short`` with
       ``--at``): ±350 nA at OSR=8, vref 1.2 V, 3 kohm and 30 pF, tt, both flagged (codes 7
       and 1) with the zero-input conversions after them; ±400 nA at OSR=32, vref 1.8 V,
       30 kohm and 300 pF, ss_cold, both flagged (31 and 2) with those after them; ±180 nA at
       OSR=16, ff_hot, none flagged (15 and 2), swing -160 and +242 mV against the ±324 mV
       trip points.
   * - R73
     - Drawing the clock driver's delay cell showed that its two thick-oxide load devices
       (``xmc`` and ``xmc2`` in ``tabrel_clkdrv_delay``) have their drain on the starved node
       and their gate on vss, so the node sees a drain junction and not the 3 by 3 um gate that
       its comment names as the load. The break-before-make delays are shorter than sized.
     - medium
     - Not made yet. The gate goes on the starved node (drain, source and bulk on vss), and
       the delays are taken again. Every channel bench would move, so the fix goes with the
       drawn clock driver's entry into the channel.
     - ``signoff run signoff/tabrel_clkdrv.toml`` on the drawn cell as it stands: the
       smallest break-before-make margin 3.14 ns at ff_hot against the row's 1 ns.
   * - R74
     - The first drawn cut of the window detector carries 24 to 32 fF of wiring on each of the
       comparator outputs of its two input pairs and on the NAND inputs, which sit at the
       ends of long channel tracks. On the reduced extracted netlist at tt the detector took
       379 and 387 ns to trip 100 mV past the high and low edges of the window, against 38.4 and
       48.1 ns on the schematic, and the clamp 403 ns against 50.6 ns; the high trip point on the slow ramp
       read 376 mV against 353 mV (``signoff sim signoff/tabrel.toml blk_window --corner tt``
       for the schematic).
     - high
     - Not made yet. The loads go directly above their pairs, with the NAND beside them, and
       those four nets are routed locally. The detector's delay rows join the block's own
       configuration before it enters the channel.
     - ``signoff run signoff/tabrel_window.toml`` (its one row, the high trip point, met:
       376 mV at tt on the reduced netlist against 250 to 450 mV).

