Design failures
===============

Each failure met while building the channel, with its cause and the fix we kept.

Integrator bias at ff_hot
   The first cascode bias used rhigh level shifts. In the stability bench at the three
   corners the resistor moved by about 33% and left the input device at the edge of
   saturation at ff_hot. The cascode gates now come from long, narrow diodes that track the
   device thresholds, which keeps the input device's drain-source voltage at 0.25 to 0.27 V
   at every corner.

Comparator memory at ss_cold
   In blk_comparator at ss_cold, right after vin = 0.9 V, the comparator decided +0.5 mV
   wrongly, because the latch's injector nodes and the set and reset devices' Miller charge
   kept the previous decision. Reset devices on the injector nodes and two isolating
   inverters before the dvdd latch removed it.

DAC trim legs and bias start-up
   The first trim array used series stacks of long devices for the low bits. The stacks
   stalled the operating point, and their gate area on vn stretched the bias start-up in
   blk_bias at tt to about 59 us, beyond the 50 us of the start-up row. Bits 4 to 0 now
   split one 16 nA unit over 32 equal legs, grouped 16, 8, 4, 2, 1 and one always dumped.

Two co-simulated controls in one deck
   ngspice's Icarus bridge runs one simulator a process. A second ``d_cosim`` instance
   crashed ngspice, and a second transient after ``reset`` hung. Every deck therefore runs
   one transient with one control process, and a deck that needs several channels puts all
   their controls into one ``tabrel_bank`` module.

Relaxed tolerance
   With ``reltol=1e-3`` the three-channel function bench at tt stopped at 40.8 us with
   "timestep too small". The channel stays at ``reltol=1e-4`` with Gear integration.

Start-up with references ahead of avdd
   With vref present through its 1 kohm while avdd was still at 0, the unpowered macro's
   junctions pulled the vref pin to 0.87 V, and the start-up bench at tt read 1.3 V of WE
   excursion that says nothing about the channel. The references and the counter-electrode drive now rise
   with avdd, and the excursion is taken against the vref pin once avdd is up.

Noise operating point at ff_hot
   The noise bench's first operating point at ff_hot failed gmin and source stepping and
   converged only through ngspice's transient fallback, which can leave a latch unsettled.
   A nodeset at the integrate-phase levels of WE and vout now lets every operating point of
   the bench converge directly, with the same density at all three corners.

Bench time-out under the sign-off load
   In a clean-clone ``signoff run`` the shunted bench at ss_cold had not finished after the
   default 30 minutes of wall time, because the trim bench's three processes a corner put
   up to 14 ngspice runs on the 8 cores. The run failed on that time-out alone. The long
   channel decks (function, gainmod, shunted) now have 60 minutes, like power and trim.

Relaxed tolerance, second try
   To cut simulation cost we tried ``reltol=2e-4`` with ``chgtol=1e-13`` at tt. The shunted
   bench stopped at 123 us with "timestep too small", and the function bench's +150 nA
   code moved from 56 to 57. The relative tolerance stays at 1e-4.

Charge tolerance and mismatch samples
   ``chgtol=1e-13`` converted every bench at the three corners, but in the first trim run
   at the tt mismatch samples four of the fifteen conversions stopped with "timestep too
   small", each a few ns after a clock edge (samples 1 to 4, at 9.8, 31.0, 36.8 and
   94.8 us). The same four decks, cut short past their failure points, all ran with
   ``chgtol=5e-14``, while ``method=trap`` with ``chgtol=1e-13`` stopped in sample 4 at
   42.8 us instead. The channel runs at ``chgtol=5e-14``.

Trim slices at four times the area
   The first enlargement of trim bit 5 and the split unit kept W/L (0.64u x 100u for the
   PMOS, 0.64u x 120u for the NMOS). At W = 0.32u the narrow-width effect had made W/L a
   poor guide to current, so the PMOS slice fell from 16.6 to 14.3 nA and the NMOS one rose
   to about 17.3 nA, which shrank the +Iref trim reach at ff_hot to +6.8% and left 0.3% of
   range in hand. The lengths are now set by current (0.64u x 89u and 0.64u x 130u), and the
   DAC block testbench prints bit 5 and both range ends.

