# Loop runs stop at the first REF edge at ff

At ff (0.735 V, -40 C) both loop runs, the settling run and the ten references on transistors, stopped
at 2.03 ns, about 20 ps after the first REF edge reached the TDC, with "Timestep too small ... cause
unrecorded". tt and ss ran past it with the same decks, but a whole CI run later stopped the tt transistor
deck the same way at 42.2 ns. Short runs of the settling deck at ff tried these changes:

| change | result |
|---|---|
| method=gear | stops at 2.029 ns |
| trtol=1 | stops at 2.031 ns |
| .ic of the TDC at rest (its own bench's start state) | stops at 2.031 ns |
| reltol=2e-3 alone, hysteresis in the logic's input bridges, or no rshunt | stops at 2.03 ns |
| chgtol=1e-15 | stops at 2.18 ns |
| chgtol=3e-16 | runs past the edge (2,166 time points to 3 ns) |
| chgtol=1e-16 | runs past the edge (3,153 time points to 3 ns) |

Cause: ngspice's default chgtol is 1e-14 C, about a hundred times the charge on a 0.15 fF net at 0.7 V.
The truncation-error control then looks past the charge on the small nets of the sense-amplifier flops and
the sampler, takes steps that are too long for their regeneration at the first REF edge, and cuts the
step to nothing when Newton fails there. A smaller chgtol tightens the step control on those nets.

Fix, in part: every loop deck sets chgtol=3e-16, the largest value that passed. With the copy of the tt
settling deck moved to the ff models and supply, the default chgtol stopped at 2.0305 ns again, while
chgtol=3e-16 with trtol at 7 (doc/notes/loop-xspice-trtol.md) ran to the end of its 3.5 ns in 1,384 time
points. The ff decks of a whole .ci/run, made from the ff fits, still stopped with trtol at 7: the
settling run at 2.0955 ns and the transistor run at 6.30 ns, each just after a REF edge. The earlier copy
at ff had passed its first edge with chgtol=3e-16 and trtol at 1, which costs about 1.4 times the CPU.
lock_corners stays pending on this, and the choice of trtol for ff is still open.
