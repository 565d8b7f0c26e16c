Phase timing
============

The control changes phases on both clock edges. Several phases share an edge at the start
and the end of the reset period, and ``tabrel_clkdrv`` orders them with fixed delays: at the
conversion start the integrate switch opens before the WE and plate resets close, and at the
end of the reset the auto-zero switch opens first, then the WE reset, then the integrate
switch closes, and the plate reset opens last. vout is therefore taken from the auto-zero
level to vmid through the plate reset rather than through C1 and the electrode. The
comparator is strobed in the last half cycle of every integration period, and its decision
steers the DAC pulse of the next period.

The tables list the switch states just after each edge of one conversion at OSR=4 that
follows another directly. A 1 means the switch is closed, or the strobe, pulse or ``ready``
is asserted. Decisions alternate in the bench, so that both pulse signs show. Cycle 0 is the
reset period's first cycle. The previous conversion's code, ``ready`` and ``ovr`` are
published on the second rising edge after its window closed, because the window detector's
last two samples of that window pass its two-flop synchroniser only by then. ``ready`` is
high for one cycle and rises every G*OSR cycles in a run of conversions, as before, but
two cycles after the edge that ends the conversion. The tables are written by ``make timing``.

G=1
---

.. include:: timing_g1.txt

G=4
---

.. include:: timing_g4.txt
