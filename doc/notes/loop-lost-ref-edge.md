# A REF edge lost in the co-simulation

Seen: in the tt settling run of the .ci/run of commit 96f053f the reference log had no line for the REF
rising edge at 114.07 ns (reference 27 at 110.37 ns, reference 28 at 118.37 ns), with 583 time reversals
of up to 1.78 ps reported by the Icarus shim. A run of the loop bench outside signoff on this tree, the tt
settling run alone bounded to 30 references, gave the same log, the same 583 reversals of up to 1.779 ps
and the same gap, so the loss is deterministic. That run already counted the edges on each side:

| side | REF rising edges |
|---|---|
| v(ref), crossings of 0.35 V | 31 |
| ngspice's event node after the input bridge (d_in_ref) | 31 |
| the engine's own record of its REF input | 30 |

The event node rose at 114.07305 ns. The engine's record goes from the fall at 112.07 ns straight to the
rise at 118.07 ns, so it took neither the rise at 114.07 ns nor the fall at 116.07 ns, and the logic lost
a whole reference. The lock flag had been high since reference 27.

Cause: in that run the engine's divider output changed 0.15 ps before the REF change's event time (the
div_out ramp starts at 114.0739 ns, one d_cosim delay after the engine's change). In lock the divider's
boundary sits close to REF, so the two meet now and then. ngspice's d_cosim code model (its source,
cfunc.mod, was read; its debug prints are compiled out, so nothing was traced) holds the input changes of
a time step in a queue and replays them once the step is solved, running the engine up to each change
first. When the engine changes an output more than the model's `delay` before the end of the step, d_cosim
cuts the step just after that output and drops every change still queued ("in an alternate future"). It
has already recorded the input's new level, so the dropped REF rise is never sent again, and the fall that
follows is no change to the engine. With `delay=1e-12` and steps of up to 3 ps this cut can happen on any
step in which an output and an input meet. The lost div_r0 change of the note "A word one edge off at tt at
reference 21" came 2 ps before an engine output and fits the same path.

Fix: the loop decks give d_cosim a delay of 4 ps, longer than the 3 ps maximum step. The engine only runs
within the step being solved, so an output is never more than one step before its end, and d_cosim sends it
at once instead of cutting the step. Every engine output reaches the analog side 3 ps later than before,
the same for the DCO, the divider outputs and the codes, so only a constant phase moves. The read-back
check of the settling run waits the 3 ps more.

The bench now counts the REF rising edges on the three sides of every run and fails the run's lock and
agreement figures on any difference (the Closed loop document, Every REF edge seen).

Result: the same tt settling run bounded to 30 references, rerun with the 4 ps delay, counted 31 edges on
all three sides, and the shim reported no time reversal at all, so the reversals too came from the cut
steps. The tt transistor run with the delay counted 11, 11 and 11 with no reversal. Its comparison with the
model read 8.93% (22.3% in the signoff sim before). The lock flag rose at reference 30, three references
later than before. With every engine output 3 ps later the two are no longer the same run, and the bound of
30 left no room to hold the flag.
The step runs and the ss and ff runs have not been rerun.
