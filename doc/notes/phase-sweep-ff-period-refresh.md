# Phase sweep: the period estimate's refresh at ff

Seen: with DECODE at its reset value the phase sweep's decode placed every word at ff with no slip, but the
largest jump read 1.02 TDC steps, past the one-step bound. This was first seen on words from ideal blocks at
the ff step (4.30 ps) and t0 (-11 ps), decoded in Icarus by the bench's own testbench. The jump lands on a
reference where the tap stays put (26 in both words) and the phase word moves by one sixty-fourth against
REF's step: the decoded position moves 2.4 ps earlier while REF moves 2 ps later.

Cause: with `free_period` the period estimate keeps averaging after the loop closes, and every block of 16
like-pair spacings gives a new estimate, which rescales the fraction of every later word. REF walks across the
DCO in the sweep, so the spacings of one block differ from those of the next (35 or 36 taps at ff), and the
estimate moved between 571 and 574 sixteenths of a tap. At tap 26 that moves the fraction across a rounding
step. One sixty-fourth of a period is 2.4 ps at 6.5 GHz, so with REF's 2 ps step the jump is 4.4 ps, just more
than one ff step. At tt and ss the step is longer than that and the bound holds. With the estimate held from
the start of the decode the same ff words read 0.65 steps, the words' own quantization.

No count is wrong here, so the decode's answer to R1 stands. The move is a real one of the product, though:
whenever the phase walks across the DCO (a fractional word, or the band search's free runs) each new estimate
can move the phase by a sixty-fourth without the DCO moving.

Not fixed. Any new estimate can move some tap across a rounding step, so a longer average only makes the
moves rarer. The logic could hold the estimate once the loop is locked, where the DCO's period no longer
moves. That is a change to the TDC decode. The bound of one step is kept as it is, so the ff row fails until
then, and the case stays in tests/test_phase_sweep.py as a listed miss.