Noise operating point at ss_cold, with the servo
   With the vout servo added, the clean-clone sign-off found no noise figure at ss_cold:
   the first operating point failed gmin and source stepping, and the transient fallback
   left the choke's DC path open, with the amplifier gate at 1.67 V against the servo's
   0.3 V and vout at 0.7 mV. A DC sweep of the gate put the trip point at 0.63 V, inside the
   servo's 0.3 to 0.9 V, and the same deck converged directly once the nodeset on we was
   dropped (we hangs on the 100 Mohm charge-transfer resistor, and the hint of 1.5 V there
   was about 140 mV from its first solution). The nodeset now holds vout, the gate and the
   servo only; every operating point converges without the fallback, at 0.275, 0.284 and
   0.296 pA/rtHz (ss_cold, tt, ff_hot; ``signoff sim signoff/tabrel.toml noise``).

Trim bench time-out under the sign-off load
   In one clean-clone ``signoff run`` (97 minutes in all) the trim bench passed its 60 minutes
   of wall time at every corner and sample. Each of its eight jobs started its three OSR=256 conversions at once,
   so the eight workers ran up to 24 ngspice processes on 8 cores, and each conversion of
   about 9 CPU minutes got a third of a core. The rows it feeds are pending, so the verdict did
   not change, but the run wasted an hour of the machine. The bench now runs its three
   conversions one after another, one process at a time.

Trim jobs past 60 minutes with the conversions in sequence
   With its three conversions one after another, the trim bench's job at ss_cold took 19.7
   and 21.5 minutes for its first two under the full sign-off load and was stopped at 60
   minutes during the third; the job at sample 4 reran two stalled conversions at the
   default tolerance and was stopped too. Both printed nothing, so the untrimmed figures at
   ss_cold and at sample 4 were missing from that run. The trim bench now has 90 minutes.

Comparator decisions at the mismatch samples
   The comparator block testbench checks 13 decisions at ±0.5 mV about vmid. Run at the
   five tt samples, it gave 5 or 6 wrong decisions at every sample, each stuck to one side:
   the comparator's input offset is larger than 0.5 mV once mismatch is drawn. A ramp bench
   (``bench/block/comparator_offset.sp``, vin through 1 kohm) then put the offset at -9.8 to
   +14.3 mV over the five samples and +0.75 mV, its resolution, at tt without mismatch. Inside the loop this offset only moves the integrator's final level, about
   0.07 codes at 14 mV, so the circuit is unchanged; the model is to take the offset from
   this bench.

Trim gain set from the span
   The first trim search set the gain with the NMOS array from the span between zero and
   +150 nA, then nulled the offset again with the PMOS array. That last step moves the sum of
   the two currents by as much as the offset needed, so a channel with sources 3 nA low and
   4 nA high kept 2% of gain error after trim, and the model characterised at tt by the trim
   bench (``signoff sim signoff/tabrel.toml trim --corner tt``) kept -0.53%. The gain step
   now sets the code at +150 nA while the offset is nulled, which leaves 0.25% in the first
   case (``tests/test_trimsearch.py``).

Model without a swing limit
   The first model let vout run as far as the input drove it, so after a +300 nA conversion
   it read the next ones +1, 0 and 0 codes off where the transistors read +2, +2 and +1. The
   model now holds vout at the swing ends that the stability bench gives (vmid ± 0.75 V plus
   its saturation margins) and gives up the amplifier's transconductance while it is held
   there. It then reads the next conversion +7 codes off, at 63 with ``ovr`` set, and the two
   after it on target (``make records``, OSR=64). The model's recovery from overload still
   differs from the transistors', and the datasheet's rule for the conversions after an
   overload rests on the transistor history bench (design review R41).

