CPU time
========

Each bench below was run once at the typical corner with
``signoff sim signoff/tabrel.toml BENCH --corner tt``, one ngspice thread a run, on the
8-core development machine. The block benches take under a minute each. The times are the user CPU time of that run. Where several runs
shared the machine, the wall time was longer.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time
   * - function
     - one channel, 120 us at G=1 (three inputs, each with 5 us of reset, OSR=4 and OSR=64)
     - 9 min 42 s
   * - gainmod
     - one channel, 182 us (G=1 and G=4, each with reset, OSR=4 and OSR=64)
     - 8 min 5 s
   * - shunted
     - one channel, 136 us (reset, OSR=4, OSR=256 at G=1)
     - 12 min 2 s
   * - trim
     - three conversions, one an input, each 136 us (reset, OSR=4, OSR=256 at G=1), run one
       after another
     - 50 min 35 s in all (measured when the three ran at once)
   * - power
     - one channel with the control as kit cells, 11 us
     - 16 min 30 s
   * - startup
     - three channels, 110 us of supply ramps, control in reset
     - 1 min 24 s
   * - noise
     - operating points and one .noise sweep
     - 8 s
   * - stability
     - two AC sweeps with the DAC, bias and comparator as loads
     - 8 s
   * - flow
     - the OpenROAD flow on the control with two threads, synthesis to the routed and filled
       layout, timed at the slow and fast corners (79 s of wall time)
     - 1 min 28 s
   * - logic
     - the logic bench and reset test in Icarus, the logic bench built and run in Verilator
     - 32 to 36 s
   * - model
     - block runs for the model (DAC currents at eight trim codes, stability, DAC, integrator,
       leakage, comparator offset, noise), five OSR=64 conversions, model runs
     - 33 min of wall time at tt with 9 to 11 processes on the 8 cores
   * - trim
     - block runs at the trim condition, the search on the model, three OSR=256 conversions
     - 51 min of wall time at tt under the same load
   * - records
     - block runs for the model (375 s), then 3,250 model conversions in Verilator (about 70 s)
     - about 7 min

One G=1, OSR=256 conversion of the whole channel, with the control in Icarus, takes about
11 CPU minutes (the shunted run less its reset and its OSR=4 conversion). The plan budgets
3 minutes, so this figure is not met and stands in ``signoff/pending``. Most of the time goes
to the clock edges: with the strobe held off, a clock edge takes about 20 time points, and
the strobe's level shifter and the comparator add about 135 points a cycle, most of them
steps of 5 to 50 ps through the fast edges of the low-voltage devices. A relaxed
``reltol=1e-3`` halved the time but stopped the function bench with "timestep too small"
(see ``doc/failures.rst``), and ``trtol``, ``itl4``, ``abstol`` and ``rshunt`` changed
nothing.

A bench with three channels in one transient took twice the CPU time of the same three
conversions run in sequence on one channel, so the channel benches convert in sequence. The
trim bench first ran its three OSR=256 conversions as separate processes at once, so that its
wall time stayed near that of one conversion; under the sign-off load that put three ngspice
runs on one worker, up to 24 on the 8 cores, and in one clean-clone run every trim job passed
its 60 minutes (see ``doc/failures.rst``). Its three conversions now run one after another,
each process a separate ngspice run with its own folder, so that the bench holds one core like
every other bench.

A whole ``signoff run signoff/tabrel.toml`` in a clean clone, as ``.ci/run`` calls it, spent
2550 s in its spec check on the 8-core machine, and the CI script took about 45 minutes in
all, against the 30 minutes that CI aims at. A second such run spent 2568 s and failed on
the shunted bench's 30-minute time-out at ss_cold (see ``doc/failures.rst``).

Charge tolerance
----------------

