# Div bench: over its CPU budget

Seen: the div bench took 38 CPU-minutes over its three corners in the .ci/run of commit 9d9a5e5, and 11.9
CPU-minutes at tt alone in an earlier `signoff sim` run, against a budget of 7 a corner (Continuous
integration, CI budget). Its nine runs went one after the other.

Cause: every run holds the same 310 transistors (182 in the divider, 114 in the sampler, 14 in the drivers)
and about 170 capacitors, so the cost follows the time points. A 40th of the DCO period is the largest step,
and at chgtol=1e-17 ngspice took 59 to 97 points a period where 40 would do between edges. Three parts of
the plan also ran longer than their figures need.

| run at tt | simulated (ns) | time points, chgtol=1e-17 | what it was for |
|---|---|---|---|
| func_9.50 | 24.2 | 16,346 | counts, states and words at the highest search frequency |
| func_6.50, func_4.50 | 35.4, 51.1 | 19,378, 22,238 | the same at the band's ends |
| sweep_r, sweep_f | 26.2 each | 14,315, 14,364 | CKR decision points, REF from 21 ps ahead of the edge to 22.5 ps after it |
| speed_1.00 | 14.7 | 9,884 | the speed row's own step, at the frequency of func_9.50 |
| speed_1.50, speed_1.30 | 9.8, 11.3 | 8,242, 8,599 | the rest of the speed search |
| power | 18.2 | 9,375 | power and pin capacitance, averaged from the third cycle |

The sweeps ran 4.7 ns past the words of the 24th reference that sized them, because their length was set
in whole cycles of 25, and their references went on to 22.5 ps after the edge, where every decision lies
within 6 ps of it. The power run waited two cycles after the release where one is enough.

Fix:

- The functional and speed runs take the loop decks' charge tolerance, 3e-16, at tt and ss. At ff a deck of
  the divider and sampler stopped on the first DCO edge at 1e-16 and at 3e-16 (notes: Div bench: "Timestep
  too small" on the first DCO edge; Phase sweep: the ff sampler run stopped at the first DCO edge), so ff
  keeps 1e-17. At tt the functional runs then took 53 to 55 points a period and the 9.5 GHz run's edges moved
  by less than 0.5 ps, except the first CKR flop's output after a REF that came 3.5 ps after a DCO edge, which
  moved by 16 ps and still gave the right word.
- The sweeps keep 1e-17. At 3e-16 the tt decision points moved by one sweep step, CKR_r from -4.1 to -5.4 ps
  and CKR_f from 1.3 to -0.2 ps, because the first flops sit close to balance there.
- The sweeps step REF from 13.5 ps ahead of the edge to 13.5 ps after it (19 references, the decisions
  lie within 6 ps of the edge) and stop once the last reference's words have stood for 0.7 ns.
- The run at the highest search frequency goes on through the speed words after its own, so it is also the
  speed search's first step, and the separate run at that frequency is gone.
- The power run averages from the second cycle after the release, over the same 55 DCO periods and two REF
  edges as before.
- Two runs go at a time, the step at 1.5 beside the run at the highest search frequency, and each lower
  speed step starts as soon as the step above it has failed.

The results are in the Divider and sampler document (Results, Cost).