Negative overload unflagged
   On the model, inputs beyond -Iref/G at G from 2 to 32 read code 1 with ``ovr`` low, to -1.26
   of full scale at G=8. The fixed first DAC pulse comes in the first cycle of its group and
   the input over all G of them, and with the loop's lag the first decision reads 1. No fix is
   in place; the datasheet states it (design review R40).

Planted layout fault on a stale netlist
   Once the configurations named the reduced netlist through ``extracted``, ``signoff extract``
   returned that netlist in place of Magic's, so the planted layout fault's build reduced its
   own stale output again and the release row read the unpatched layout (the fault was not
   caught). ``make extracted`` now extracts with the reduced netlist unset
   (``-D reduced=``), and the reduction refuses a netlist that it wrote itself or that is
   older than its layout. With that, the fault reads -5.40 to -6.42 fC again.

Power bench on the reduced core
   With the reduced netlist the power bench stopped at 6.26 us with "timestep too small" on
   the clock net of the control as kit cells (``signoff sim signoff/tabrel.toml power
   --corner tt``). At a charge tolerance of 1e-14 in that deck it ran through and read
   22.56 uW, as on Magic's netlist.

Reference current lost in the rig
   The rig's 1 Gohm from iref to vss took about 1.2 nA (0.6%) of the 200 nA reference, so
   both DAC sources were 0.6% low. That was most of the untrimmed gain error the datasheet
   gave, and the trim codes 34/34 corrected the bench rather than the design. The reference
   now comes from its own supply with 50 Gohm across the source. ``blk_dac`` at tt reads
   200.05 nA on both sources, and the trim search at tt finds 32/32
   (``signoff sim signoff/tabrel.toml trim --corner tt``).

Trim step on the drawn core
   On the extracted core the DAC block testbench read trim steps of 0.234% (PMOS) and 0.284%
   (NMOS) of Iref, against 0.25%. The slices had been sized against main devices written as
   one 3.68 um device, while the layout draws each as four 0.92 um strips, and at that width
   the kit's devices carry another current per micron, so the 16 nA slices carried 14.9 and
   18.2 nA. The slices are now sized by current against the drawn strips (0.68/84 um and
   0.60/134 um, 8.3% of Iref), and the reach and the mean step are rows at every corner.

Power bench with the window detector
   With the window detector in the channel the power bench's operating point failed
   ("timestep too small", with rppd warnings during gmin stepping), because the detector's
   threshold string started from zero. A nodeset on the string's three nodes at their
   resting levels lets it converge. The power row then read 26.1 uW at tt, of which the
   detector takes about 2.6 uW.

Overload flag of the wrong conversion
   ``ovr`` was latched on the edge that ends a conversion, while the window detector's
   output takes two synchroniser flops to reach the control. A trip in the last two cycles
   therefore flagged the next conversion, and in a transistor run at -600 nA, G=1 and OSR=4
   two overloaded conversions read code 1 unflagged. The control now publishes ``code``,
   ``ready`` and ``ovr`` two edges after the end with those samples included. Every deck
   that reads a code at a fixed time or ends its transient just after the last ``ready``
   had to move by 1 us.

Carry-over after a long hold
   With WE held on vref and the integrate switch closed, the amplifier runs open loop. In
   ``overload_g64`` at tt (commit 1cfd021) vout moved at -22 mV/us from the hold's start and
   stopped 1.34 V below vmid, outside the window, so the held conversion's last samples set
   the carry-over flag and the next zero-input conversion was flagged after a 238-cycle
   hold. Such samples no longer flag the next conversion, and the model follows the same
   drift, where it had relaxed toward vmid and hidden the case from the logic bench.

Slow clamp at large overloads
   With the hold taken from the synchronised trip, WE stayed free for 1 to 1.5 us after the
   window tripped. At ±5 uA (25 times full scale), G=1, OSR=16 the potential across Cdl then
   moved 56.5 and 57.0 mV from its value at rest (``signoff sim signoff/tabrel.toml
   overload_clamp --corner tt`` on 70c8ac3). A latch in the window detector now closes the WE
   reset switch as the window trips, and releases it when int opens. The same deck reads 8.6
   and 17.4 mV. What is left comes before the trip, since vout needs 270 ns (+5 uA) and
   450 ns (-5 uA) after int closes to leave the window.

