=====================================================
Runt phase pulse after a wake release near a CLK edge
=====================================================

In the first drawn clock generator with EN, the wake NOR ended the hold
through the run NOR as directly as TM does, so the phases opened at
whatever point of the clock period the wake delay ran out. When that point
lies a few nanoseconds before a CLK edge, the NOR enabled by the old CLK
level starts a pulse, the edge ends it while the long-L delay chain is
still switching, and the driver passes a short phase pulse. No overlap
occurs, but the pulse and the gap after it are shorter than the
non-overlap gap of the clocked cycles.

The figures below come from the en_edge bench on that extracted cell at
ff, 1.98 V and -40 C, with EN rising at points chosen so that the release
falls just before the CLK fall at 10.5 us. Both times are taken where the
signals cross VDD/2. The clocked gap there is 4.18 ns.

=====================  ============  ==========
Release before the     Shortest      Smallest
CLK fall               PHI1 pulse    gap
=====================  ============  ==========
2.4 ns                 3.96 ns       3.54 ns
2.2 ns                 3.68 ns       3.43 ns
2.0 ns                 3.31 ns       3.35 ns
1.8 ns                 2.58 ns       3.46 ns
1.6 ns                 none          4.18 ns
=====================  ============  ==========

Only the CLK fall was probed at this resolution. TM falling ends the hold
through the same drive gates, and that path was not rerun here.

Fix
===

The wake release is now latched on a CLK rise. READY sets an arm latch
(two NOR2) while CLK is low, and the arm latch sets a wake latch (two more
NOR2) while CLK is high, so the hold ends about 1 ns after a CLK rise and
the first phase pulse runs to the next CLK fall. WAITING clears both
latches at once, so EN falling still closes the phases within 2 ns. TM
keeps its direct path to the run NOR, so test mode enters and leaves as
before and the clkgen bench reads as before.

At the CLK rise CLKB falls one gate before CLKI rises, so for that moment
both latches are open. A READY edge in that window passes through both
and releases the phases just after the same rise, which is still safe.
WAITING falling close to a CLK rise was probed by hand on the extracted
cell at ff, 1.98 V and -40 C, with EN rising at 26 points from 2 ns before
to 2 ns after the point where the release moves on to the next rise,
stepped down to 10 ps around it (``--at edge=0.7011`` to ``0.7051``).
Every run opened the phases on one rise or the next, with a smallest gap
of 4.17 ns, no overlap and full pulses. A latch left undecided for longer
is possible in principle and was not seen.

The release now waits up to one clock period after the wake delay runs
out, so RW was cut from 32 to 26 segments (clkgen_wake_delay_short.rst).
With the latch, the en_edge sweep at ff, 1.98 V and -40 C gives no
overlap, a smallest gap of 4.17 ns and a shortest pulse of 495.8 ns at
every point, with TM low and high (runs/en_edges.txt).

The failure was shown by
``signoff sim signoff/kemscfilter_clkgen.toml en_edge --corner ff --at temp=-40 --at edge=0.8982,0.8984,0.8986,0.8988,0.899 --at tm=0``
on the cell of revision c268c5f, with the time step of the bench limited
to 0.1 ns (bench_en_edge_time_step.rst).