The cost sits in the few ns after each clock edge (the control's outputs, the level shifters,
the comparator's strobe and latch), where ngspice takes steps of 5 to 50 ps at about 4 Newton
iterations a point. We counted Newton iterations on a 25 us probe at tt (reset, then 40
cycles at G=1 and +150 nA), because CPU seconds moved with the load of the shared machine.

.. list-table::
   :header-rows: 1

   * - Options (all with ``method=gear reltol=1e-4``)
     - Newton iterations
     - Result
   * - ``chgtol`` at its default of 1e-14
     - 79,738
     - reference
   * - ``chgtol=5e-14``
     - 55,281
     - kept: converted every corner and the four mismatch decks that 1e-13 stopped
   * - ``chgtol=1e-13``
     - 48,954
     - stopped four of fifteen mismatch conversions with "timestep too small"
   * - ``chgtol=2e-13``
     - 43,535
     - not pursued after the 1e-13 failures
   * - ``chgtol=1e-13``, ``method=trap``
     - 42,732
     - stopped mismatch sample 4 at 42.8 us
   * - ``chgtol=1e-13``, maximum step 50 ns
     - 45,531
     - no gain over 1e-13
   * - ``chgtol=1e-13``, ``vntol=1e-5``
     - 48,173
     - no gain
   * - ``reltol=2e-4``, ``chgtol=1e-13``
     - not counted
     - shunted bench stopped at 123 us, a function code moved

With ``chgtol=5e-14`` the benches at tt took, on the schematic while the machine ran up to 28
ngspice processes at once: shunted 582 s, function 488 s, gainmod 424 s, and the trim bench
at tt and its five samples 10,219 s in all (1,841 s of wall time). One G=1, OSR=256
conversion is therefore about 9 CPU minutes under that load, against the 5 minutes targeted,
and ``simulation_time`` stays in ``signoff/pending``. The power bench at ``chgtol=1e-13``
took 623 s against 990 s before. A trim conversion that still stops with "timestep too small"
is run once more at the default tolerance with the same draw, and the bench prints how many
were.

Two clean-clone ``.ci/run`` runs were made with the extracted core and the trim bench at the
three corners and the five samples (three processes at once). In the first, 5,803 s (97
minutes) in all, every trim job passed its 60 minutes. The second took 4,524 s (75 minutes)
in all, of which ``signoff run signoff/tabrel.toml`` spent 4,516 s in its spec check, and the
trim jobs finished. Both failed on the noise bench at ss_cold (see ``doc/failures.rst``), so make stopped
before ``signoff run signoff/tabrel_dac.toml``. That configuration, whole, takes 30 s of wall
time (72 CPU seconds: DRC, LVS, extraction, the release bench at three corners and the planted
layout fault), from ``signoff run signoff/tabrel_dac.toml -j 3``.

The block benches at the crossings took 46 CPU minutes for 42 runs (``doc/crossings.rst``):
blk_integrator, blk_dac and blk_comparator take 1 to 4 minutes a run, the others under one.

Whole sign-off, extracted core
------------------------------

The last clean-clone ``.ci/run`` of 22 December 2026, with the trim bench at 90 minutes,
took 4,057 s (67.6 minutes) in all, of which ``signoff run signoff/tabrel.toml`` spent
4,024 s in its spec check; every trim job finished, the longest (sample 4, two reruns) in
about 65 minutes. That run was on the commit "Untrimmed figures at every corner and sample";
the later commits change documents and the comparator testbenches, which no row of CI runs.
After them a fresh clone with ``../shared`` beside it and an empty HOME ran ``make build``,
the unit tests, ``signoff run signoff/tabrel_dac.toml`` (SIGNOFF PASS) and
``signoff run signoff/tabrel.toml --only lock``, in about 35 s; the whole ``.ci/run`` was not
run again on them. The run before it is broken down below.

The clean-clone ``.ci/run`` of 22 December 2026 took 4,471 s (74.5 minutes) in all, of which
``signoff run signoff/tabrel.toml`` spent 4,441 s in its spec check and
``signoff run signoff/tabrel_dac.toml`` about 30 s. Its runs, from the times of each run
folder's deck and log, with all eight cores busy for most of the run (one ngspice process a
worker, so wall time is close to CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - trim, per OSR=256 conversion (minus, zero, plus)
     - 12.7, 14.6, 14.9 min
     - 19.7, 21.5 min, then the 60-minute time-out
     - 12.8, 14.5, 14.9 min
   * - trim at the five tt samples, per conversion
     - 12.6 to 14.9 min; a conversion rerun at the default tolerance took 21.5 to 22.0 min
     -
     -
   * - shunted
     - 14.9 min
     - 22.6 min
     - 14.8 min
   * - function
     - 12.8 min
     - 17.3 min
     - 12.5 min
   * - gainmod
     - 11.5 min
     - 16.1 min
     - 11.2 min
   * - power
     - 13.1 min
     -
     -
   * - startup
     - 2.5 min
     - 2.5 min
     - 2.3 min
   * - blk_dac, five samples
     - 1.2 to 1.3 min each
     -
     -
   * - noise, stability
     - 0.6, 0.5 min
     - 1.1, 0.7 min
     - 0.6, 0.5 min

Under that load one OSR=256 conversion takes 13 to 15 minutes at tt and about 20 at ss_cold,
against 9 to 10 CPU minutes when the machine is shared with fewer runs. The eight trim jobs
start first and hold all eight workers for 42 to 62 minutes; the 23 other runs follow. Two
trim jobs passed their 60 minutes in that run (ss_cold, and sample 4, which reran two
stalled conversions at the default tolerance), so the limit is now 90 minutes.

Projection of the complete sign-off
-----------------------------------

From the run above, in core-minutes under full load: the trim bench about 390 (eight jobs of
three conversions, ss_cold and the reruns the longest), the channel decks about 155, the rest
about 10, and the drawn cell's configuration under 1; 555 in all, which is 69 minutes on 8
cores, and the tail of the last runs made it 74. The next parts add:

- the model agreement bench, five transistor conversions at OSR=64 at each corner, about
  22 core-minutes at tt and 30 at ss_cold from the function bench's three, about 75 in all;
- four planted faults, each rerunning its row at every corner: the layout fault about
  0.3 (measured); a circuit fault that moves a figure of the model, if it reruns the model
  agreement row, about 75; a second circuit fault on a short row (stability, noise or a block
  bench) about 3; the logic fault in Icarus about 1;
- the trim search itself runs on the model, and the trim bench's three transistor
  conversions stay as now.

That is about 710 core-minutes, 89 minutes on 8 cores: under 90 but with no margin, and
above the 60 minutes targeted for the run at the end of this stage (67.6 and 74.5 minutes
measured).
Where the margin is to come from: a circuit fault aimed at a short row rather than at the
model agreement bench (saves about 70), and any cut of the conversion cost, which acts on
about 80% of the total. ``simulation_time`` stays in ``signoff/pending`` with these figures.

Comparator offset bench
-----------------------

``blk_comparator_offset`` ran ``tran 0.2n 21u``, which caps ngspice's step at 0.2 ns for the
whole ramp, and took about 5.5 minutes. With a maximum step of 5 ns it took 36 s but read
-3.75 mV at tt against +0.75 mV, and with 1 ns it took 75 s and read +2.25 mV
(``signoff sim signoff/tabrel.toml blk_comparator_offset --corner tt``). The bench now runs
with the 1 ns maximum step, because the model bench runs it at every corner. The offset moves
the code by under 0.01 codes on the model at 15 mV, so 1.5 mV of bench error does not matter.

Whole sign-off with the model, the trim search and the logic
------------------------------------------------------------

The clean-clone ``.ci/run`` of 23 December 2026 on commit c413133 took 6,150 s (102.5
minutes) in all and ended SIGNOFF PASS for both configurations. ``signoff run
signoff/tabrel.toml`` spent 5,971 s in its spec check and 118 s on its three planted faults,
and ``signoff run signoff/tabrel_dac.toml`` about 30 s. Wall time of each run from its run
folder, with one ngspice process a worker and the eight workers busy for most of the run:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - 5 samples at tt
   * - trim (block runs, search, three OSR=256 conversions)
     - 46.9 min
     - 65.9 min
     - 47.6 min
     - 46.4 to 47.1 min each
   * - model (block runs, five OSR=64 conversions in separate transients)
     - 24.8 min
     - 36.7 min
     - 25.0 min
     -
   * - shunted
     - 13.3 min
     - 19.6 min
     - 13.1 min
     -
   * - function
     - 10.4 min
     - 15.6 min
     - 11.0 min
     -
   * - gainmod
     - 9.9 min
     - 14.0 min
     - 10.1 min
     -
   * - power
     - 11.2 min
     -
     -
     -
   * - startup, noise, stability
     - 1.9, 0.6, 0.4 min
     - 1.9, 1.0, 0.6 min
     - 1.7, 0.6, 0.3 min
     -
   * - blk_dac
     - 1.1 min
     - 1.6 min
     - 0.9 min
     - 1.0 to 1.2 min each
   * - flow (two threads), logic
     - 1.5, 0.6 min
     -
     -
     -

That is about 630 core-minutes, 79 minutes on 8 perfectly packed cores. signoff starts the
runs in the order of the rows of the locked limits, so the eight trim jobs take every worker
first, and the model bench, whose row comes after the start-up row, started 63 minutes into
the run. Its ss_cold job then set the end of the spec check at 99.5 minutes.

After that run the model bench converts its five inputs back to back in one transient, and the
trim bench no longer runs the DAC block. The model bench at ss_cold then took 34.7 minutes of
wall time beside the end of the sign-off run (25.8 minutes for its five conversions against
27.4 in separate transients), so we expect the whole ``.ci/run`` near 100 minutes, under the
120 minutes after which CI is refused but well above the 60 targeted. In a fresh clone of the
commit with both changes, with only the two runs on the machine, the model bench at tt took
23.9 minutes (+1 code) and the trim bench at tt 42.0 minutes, with the same codes (34, 34) and
row figures as in the sign-off run and a model offset error of +0.65 nA against +0.67. The whole
``.ci/run`` was not repeated on these two changes.

The last whole clean-clone ``.ci/run`` is the one above, on commit c413133 (6,150 s, under the
120 minutes after which CI is refused). The later commits (the two cost cuts, documents, one
shared log reader in ``tabrel/spice.py`` and comments of the model) were not run through a whole
``.ci/run``: it takes about 100 minutes. A fresh clone of the commit that shares the log reader,
with ``../shared`` beside it and an empty HOME, ran the install steps of ``.ci/run``,
``make clean``, the unit tests (223 passed), ``make build``,
``signoff run signoff/tabrel.toml --only lock`` (lock passed),
``signoff run signoff/tabrel_dac.toml`` (SIGNOFF PASS) and the logic and flow benches with
``signoff sim`` (every row met), in 175 s.

Reduced extracted netlist
-------------------------

Magic's netlist of ``tabrel_dac`` holds every strip of the common-centroid stacks and every
finger as its own device, every segment of the folded rhigh resistors, and 1,275 wiring
capacitors down to 0.001 fF. The build now writes a reduced netlist from it
(``make extracted``, ``tabrel/reduce.py``), and both configurations simulate that one:

- MOS devices with the same nets, model, length and finger width are merged, with widths,
  fingers and junction areas summed (157 devices to 74, shorted dummies dropped);
- chains of rhigh segments are merged into one device each (20 to 2), and the capacitance of
  each inner net goes to the chain's two ends in proportion to its place along the chain;
- capacitors under 0.1 fF are moved to vss on both their nets, except those that touch g, we,
  vout or x, which are kept whatever their size (1,275 to 492).

Every net keeps its capacitance to within 0.01%, and the release row and its planted layout
fault read the same as on Magic's netlist (``signoff run signoff/tabrel_dac.toml``: release
0.052 to 0.116 fC over the corners, the fault -5.40 to -6.42 fC).