Window enable kick on vn
   The window's tails share vn with the DAC, and with their drains at vss while disabled
   each int edge put 2.3 mV onto vn, which took the DAC sources about 1% off for a
   microsecond and about 7 fC from each per edge (``blk_refkick`` at tt on 0932a9a). The
   same kick moved the window's own thresholds, so ``string_high_mv`` taken 5 us after the
   enable read 345.4 mV, against 344.3 mV once the kick was gone. The tails now draw from
   avdd while disabled, which leaves 0.2 mV and under 1 fC per edge.

Overload bench stop at tt
   Once the window's tails were steered while disabled (19dee64), ``signoff sim
   signoff/tabrel.toml overload --corner tt`` stopped with "timestep too small" (timestep
   1.25e-20) at 37.26 us, about 6 ns after the strobe of the zero-input conversion after
   -300 nA rose. That is where the known stops of the comparator's decision fall. The same
   bench ran through at tt with the latch alone (218c2bb) and at ss_cold and ff_hot on 19dee64. The
   steering moves vout by a few millivolts from then on, so the decision met another input.
   The conversions before the stop read as before (no missed or false flag, at most 5.7 mV
   across Cdl). With the comparator's latch nodes given their capacitance (below, "Decisions
   that stop the transient") the bench runs through at tt on the merged head (bdeed3a, no
   missed or false flag, 3.86 mV across Cdl).

Decisions that stop the transient
   Two of 25 whole-channel sequences at tt stopped with "timestep too small" (timestep
   1.25e-20) 6.6 and 8.9 ns after the strobe rose, once the comparator drove 8 um PMOS set
   devices from one isolating inverter. ``stop_plus`` and ``stop_vref`` rebuild both
   sequences, stepping the input at ``ready``, and both ran through at e21538f, because the
   stop hangs on the exact step history. The comparator testbench with 240 decisions in a
   row through the clock driver's strobe (``blk_comparator_stress``, 0.1 ns step) stopped
   the same way at e21538f, 7.4 ns after its second strobe, "trouble with node iref". The
   waveform showed the cause: once stbb falls, o1, o2, h1 and h2 float with about 0.5 fF
   each and sit 0.2 to 0.3 V below vss, and when the injectors turn on they move volts in a
   few nanoseconds with a charge far under ``chgtol``, so the truncation error never limits
   the step. Newton fails across the regeneration, the step collapses, and at steps near
   1e-20 s the nodes with nF-scale capacitance no longer converge from rounding, which is
   why ngspice names vref or iref. A PMOS gate of about 5 fF to avdd on each of the four
   nodes removed the stop in that testbench, with the options unchanged.

   Such stops come about once in a thousand decisions, so the ``stop_sweep`` record
   (``python3 -m tabrel.sweep``, fifteen runs of three conversions, 2,592 decisions over
   -250 to +250 nA, G of 1 and 4 and vref at 1.2, 1.5 and 1.8 V) counts the runs that stop.
   At e21538f only its first three runs were completed (576 decisions, none stopped, in two
   sittings) before the record was ended, so the record before the fix is short of its
   2,400 decisions; the stress testbench is what shows the stop there. On the fix (bdeed3a)
   all fifteen runs, 2,592 decisions, ran to their ends (``signoff sim signoff/tabrel.toml
   stop_sweep --corner tt``, three runs at once, about 70 minutes beside other runs). On
   702ce35, with the window's doubled tails and latch capacitors and KLU in place of Sparse
   1.3, all fifteen runs, 2,592 decisions, ran to their ends again (the same command, about
   45 minutes beside other runs).

