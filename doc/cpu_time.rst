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
     - three ngspice processes at once, one an input, each 136 us (reset, OSR=4, OSR=256 at G=1)
     - 50 min 35 s in all, 18 min 21 s of wall time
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
trim bench runs its three OSR=256 conversions as separate processes, so that its wall time
stays near that of one conversion. It refuses mismatch samples until the trim search exists,
which saves five such runs a sign-off.

A whole ``signoff run signoff/tabrel.toml`` in a clean clone, as ``.ci/run`` calls it, spent
2550 s in its spec check on the 8-core machine, and the CI script took about 45 minutes in
all, against the 30 minutes that CI aims at. A second such run spent 2568 s and failed on
the shunted bench's 30-minute time-out at ss_cold (see ``doc/failures.rst``).