We counted the cost on the 25 us probe at tt (``bench/probe.sp``: 5 us of reset, then 40 cycles
at G=1 and +150 nA), with the three variants run side by side in one sitting
(``signoff sim signoff/tabrel.toml probe --corner tt`` with ``--schematic``, with
``-D reduced=`` for Magic's netlist, and as configured). The time is ngspice's own analysis
time from ``rusage all``.

.. list-table::
   :header-rows: 1

   * - tabrel_dac as
     - Newton iterations
     - Accepted / rejected points
     - Analysis time
     - Time per iteration
   * - schematic
     - 55,016
     - 10,917 / 3,458
     - 71.0 s
     - 1.29 ms
   * - Magic's extracted netlist
     - 53,127
     - 10,851 / 3,343
     - 106.0 s
     - 2.00 ms (+55%)
   * - reduced extracted netlist
     - 54,992
     - 11,115 / 3,471
     - 75.1 s
     - 1.37 ms (+6%)

The probe was run again on the finished head, with the shorter comparator decision path and
the window detector in the channel, the three variants side by side once more:

.. list-table::
   :header-rows: 1

   * - tabrel_dac as
     - Newton iterations
     - Accepted / rejected points
     - Analysis time
     - Time per iteration
   * - schematic
     - 53,812
     - 11,086 / 3,517
     - 79.5 s
     - 1.48 ms
   * - Magic's extracted netlist
     - 54,181
     - 11,277 / 3,560
     - 115.4 s
     - 2.13 ms (+44%)
   * - reduced extracted netlist
     - 54,286
     - 11,276 / 3,550
     - 83.2 s
     - 1.53 ms (+4%)

With the reduced core the probe took 54,992 iterations before the comparator change and
54,361 after it (1.1% fewer), and 54,286 with the window detector as well, which adds no
time points while it does not trip.

Whole sign-off with the reduced core and the overload rows
-----------------------------------------------------------

The clean-clone ``.ci/run`` of 23 December 2026 on commit 5c539ef, alone on the 8-core machine
with ``../shared`` beside it and an empty HOME, took 4,386 s (73.1 minutes) in all and ended
SIGNOFF PASS for both configurations. ``signoff run signoff/tabrel.toml`` spent 4,163 s in its
spec check and 92 s on its three planted faults, and ``signoff run signoff/tabrel_dac.toml``
about 40 s. Wall time of each run, from its run folder's command file to its log, with one
ngspice process a worker:

.. list-table::
   :header-rows: 1

   * - Bench (limit)
     - tt
     - ss_cold
     - ff_hot
     - 5 samples at tt
   * - trim (90 min)
     - 31.8 min
     - 49.1 min
     - 31.8 min
     - 31.1 to 40.5 min
   * - model (90 min)
     - 15.2 min
     - 23.8 min
     - 15.3 min
     -
   * - shunted (60 min)
     - 8.9 min
     - 14.2 min
     - 8.6 min
     -
   * - function (60 min)
     - 7.2 min
     - 11.7 min
     - 7.3 min
     -
   * - gainmod (60 min)
     - 6.3 min
     - 10.3 min
     - 6.6 min
     -
   * - power (60 min)
     - 17.3 min
     -
     -
     -
   * - overload, overload_gain (60 min)
     - 2.7, 2.4 min
     - 4.4, 4.0 min
     - 2.7, 2.5 min
     -
   * - startup, noise, stability
     - 1.3, 0.4, 0.1 min
     - 1.3, 0.7, 0.2 min
     - 1.1, 0.3, 0.1 min
     -
   * - blk_dac
     - 0.6 min
     - 1.0 min
     - 0.6 min
     - 0.5 to 0.6 min each
   * - flow (two threads), logic
     - 1.3, 1.5 min
     -
     -
     -

That is about 490 core-minutes against 630 in the run on commit c413133, although the run now
holds the window detector and seven more rows. The longest bench against its limit is the trim
job at ss_cold, 49.1 of 90 minutes (55%). The critical path is still the trim bench: its eight
jobs start first and hold every worker for 31 to 49 minutes, and the model bench at ss_cold
(23.8 minutes) runs after them. The 80 minutes set for this run are met; the 60 minutes aimed
at are not, and ``simulation_time`` stays in ``signoff/pending``.

Against the run on commit c413133 (Magic's netlist), the rows at tt read on the reduced core
alone, before the other changes of this stage (``signoff sim signoff/tabrel.toml ... --corner
tt``): shunted 0.366 against 0.364 nA, noise 0.2844 against 0.2844 pA/rtHz, phase margins
116.57 and 74.82 against 116.6 and 74.78 deg, DC gain 91.54 dB, start-up 26.84 against 26.83
us, function and gainmod codes unchanged, and at ff_hot shunted 0.478 against 0.476 nA and WE
leakage 5.509 against 5.500 pA; the power bench needed the tighter charge tolerance
(``doc/failures.rst``) and then read 22.56 uW. In the closing run, after the reference source,
trim slices, comparator and window detector changed too, offset_untrimmable reads 0.282 nA at
tt, gain_modulation -1 code against 0 and function_typical 0.5 against 0.875 codes; those moves
were not attributed to one change.

Overload flag timing, clamp and decision path
----------------------------------------------

The benches added with the flag timing, the window's clamp latch, the comparator's latch
capacitors and the supply-order fix took, run alone or two to four at once at tt
(``signoff sim signoff/tabrel.toml BENCH --corner tt``, analysis time from ngspice's
``rusage`` or the run folder's times):

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Time at tt
   * - overload
     - 55.7 us, seven conversions at G=1 with two long resets
     - 4.7 min
   * - overload_short
     - two OSR=4 conversions and their zero-input followers
     - 1.8 min
   * - overload_clamp
     - ±5 uA at G=1, OSR=16
     - 2.3 min
   * - overload_g64
     - three conversions at G=64, OSR=4 (391.5 us)
     - 6.6 min
   * - swing
     - three OSR=16 conversions with the slowest electrode
     - 3.0 min
   * - stop_plus, stop_vref
     - the two former stops, 106 and 74 us at G=1 (tt only)
     - 10.4 and 7.1 min
   * - supplies
     - two channels, one supply each, 60 us
     - 3.8 min
   * - blk_window
     - the window block, at the corners and five samples
     - 0.4 min a run
   * - stop_sweep (not in CI)
     - 15 runs of 192 or fewer decisions, three at once
     - about 70 min of wall time beside other runs

The clean-clone ``.ci/run`` on commit 47d7de5, alone on the machine, was started at the end
of the session and had not finished when the session ended, so its total is not given here.
The same commit's CI run on submission took 6,452 s in all and failed at ss_cold (R69, R70).
Its eight trim jobs held every worker for the first part of the run, as before, but each
OSR=256 conversion at tt took about 17 minutes under that load. The trim jobs at tt, ff_hot
and the five samples ended after 49.6 to 51.5 minutes, against 31.8 minutes at tt on
5c539ef, and the ss_cold job was in its last conversion 58 minutes in. The noise bench read
0.285, 0.276 and 0.297 pA/rtHz in that run. The probe counts only 3.3% more Newton iterations
with the comparator's capacitors and 0.4% more with the latch, so most of the rise is not
explained by the iteration count, and the cause was not found. The trim bench's time-out is
110 minutes so that the ss_cold job, near 90 minutes at that rate, is not cut off.

Where the window's cost went, and the KLU solver
------------------------------------------------

To find why the conversions got slower, the ``minus`` conversion of the trim job at tt from
the clean-clone run on 47d7de5 (5 us of reset, one OSR=4 conversion, then the OSR=256
conversion at -150 nA, trim codes as that job found them) was run by hand, with its netlist
as it was and with the window, comparator and channel of 5c539ef put back, side by side with
six to eight other ngspice runs on the machine. ngspice's own counts (``rusage all``):

.. list-table::
   :header-rows: 1

   * - Variant
     - Newton iterations
     - Time points
     - Analysis time
     - Fine code
   * - window, comparator and channel of 5c539ef
     - 352,802
     - 96,294
     - 586.5 s
     - 31.7251
   * - as on 47d7de5
     - 364,754
     - 101,455
     - 664.8 s (+13%)
     - 31.6852
   * - as on 47d7de5, KLU in place of Sparse 1.3
     - 364,855
     - 101,470
     - 551.5 s (-17%)
     - 31.6851
   * - as on 47d7de5, maximum step 50 ns in place of 10 ns
     - 342,345
     - 91,772
     - 572.4 s (-14%)
     - 31.7500
   * - both
     - 342,441
     - 91,812
     - 517.1 s (-22%)
     - 31.7469

On the first 40 us of the same deck, the window of 47d7de5 with the comparator of 5c539ef
took 188.4 s and the reverse 170.4 s, against 192.5 s with both new and 163.6 s with both
old, so most of the 13% is the window, whose latch, WE switch gates and steered tails took it
from 34 to 56 devices, each evaluated at every time point (58 with the latch capacitors of
R71). About 83% of the analysis time is device evaluation ("matrix load"), and
of about 270 time points a clock cycle about 45 are the 10 ns cap between the clock edges
and about 160 fall in the 3 ns after the two edges. These runs do not reproduce the 15 to 17
minutes a conversion of the clean-clone run on 47d7de5 against about 9 on 5c539ef; they
give 13% for the circuit change.

On that conversion KLU gave the same fine code to 1e-4 codes, and the sign-off now runs it (``[spice]
options``). KLU refuses nodesets ("KLU mode cannot create a new element"), and the
stability deck then aborted its ac analyses, and ngspice runs no .noise analysis under it,
so the stability and noise decks and the DAC block deck take Sparse 1.3 (``.options
sparse``); the power deck runs without its nodeset under KLU. The 50 ns step moved the fine code by 0.065 codes, and was not taken.


Whole sign-off on c0f9318, with KLU
------------------------------------

The clean-clone ``.ci/run`` of 24 December 2026 on commit c0f9318, alone on the 8-core machine
with ``../shared`` beside it and an empty HOME, took 4,827 s (80.5 minutes) in all and ended
SIGNOFF PASS for both configurations. ``signoff run signoff/tabrel.toml`` spent 4,527 s in its
spec check (62 of 62 items) and 125 s on its three planted faults, the unit tests 113 s, and
``signoff run signoff/tabrel_dac.toml`` about 50 s. Wall time of each run, from its run
folder's command file to its log, with one ngspice process a worker (573 core-minutes in all,
against about 490 on 5c539ef, with fourteen more benches and rows at every corner):

.. list-table::
   :header-rows: 1

   * - Bench (limit)
     - tt
     - ss_cold
     - ff_hot
     - 5 samples at tt
   * - trim (110 min)
     - 36.6 min
     - 37.9 min
     - 37.2 min
     - 35.7 to 36.9 min
   * - model (90 min)
     - 21.4 min
     - 22.6 min
     - 21.8 min
     -
   * - power (60 min)
     - 22.0 min
     -
     -
     -
   * - shunted, function, gainmod (60 min)
     - 10.3, 10.0, 7.4 min
     - 11.3, 10.8, 7.7 min
     - 10.2, 10.5, 7.6 min
     -
   * - stop_plus, stop_vref (60 min)
     - 8.7, 6.1 min
     -
     -
     -
   * - overload_g64, overload, overload_gain (60 min)
     - 5.0, 4.4, 3.3 min
     - 5.1, 4.5, 3.6 min
     - 5.1, 4.9, 3.6 min
     -
   * - supplies, swing, overload_clamp, overload_short
     - 3.5, 2.8, 2.4, 1.5 min
     - 4.2, 2.5, 2.0, 1.4 min
     - 2.7, 2.7, 2.1, 1.6 min
     -
   * - startup, noise, stability
     - 1.8, 0.5, 0.3 min
     - 2.0, 0.8, 0.4 min
     - 1.9, 0.4, 0.3 min
     -
   * - blk_dac, blk_window
     - 0.9, 0.4 min
     - 1.8, 0.3 min
     - 0.8, 0.3 min
     - 0.7 to 0.9, 0.4 to 0.5 min each
   * - flow (two threads), logic
     - 1.5, 2.1 min
     -
     -
     -

The trim jobs, which start first and hold every worker, now end after 36 to 38 minutes
against 50 to 58 in the clean-clone run on 47d7de5, and the longest bench against its limit
is the trim job at ss_cold, 37.9 of 110 minutes (34%). The power deck took 22.0 minutes
against 17.3 on 5c539ef with Sparse 1.3; like the supplies deck, it holds the control as kit
cells, and KLU was slower on it (not measured side by side). The run folders' times show
that signoff started the benches in the order in which their first rows appear, the locked
rows first, then the project's own: the two stop benches, whose rows come near the end of the file,
started 67 and 68 minutes in, and stop_plus ended last, 75.4 minutes in, with most workers
idle over its last minutes. The 80 minutes set for this stage are missed by 27 s, and the 60
aimed at are not met; ``simulation_time`` stays in ``signoff/pending``.

After that run, the stability deck's ``.options sparse`` line was found to sit inside the
continuation of its ``.nodeset`` line, so the last three nodesets had been read as options.
With the line moved, ``signoff sim signoff/tabrel.toml stability --corner tt,ss_cold,ff_hot``
gave the same five figures at every corner as the run on c0f9318 (112.8 to 119.9 and 74.8 to
75.1 deg, 83.2 to 92.8 dB). A clean-clone ``.ci/run`` on the mended head (dcffa3b) was started
at the end of the session. Its install, unit tests and builds passed, but an earlier
clean-clone run on 36a4497, meant to have been stopped, ran beside it for its first 37
minutes, so its trim jobs ran two to a core; it had not finished when the session ended, and
its time is neither valid nor given.

Step cap of the trim conversions, and the order of the own rows
----------------------------------------------------------------

The zero-input OSR=256 conversion of the trim job at tt, taken from the run folder of the
clean-clone run on c0f9318 (trim codes as that job found them, KLU), was run by hand four
times side by side, with the unit tests running beside them for two of their fifteen minutes
and nothing else, with the transient's maximum step at 5, 10, 20 and 50 ns. ngspice's own counts (``rusage all``):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Newton iterations
     - Accepted time points
     - Analysis time
     - Residue, codes
   * - 5 ns
     - 404,452
     - 90,516
     - 888.7 s
     - -0.91874
   * - 10 ns (as run until now)
     - 383,441
     - 78,715
     - 857.3 s
     - -0.91837
   * - 20 ns
     - 373,849
     - 73,338
     - 816.6 s (-4.8%)
     - -0.91906
   * - 50 ns
     - 368,986
     - 70,972
     - 784.4 s (-8.5%)
     - -0.92849

Every run read code 128 with the last decision low, so the fine codes differ by the residue
alone. Against the run held to 5 ns, 10 and 20 ns moved the fine code by 0.0004 and 0.0003
codes and 50 ns by 0.0098 codes (2 fC, 0.015 nA over the conversion), against the ±4 codes
and ±2% that the trim rows allow. The trim deck now holds its step to 50 ns. The saving is
smaller than the 14% that the same change gave on the ``minus`` conversion of 47d7de5
(above), where most time points also fall in the few ns after the clock edges. The same conversion at two inputs that no bench uses, +75 nA and -180 nA (trim codes 32 and
32, the deck and netlist of c0f9318), was run at 10 and 50 ns, the four side by side after the
clean-clone run on 6f14b7c had ended. At +75 nA the 10 ns run read code 176 with the last
decision high and the 50 ns run code 175 with it low, fine codes 174.9074 and 174.9253 (0.018
codes apart, 850.7 against 780.4 s); at -180 nA both read code 13, fine codes 12.6640 and
12.6572 (0.007 codes apart, 767.4 against 720.5 s). The whole code can move by one count where
the input sits near a code edge, as any change of the time points can make it; the fine code,
which the trim search takes, moves by under 0.02 codes. The trim rows judge whole codes, with
3.5 codes and 1.6% in hand in the run on 6f14b7c. The other
conversion decks keep 10 ns: the shunted bench reads an offset in nA where 0.015 nA is 3% of
its reading, and the model agreement row compares whole codes.

In the run on c0f9318, the stop benches started 67 and 68 minutes in, because their rows
came last in the file. The own rows of ``signoff/tabrel.toml`` are now in sections ordered by
the run time of their longest bench in that run, longest first: the stop benches (8.7 and 6.1
minutes), overload_g64 then overload_short (5.1, 1.6), overload and overload_gain (4.9, 3.6),
supplies (4.2), the window block and swing (0.5, 2.8), the clamp (2.4), and the DAC block and
amplifier rows (1.8, 0.4). The clean-clone run on 6f14b7c below had overload_short before
overload_g64; it was moved after that run. The locked rows come first whatever the order of the project's file, so the
trim, shunted, gainmod, noise, power, function, stability, start-up and model benches keep
their places.

Whole sign-off on 6f14b7c
-------------------------

The clean-clone ``.ci/run`` of 24 December 2026 on commit 6f14b7c, with the trim deck's step
held to 50 ns and the own rows in the order above, alone on the 8-core machine with
``../shared`` beside it and an empty HOME, took 4,400 s (73.3 minutes) in all and ended SIGNOFF
PASS for both configurations. ``signoff run signoff/tabrel.toml`` spent 4,117 s (68.6
minutes) in its spec check (62 of 62 items) and 133 s on its three planted faults, the unit
tests 97 s (329 passed), and ``signoff run signoff/tabrel_dac.toml`` about 45 s. Wall time of
each run, from its run folder's command file to its log, and when it started after the spec
check's start (541 core-minutes in all, against 573 on c0f9318):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - 5 samples at tt
     - Started at
   * - trim
     - 34.4 min
     - 35.3 min
     - 35.6 min
     - 33.6 to 34.8 min
     - 0 min
   * - model
     - 19.9 min
     - 21.2 min
     - 19.6 min
     -
     - 45 min
   * - power
     - 20.6 min
     -
     -
     -
     - 36 min
   * - shunted, function, gainmod
     - 10.2, 9.2, 7.9 min
     - 10.8, 9.3, 8.3 min
     - 9.9, 9.6, 8.1 min
     -
     - 34 to 43 min
   * - stop_plus, stop_vref
     - 9.0, 6.4 min
     -
     -
     -
     - 47, 48 min
   * - overload_g64, overload, overload_gain
     - 4.9, 4.4, 2.8 min
     - 4.9, 4.3, 2.9 min
     - 4.6, 4.3, 3.0 min
     -
     - 54 to 61 min
   * - supplies, swing, overload_clamp, overload_short
     - 3.5, 2.4, 2.0, 1.4 min
     - 4.0, 2.4, 2.1, 1.4 min
     - 2.6, 2.4, 2.1, 1.5 min
     -
     - 52 to 65 min
   * - startup, noise, stability
     - 1.4, 0.5, 0.2 min
     - 1.4, 0.9, 0.3 min
     - 1.3, 0.4, 0.2 min
     -
     - 35 to 44 min
   * - blk_window, blk_dac
     - 0.4, 0.7 min
     - 0.4, 1.6 min
     - 0.4, 0.7 min
     - 0.3 to 0.4, 0.7 to 0.8 min each
     - 63 to 67 min
   * - logic, flow (two threads)
     - 2.1, 1.5 min
     -
     -
     -
     - 46 min

The trim jobs ended 1.7 to 2.8 minutes earlier than on c0f9318 (33.6 to 35.6 against 35.7 to
37.9 minutes), 5 to 7% less, against the 8.5% that the step cap saved on the one conversion
run by hand. The stop benches now
start 47 and 48 minutes in, against 67 and 68, and the last runs to end are short ones (the
DAC block at ss_cold, 68.6 minutes in). The model bench at ss_cold, which starts 45 minutes in
because its locked row comes after the start-up row, ends 66.3 minutes in and is now the
longest path after the trim jobs. The 80 minutes set for this stage are met with 6.7 minutes
in hand; the 30 minutes that the specification aims at are not, and ``simulation_time`` stays
in ``signoff/pending``.

Against the run on c0f9318, every row's worst figure is the same but one: the worst
``offset_trimmed_mismatch`` reads -0.5 codes at sample 1 against +0.5 codes at sample 1, the
whole code of one conversion having moved by one count with the step cap; the five samples
still read -0.5 to +0.5 codes against ±4, and ``offset_trimmed`` at ff_hot reads +0.5 against
-0.5 codes. At tt the trim bench read fine codes of 31.7628,
127.0715 and 222.7588 against 31.6792, 127.0816 and 222.7523 on c0f9318 (offset -0.4285
against -0.4184 codes, gain error -0.133 against -0.093%, residue-corrected).

A second clean-clone ``.ci/run`` on f439947 (the same benches and circuit as 6f14b7c, with
overload_g64's rows moved ahead of overload_short's and documents changed), alone on the
machine, took 4,933 s (82.2 minutes) and ended SIGNOFF PASS for both configurations (spec
check 4,578 s, 62 of 62 items; faults 158 s; unit tests 131 s against 97 s on 6f14b7c). Its
trim jobs took 38.4 to 42.4 minutes against 33.6 to 35.6 on 6f14b7c with the same trim code
and deck, so the machine ran about 15% slower than in the first run, and the cause was not
found. The 80 minutes set for this stage were met on 6f14b7c and missed by 2.2 minutes on
f439947; they are not met with a margin that holds over such a spread.

Cuts after the run on f439947
-----------------------------

The two runs above spent 97 and 131 s on the unit tests before the spec check began, and 541
core-minutes in the spec check, about 278 of them in the trim bench (eight jobs of 34 to 36
minutes: about 3.5 minutes of block runs, then three OSR=256 conversions of about 10 minutes
each). The changes below were measured one at a time on 24 December 2026, each against the
same deck run in the same sitting, with the other runs of that sitting beside it.

.. list-table::
   :header-rows: 1

   * - Change
     - Measured
     - Taken
   * - unit tests beside the channel's sign-off, their output kept in ``build/unit.log`` and
       printed after it (``make test``)
     - ``pytest --durations`` on the head with four ngspice runs beside it: 129.5 s in all,
       127.5 s of them the logic bench in Icarus (``test_benches_pass_in_icarus``)
     - yes: they now share the first minutes of the spec check
   * - integrator release run (``bench/block/integrator.sp``, first transient) with steps of at
       most 1 ns in place of 0.5 ns; it runs 11 times a sign-off, as a block run of the model
       bench at three corners and of the trim bench at three corners and five samples
     - at ff_hot, release charge -13.601 fC at 0.5 ns, -13.594 at 1 ns and -13.336 at 2 ns; 121
       against 80 CPU seconds for the whole deck. ``signoff sim signoff/tabrel.toml
       blk_integrator --corner tt,ss_cold,ff_hot`` at 1 ns read -10.207, -8.835 and -13.594 fC,
       against -10.223, -8.841 and -13.601 fC that the model bench took at 0.5 ns in the run on
       6f14b7c (within 0.16%, under 1e-4 codes a conversion)
     - yes, 1 ns; 2 ns moved the charge by 2% at ff_hot
   * - comparator offset run (``bench/block/comparator_offset.sp``) with steps of at most 5 ns in
       place of 1 ns; it runs 11 times a sign-off, like the integrator's
     - 0.75 mV at tt, ss_cold and ff_hot (``signoff sim``), as the model bench read at every
       corner in the run on 6f14b7c; 57.8 against 26.6 CPU seconds at tt, 24.4 at 20 ns
     - yes, 5 ns
   * - DAC switching-charge run (``bench/block/dac.sp``) with steps of at most 2 or 5 ns in place
       of 0.5 ns
     - q_up 0.0245 fC at 0.5 ns, 0.0199 at 2 ns and -0.0131 at 5 ns; 51 against 40 and 35 CPU
       seconds
     - no: the charges, differences of two large integrals, move with the step
   * - function, gainmod and model agreement decks with steps of at most 50 ns between the
       clock edges, as the trim deck
     - function 581 against 551 CPU seconds (-5%), with the zero-input code 32 against 31;
       gainmod 481 against 439 s (-9%), the same codes; agreement 1,057 against 1,006 s (-5%),
       one of its six codes 19 against 20
     - no: under 5 core-minutes a sign-off, and whole codes move where the input sits near a
       code edge
   * - power deck on Sparse 1.3 with its nodeset in place of KLU
     - 1,829 against 1,277 CPU seconds, the same 27.688 uW
     - no
   * - the control's output bridges (``bench/single.spice``) with 0.2 ns edges in place of 1 ns
     - the 25 us probe at tt took 51,382 Newton iterations against 54,042 (-5%), four variants
       side by side; but at tt, seven benches side by side, function took 645 CPU seconds
       against 581 and gainmod 558 against 481 in the earlier sitting of eight, with the same
       codes, and stop_plus 580 against 540 in the run on 6f14b7c
     - no: the long decks ran slower, not faster (from sittings of seven and eight runs, so
       within the spread of load between them)

From the counts of runs, the two block-run steps save about 13 core-minutes a sign-off (41 and
31 CPU seconds a run, 11 runs each), and the unit tests about 1.5 to 2 minutes of wall time.

Whole sign-off on 7778a05
-------------------------

The clean-clone ``.ci/run`` of 24 December 2026 on commit 7778a05, with the cuts taken above,
alone on the 8-core machine with ``../shared`` beside it and an empty HOME, took 4,869 s (81.2
minutes) and ended SIGNOFF PASS for both configurations. ``signoff run signoff/tabrel.toml``
spent 4,668 s in its spec check (62 of 62 items) and 141 s on its three planted faults; the unit
tests (329 passed in 127.6 s) ran beside the first minutes of the spec check, and
``signoff run signoff/tabrel_dac.toml`` took about 45 s. Every figure of the README's and the
datasheet's tables reads as in the run on 6f14b7c.

The machine ran slow again. The spec check's runs took 613 core-minutes against 541 on
6f14b7c: the trim jobs 39.0 to 41.3 minutes against 33.6 to 35.6 (their block runs 3.4 minutes,
their conversions 11 to 12.5 minutes each against about 10), and the model jobs 21.1 to 22.9
against 19.6 to 21.2. Wall time of each run, and when it started after the spec check's start:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - 5 samples at tt
     - Started at
   * - trim
     - 39.8 min
     - 41.3 min
     - 41.2 min
     - 39.0 to 41.0 min
     - 0 min
   * - model
     - 21.1 min
     - 22.9 min
     - 21.3 min
     -
     - 51 to 52 min
   * - power
     - 22.0 min
     -
     -
     -
     - 42 min
   * - shunted, function, gainmod
     - 11.1, 9.9, 8.5 min
     - 11.8, 10.8, 8.6 min
     - 10.8, 11.1, 8.1 min
     -
     - 39 to 49 min
   * - stop_plus, stop_vref
     - 9.7, 7.3 min
     -
     -
     -
     - 54, 55 min
   * - overload_g64, overload, overload_gain
     - 5.1, 5.0, 3.6 min
     - 4.8, 5.4, 3.5 min
     - 5.0, 5.1, 3.6 min
     -
     - 60 to 70 min
   * - supplies, swing, overload_clamp, overload_short
     - 3.8, 2.8, 2.2, 1.5 min
     - 4.2, 2.6, 2.3, 1.6 min
     - 2.8, 2.6, 2.6, 1.7 min
     -
     - 64 to 74 min
   * - startup, noise, stability
     - 1.5, 0.5, 0.2 min
     - 1.6, 1.0, 0.3 min
     - 1.5, 0.4, 0.2 min
     -
     - 41 to 51 min
   * - blk_window, blk_dac
     - 0.4, 1.0 min
     - 0.3, 2.0 min
     - 0.3, 0.9 min
     - 0.4 to 0.6, 0.8 to 1.0 min each
     - 71 to 76 min
   * - logic, flow (two threads)
     - 2.6, 1.8 min
     -
     -
     -
     - 52 min

The longest path is the trim jobs, which hold every worker for 39 to 41 minutes, then the
locked rows ahead of the model bench, whose three jobs start 51 minutes in and end 72 to 74
minutes in. The longest run against its limit is the trim job at ss_cold, 41.3 of 110 minutes.

Three clean-clone runs of the same benches on this machine now stand at 73.3 minutes
(6f14b7c), 82.2 (f439947) and 81.2 (7778a05). The 13 core-minutes cut from the block runs and
the two minutes of unit tests taken off the path are smaller than the 13 to 16% by which the
machine's speed moved between sittings, so the 80 minutes set for this stage are met on a fast
sitting and missed by one to two minutes on a slow one. The cuts left, each measured above, are
under 5 core-minutes each or move whole codes; a larger cut needs fewer time points a clock
cycle in the channel itself, about 277 of them at tt, of which about 230 fall within 50 ns of
the two clock edges (the kit buffers, level shifters and switches, and the comparator's
decision), counted on the 25 us probe.

A fourth clean-clone ``.ci/run``, on c2e4161 (the benches of 7778a05, with the first drawn
cuts of four blocks that no row of ``make test`` runs), was started alone on the machine at
17:28 on 24 December 2026. Its unit tests took 149 s beside the spec check, and its trim jobs
42.5 to 44.6 minutes against 39.0 to 41.3 on 7778a05 and 33.6 to 35.6 on 6f14b7c, the slowest
sitting yet for the same work. It took 5,119 s (85.3 minutes) in all and ended SIGNOFF PASS for
both configurations (spec check 4,926 s, 62 of 62 items; faults 137 s).

Whole sign-off on fff5ace
-------------------------

The clean-clone ``.ci/run`` of 25 December 2026 on commit fff5ace, with the ``range_end``
rows and the clock driver's plate-reset change, alone on the 8-core machine with
``../shared`` beside it and an empty HOME, took 5,474 s (91.2 minutes) and ended SIGNOFF PASS
for both configurations. The spec check took 5,276 s (64 of 64 items), the three planted
faults 141 s, and the unit tests (329 passed in 124 s) ran beside the spec check.

- The trim jobs took 41 to 44 minutes, against 42.5 to 44.6 on c2e4161, from the start of the
  spec check.
- The model jobs started 55 minutes in and took 21 to 23 minutes, which is again the longest
  path.
- The nine ``range_end`` runs (three inputs at each corner) took 4 to 5 minutes of wall time
  each, started 62 to 69 minutes in, and spent 260 to 317 s each in ngspice's analysis
  (2,576 s in all, 43 CPU minutes).
- shunted, function and gainmod took 9 to 13 minutes a corner, power 20 minutes, and stop_plus and
  stop_vref 9 and 6 minutes.

The ``range_end`` rows add 43 CPU minutes, about 7% of the spec check's work, and run after
the long benches, among the overload benches. The whole run took 5.9 minutes longer than the
one on c2e4161 (85.3 minutes), and stays under CI's 120 minutes but not under the 80 minutes
set for this stage (``signoff/pending``).