Noise bench with the clamp latch
   With the window's clamp latch in the channel, the noise bench read 103.8 pA/rtHz at tt,
   and the model, which takes its noise from that bench, read -5 codes against the
   transistors. The noise bench holds int high in an operating point, where the latch holds
   either state, and it settled in the set state, which closed the WE switch; nodesets on
   the latch did not move it. In a chip int is low before every integration, so the bench
   now holds the latch's output at its reset state through 1 kohm, and reads 0.285, 0.276
   and 0.297 pA/rtHz at tt, ss_cold and ff_hot again.

Dvdd current with avdd absent
   With avdd at 0 and dvdd up, the isolating inverters sit at 0 V and turn both set devices
   on against the keepers. The ``supplies`` deck at tt read 60.7 uA from dvdd for the whole
   channel, q and qb at 1.12 V. An NMOS gated by avdd in each set path removed it (0.056 uA
   at tt), and the keepers hold the last decision while avdd is absent.

Carry-over of one conversion only
   The 72-cycle rule flagged only the conversion right after a short hold, because the
   count of the hold was cleared where integration resumed. At G=1, OSR=4 a conversion is
   four cycles long, so the conversions after the flagged one started while Cdl still held
   most of the excursion. The count now runs across conversions, and the logic bench flags
   19 zero-input conversions after 1 uA at G=1, OSR=4, each against its reference.

In-range flag at the negative end
   At G=1, a conversion at -200 to -180 nA that followed another at the same input set
   ``ovr`` and lost its code: at OSR=16, -200 and -190 nA at tt (vout 364 and 360 mV above
   vmid against the 353 mV trip point) and all three at ff_hot (343 to 333 mV against
   324 mV), and the OSR=64 conversions after them through the hold. The positive end stayed
   inside the window. At the end of the reset the integrate switch closed after the plate
   reset had let go, so vout's 50 fF charged from the auto-zero level to vmid through C1,
   drew about 55 fC from the electrode and started the integration about 50 mV below vmid.
   Together with about 200 fC that the previous conversion's last down pulses had left on
   Cdl, which a 500 ns reset clears only partly through Rs·Cdl, this kept vout below vmid
   at the second decision, and the loop's 2.3 us lag let a second down pulse through before
   vout saw the first. The clock driver now opens the plate reset one delay cell after the
   integrate switch closes, so vout is taken to vmid from the vmid pin. The ``range_end``
   bench holds this case as rows (``signoff sim signoff/tabrel.toml range_end`` on 6a07fd3
   for the peaks before the change; the charges and levels above were read from the
   waveforms of its -190 nA case at tt, and the 2.3 us lag is ``blk_integrator``'s
   ``lag_us`` at tt). In the clean-clone run on fff5ace no conversion is
   flagged, every code is within 1 of the ideal, and vout stays within 179 mV of vmid. The
   charge that the integrate switch drew through C1 had also cancelled part of the release
   charge, so ``offset_untrimmable`` rose from 0.35, 0.28 and 0.47 nA to 0.49, 0.40 and
   0.64 nA at tt, ss_cold and ff_hot, inside its 1 nA. With a 3 kohm, 30 pF electrode
   -190 nA at OSR=16 is still flagged at ff_hot, as the datasheet's limits of use state.

Stop at a conversion start with a 50 ns step cap
   With its step capped at 50 ns, the ``range_end`` run at -180 nA and ss_cold on 96fb8c9
   stopped with "timestep too small" 12 ns after the conversion-start edge at 47.5 us. Three
   delay cells of the clock driver (``xdrw``, ``xdi1``, ``xdrp``) were switching their output
   inverters together after a 1 ns step. The circuit before the plate-reset change ran the
   same case to its end, and six more ss_cold runs at 50 ns on each circuit (-185 to
   -150 nA and +150 nA) all ran to their end, so one stop in seven runs does not show which
   circuit is the stiffer. ``range_end`` keeps the 10 ns cap of the other conversion decks,
   with which all nine of its cases ran to their end; the trim deck keeps 50 ns.

