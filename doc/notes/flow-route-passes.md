# Detailed routing passes

The detailed router follows a fixed schedule. Its first three passes rip up and reroute the whole block
whatever the violation count, and only the later passes work on the tiles that still hold violations. On
akeclk_top the router is clean after five passes, so the three whole-block passes carry almost all of its
time. A setting can only make those passes cheaper, by handing them fewer violations to repair, and cannot
remove them.

## Measurement

Every figure here comes from ORFS runs in build/flowwork of this tree on 3 threads (`NUM_CORES = 3`), one run
at a time, while the machine carried other simulations. The RTL was that of the working tree, which gives
23,942 logic cells against the 23,696 of Logic layout and timing, The loop filter with one product a gain
path. The variants start from the baseline's floorplan (A) or its CTS result (B, C), so they see the same
netlist. The router's CPU and wall time per pass come from the route log, and the stage figures from the
flow's own timing line at the end of each log.

The baseline, with flow/config.mk as it is, took 84 CPU-minutes and 35 minutes of wall time for the whole
flow. Global routing took 11.9 CPU-minutes and left no overflow (M2 at 30.5%, M3 at 26.6%, M4 at 7.8% and
the layers above under 3%). The detailed-route stage took 58.2 CPU-minutes and 20.3 minutes of wall time.
Of that, 6.4 CPU-minutes went to pin access, which the global-route stage had already run once for
5.7 CPU-minutes, and the rest to the passes:

| pass | tiles | violations after, baseline | CPU min | violations after, variant C | CPU min |
|---|---|---|---|---|---|
| 0 | whole block | 4,850 | 16.8 | 4,220 | 15.3 |
| 1 | whole block | 610 | 18.6 | 448 | 17.1 |
| 2 | whole block | 348 | 10.3 | 200 | 6.9 |
| 3 | with violations | 5 | 5.0 | 4 | 2.3 |
| 4 | guide tiles | 0 | 0.1 | 0 | 0.0 |

After the first pass most violations are on M2. In the baseline they are 1,452 end-of-line keep-outs, 834
rechecks and 259 shorts on M2, 556 spacing violations on M1 and 538 rechecks on M3. The
whole-block passes get cheaper as they start from fewer violations, which is where variant C saves.

## Variants

| variant | setting | after pass 0 | passes | detailed route, CPU min | detailed route, wall min | clean |
|---|---|---|---|---|---|---|
| baseline | flow/config.mk as it is | 4,850 | 5 | 58.2 | 20.3 | yes |
| A | `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`, rerun from placement | 4,897 | stopped in pass 1 | 16.3 for pass 0 | 5.6 for pass 0 | not reached |
| B | `-use_cugr` in `GLOBAL_ROUTE_ARGS` | | | global route failed | | |
| C | global-route layer adjustment 0.5 on M2 to M7 instead of 0.25 | 4,220 | 5 | 47.9 | 16.8 | yes |

Variant A leaves one free site beside every cell. The violations after the first pass were the same in
number and kind as in the baseline, and 30% into the second pass it stood at 3,394 against 3,607, so the run
was stopped there. The violations are therefore not between the pins of neighbouring cells.

Variant B replaces FastRoute by the CUGR router. The repair after global routing stopped with RSZ-0074,
because it could not build a tree from the CUGR routes for one net, so this build of the tools can't use it
with the flow's repair.

Variant C lowers the capacity that global routing sees on every signal layer. The platform's own
global-route script sets 0.25, and C sets 0.5 through a `PRE_GLOBAL_ROUTE_TCL` hook in the scratch build,
so global routing ran again from the same CTS result. Global routing still left no overflow and moved wire
from M2 and M3 up to M4 and M5 (M2 demand 11% lower, M4 36% higher). The first pass left 13% fewer
violations and the next two passes repaired them faster. Detailed routing took 10.3 CPU-minutes (18%) and
3.5 minutes of wall time less, global routing 0.9 CPU-minutes less, and the block routed clean.

The routed variant C keeps the bench's rows. Both layouts were timed with the bench's own corner sessions
(flow/corner_sta.tcl on 6_final.odb with the RCX parasitics) and read with its report parsers:

| figure | baseline | variant C |
|---|---|---|
| violations | 0 | 0 |
| slack_slow_ps (setup, hold) | +35.00 (+51.90, +35.00) | +34.84 (+64.99, +34.84) |
| slack_fast_ps (setup, hold) | +18.22 (+693.30, +18.22) | +17.79 (+689.08, +17.79) |
| electrical_slow, electrical_fast | 0, 0 | 0, 0 |

## Why the setting is not in flow/config.mk

`ROUTING_LAYER_ADJUSTMENT` has no effect on this platform. The ASAP7 platform names its own global-route
script (`FASTROUTE_TCL`), which sets the 0.25 adjustment and routes the clock on M4 to M7, and the floorplan
step runs it instead of the variable. With `FASTROUTE_TCL` cleared in flow/config.mk the variable would
apply, but the clock would then route on M2 to M7 like the signals, which variant C did not test. The
adjustment also belongs to the floorplan step, while variant C applied it at global routing only. Before the
setting is kept, the full flow must run with it from the floorplan and the bench must time it again, because
the hold margin is only about 35 ps at the slow corner and 18 ps at the fast one. That run did not fit the
time of this measurement, so flow/config.mk is unchanged.
