# XSPICE devices tighten the loop decks' step control

Seen: 10 ns of the tt settling deck (TDC and sampler as transistors, logic and behavioural DCO and divider
through d_cosim) took 517 CPU-seconds over 5,321 time points with chgtol=3e-16, only a quarter of them at
the 3 ps maximum step. The log opens with "Reducing trtol to 1 for xspice 'A' devices".

Cause: ngspice drops trtol from its default of 7 to 1 in any deck that holds an XSPICE device, so the
truncation error allowed on the transistors is seven times smaller than in the block benches, which have
no XSPICE device and run at 7. The TDC's 144 line inverters switch somewhere in the line at every moment,
so the tighter control cut nearly every step below the maximum.

Fix: the loop decks set `xtrtol=7` in their control block, which ngspice takes in place of the reduction
("Override trtol to 7 for xspice 'A' devices"), so the transistors are integrated as in their own benches.
The same 10 ns took 363 CPU-seconds over 3,996 points, 70% of them at the 3 ps maximum. The ten-reference
transistor deck went from 696 to 410 CPU-seconds for its first 10 ns. Raising the maximum step with it is
not safe: at 6 ps and at 10 ps the tt settling deck stopped with 'Timestep too small' at 2.03 ns and 37 ps,
so the maximum stays at 3 ps.

At ff the loop decks stopped just after a REF edge under trtol 7, but not because of trtol: trtol 3 and 1
did not take the transistor deck through either. The stops came from the sampler outputs, which had no
load (note: Loop runs stop where a sampler output crosses the logic's threshold).

Measured on copies of the decks of one tt loop bench run, all runs on the same machine, two to four at a
time. KLU in place of Sparse saved 5% and is not used.

Tried again on the settling deck of this tree (sampler outputs loaded, nine references): a 6 ps maximum step
with the engine's output delay raised to 7 ps, so that no step is longer than the delay, still stopped with
'Timestep too small' at 2.09 ns at tt (the first REF edge) and at 14 ps at ff, and 10 ps stopped at 20 ps at
tt. The lines are parked while REF is high, but the step limit is one number for the whole run, so the
parked half of each reference still costs 3 ps steps.