Operating point with the clamp latch at ss_cold
   The clean-clone CI run of 47d7de5 gave no value for the ``overload_gain`` rows at ss_cold:
   the deck's operating point, with -31.5 nA flowing at t=0, failed in gmin and source
   stepping. Variants of the same deck showed the cause: with the WE gates fed from fixed
   levels, or 1 Gohm from the NOR's inner node wp to vss, it converged. The solver settled
   the latch set, where wp has no path to a rail. A nodeset on q and qn, the state that int
   low forces, fixed it, and so did KLU in place of Sparse 1.3 with no hint. KLU refuses
   nodesets (the stability deck aborted its ac analyses on them), so the sign-off now runs
   KLU, the circuit holds no nodeset, and the stability, noise and DAC block decks take
   Sparse 1.3 (ngspice runs no .noise analysis under KLU).

Run stopped in the clamp latch
   With the tails doubled (below), +235 nA at G=1, OSR=16 stopped with "timestep too small"
   at tt as the clamp latch regenerated on a trip edge about 75 ns long. The latch nodes
   held under 1 fF each. A 1/1 um PMOS gate on q and on qn fixed it; the same gates on the
   inner nodes qs and qp as well kept the ``overload_gain`` deck's operating point at
   ss_cold from converging, so they were left off.

Overload unflagged at ss_cold
   In the same run, -1 uA at G=1, OSR=4 read code 0 with ``ovr`` low at ss_cold. vout crossed
   the 386 mV trip point about 140 ns before the integrate switch opened, and the detector,
   slowest at ss_cold with 106 nA tails and a small overdrive, did not trip before it was
   disabled. Doubling each tail to 212 nA halved the detector's delay (46 to 50 ns on a
   100 mV step, ``blk_window`` at the three corners) and flagged both inputs at ss_cold
   (``overload_short`` at ss_cold); lowering the trip points by 12% also
   flagged them, but takes margin from the in-range swing, and was not kept.

Flag lost to the clamp at ff_hot
   Once the detector was faster, -31.5 nA at G=8, OSR=16 read code 4 with ``ovr`` low at
   ff_hot. The window tripped, the latch closed the WE switch within about 40 ns, vout came
   back inside the window, and the trip ended before the control sampled it at the next clock
   edge. ``over`` is now held by the latch until the integrate switch opens.

One stop under KLU at ss_cold
   On 702ce35 the model bench's agreement deck at ss_cold (five OSR=64 conversions on
   transistors) stopped with "timestep too small" at 48.76 us, 13 ns after a falling clock
   edge, inside a comparator decision. The same deck with Sparse 1.3 ran through, and on
   70fb630 (the window's held flag) the model bench at ss_cold ran through with KLU and met
   ``model_agreement`` (1 code). It is the one stop met under KLU in these runs; the sweep's
   2,592 decisions at tt stopped none, and the sweep runs at tt only, so the rate at ss_cold
   is not known. KLU was kept for its 17%, and the cause of this stop was not found.

Schematic wire loads refused by LVS
   The schematics of the comparator, bias, window detector and clock driver hold estimated
   wire capacitors (``cw*``, ``ck``), and signoff's LVS refuses them as ideal elements that
   can't be drawn. Each layout script now also writes the netlist that LVS compares against,
   the schematic less those lines (``build/layout/CELL.spice``). The channel keeps simulating
   the schematics with their wire loads until the drawn blocks replace them.

Comparator offset from the track order
   In the first drawn cut of the comparator, the track of h1 ran beside that of y2 and the
   tracks of y1 and y2 differed by 2.6 fF, and the extracted cell read a systematic offset of
   14.25 mV at tt against 0.75 mV on the schematic. The differential tracks are now nested
   about the input pair's drains, and the drawn cell reads 2.25 mV at tt and ff_hot and
   0.75 mV at ss_cold (``signoff run signoff/tabrel_comparator.toml``).

Window detector slowed by its tracks
   The first drawn cut of the window detector is about ten times slower than its schematic,
   because the outputs of its two input pairs drive 24 to 32 fF of channel tracks (R74). No
   row of that cut judges the delay. The fix, local routing of those nets, is not made yet.

