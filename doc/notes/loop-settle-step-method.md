# The settling run's step and integration method

Seen: the settling run's CPU is its time points. On the tt settling deck over references 3 to 5 (13.75 to
25.75 ns, before the divider's release), with trap, a `uic` start, a 3 ps largest step and the pace source,
the run took 4,903 points and 253.9 CPU-seconds, 1,634 points a reference. A larger step stops the run with
"Timestep too small" (note: The settling run's cost is set by its devices and the 3 ps step). We looked for
why the step collapses and for a start and method that let it grow away from REF.

The collapse: the step falls to the simulator's smallest step (1e-11 of the largest, so 6e-23 s at 6 ps) and
the Newton iteration still fails there, with no node named ("cause unrecorded"). A step that small leaves
almost nothing to integrate, so the integration error is not what stops it. We did not find the cause. It
came at these places:
- trap with `uic`, at any largest step over 3 ps: 20 to 70 ps into the run, and 184 ps in with a 200 ps
  supply ramp in place of `uic`.
- trap from an operating point: at the engine's output delay plus about 14 ps (25.07 ps at a 10 ps step,
  34.2 ps at 20 ps), while a dac_bridge output ramps.
- gear from an operating point: the start passes. At a 10 ps step the run stopped 70 ps after the first REF
  fall, where the lines start again, unless breakpoints every 2 or 5 ps covered 0 to 120 ps after each fall.

Neither 1 fF on the TDC outputs nor a `.nodeset` on the flops' latches moved the first stop, and loads on the
flops' outputs moved the ff stop earlier (2.13 ns). Each breakpoint costs time points, because ngspice takes
the step after it at a tenth of the spacing and at first order, and each of the DCO's dac_bridge edges costs
about 12.

Points and CPU over references 3 to 5 of the tt deck. CPU is of runs that shared the machine, so the points
are the firmer figure.

| variant | points | CPU (s) |
|---|---|---|
| trap, `uic`, 3 ps, pace, output buffer (the deck of commit a7ac201) | 4,903 | 253.9 |
| gear, operating point, 3 ps, pace, output buffer | 5,204 | 181.9 |
| the same at 6 ps | 3,848 | 162.7 |
| the same at 4.5 ps | 4,236 | |
| 6 ps, no pace | 3,429 | |
| 6 ps, pace, no output buffer | 3,046 | |
| 10 ps, breakpoints every 2 ps for 120 ps after each REF fall | 4,399 | 174 |
| 10 ps, the same every 5 ps | 3,959 | 172 |
| 6 ps, no pace, no output buffer | 2,624 | 120.6 |
| 6 ps, pace, breakpoints every 5 ps for 120 ps after each fall, no output buffer | 3,289 | 176.3 |
| trap, `uic`, 3 ps, pace, no output buffer (kept) | 4,810 | not comparable, machine loaded twice over |

The 6 ps variant without the pace and the output buffer is 53.5% of the points and 47.5% of the CPU, but it
does not hold over a whole run. With breakpoints every 5 ps after each fall, its full settling runs stopped at
tt at 70.093 ns (33 ps after the rise of reference 17, where the pace used to be) and at ff at 6.102 ns.
Copies of the ff deck over references 0 to 15 stopped as follows:

| variant at ff | stopped at |
|---|---|
| gear, 4.5 ps, no pace | 1.84 ns |
| gear, 6 ps, breakpoints every 2 ps for 120 ps after each fall | 8.16 ns |
| gear, 6 ps, pace and breakpoints every 5 ps after each fall | 17.08 ns |
| gear, 6 ps, breakpoints every 5 ps for 120 ps after each rise and each fall | 20.16 ns |
| gear, 3 ps, pace, no output buffer | ran through, 5,040 points over references 3 to 5, 205 CPU-seconds |
| trap, `uic`, 3 ps, pace, no output buffer | ran through, 4,949 points, 191 CPU-seconds |

Every stop lies where breakpoints did not reach, so each breakpoint pattern only moved the stop. A copy of
the ff deck at 4.5 ps with every vector written after its stop (1.8395 ns) shows what the last accepted steps
did: the two before the stop (3.39 and 3.74 ps) each carried the TDC's input node and its buffers 0.35 V
along a DCO edge, and its delay-line nodes fell 0.33 V in the last one. The next step failed at every size
down to 6e-24 s. The same deck with a `stop` at 1.838 ns, which moved the steps by one breakpoint, ran
through that edge, so the stops depend on the exact steps across the DCO's fast edges. At 3 ps gear
took 2% more points and 7% more CPU than trap on the same machine at ff, so the 28% that gear alone seemed to
save at tt came from the machine's load.

Fix: the settling run keeps trap, the `uic` start, the 3 ps step and the pace source, and it leaves the output
buffer out. The buffer is outside the loop, and the DCO node is driven by an ideal dac_bridge, so the buffer's
input load shaped nothing there. At 3 ps that saves only 1.9% of the points (1,115, 1,787 and 1,908 in the
edge, REF-high and REF-low parts against 1,128, 1,826 and 1,949) and 10 of 1,816 devices. The run stays near
its old cost a reference, far from a third.

At a 3 ps largest step no lever can reach a third: the step alone sets 333 points a nanosecond, 1,333 a
reference, which is 83% of the 1,603 that the kept deck takes. Only a larger step can, and it needs the
collapse above to be understood first.

The lever that is left is the TDC lines enabled only in a window before each REF edge. The lines run while REF
is low, which is about half of the 6 ps runs' CPU over these references, and a quiet interval is where the step could
grow. It is a product change (a DCO-rate count or a delay from the REF fall to start the lines), with the TDC
rows and the phase sweep to be run again on it, and it is not built.
