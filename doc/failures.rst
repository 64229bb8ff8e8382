Design failures
===============

Each entry gives the failure as it was seen, its cause and the fix.

Converter duty cycle at ss_cold
-------------------------------

The first converter ran at 43.8 % duty at 300 MHz in ss_cold. Its bias node
sits near 1.24 V in the opposite half cycle, which starves a 2 um PMOS tail,
so the amplifier output rose 140 ps slower than it fell. The PMOS tail was
widened to 8 um and the driver PMOS from 3 um to 4 um, which gives 48.9 %.

Integer division in crossing interpolation
------------------------------------------

The extractor interpolated crossings with integer arithmetic when the
samples happened to be integers. The test rises-and-falls caught it. The
crossings, interpolation and duty integral now force double arithmetic.

Error text of an empty window
-----------------------------

The message for an empty window printed part of the extractor's own source,
because nested quotes broke it. The text is now built before the error is
raised, and the test matches the exact message.

Ripple fit under frequency drift
--------------------------------

With a 1 % chirp over 1000 cycles, numbering edges from the first edge by
the mean period slipped by five cycles and spoiled the fit. Cycles are now
counted edge to edge.
