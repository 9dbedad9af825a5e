# Logic layout and timing

The loop logic (akeclk_core and the modules under it in rtl/) goes through the stock OpenROAD-flow-scripts
flow for ASAP7, unchanged, driven by flow/config.mk. From the project root:

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk

Everything the flow writes lands in build/flow (logs, objects, reports, results). The flow bench
(benches/flow_bench.py, bench `flow` in signoff/parts/flow.toml) runs that command, then times the routed
database itself and prints the figures that the specification judges. It removes the old build first
whenever the RTL, flow/config.mk, the SDC or flow/pins.tcl has changed, because make does not track the
configuration and must not mix two versions.

## How the block is built

Yosys reads the SystemVerilog through its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`) and maps to
the kit's super-low-threshold (SLVT) cells at the slow corner (`CORNER = WC`). We replaced the platform's
Kogge-Stone adder map with yosys's own adders and Booth multipliers, because ABC did not finish on this design
with the former (doc/notes/flow-synthesis-abc.md).

Placement and repair see two corners at once, so setup is fixed at the slow one and hold at the fast one:

| corner | Liberty | supply | temperature |
|---|---|---|---|
| slow | `$(WC_NLDM_LIB_FILES)` (SS) | 0.63 V | 100 C |
| fast | `$(BC_NLDM_LIB_FILES)` (FF) | 0.77 V | 0 C |

These are the kit's only Liberty corners. Their supplies lie outside the 0.665 to 0.735 V of the
specification, but their temperatures do not reach 125 C or -40 C, which no library of the kit covers.

Repair works to 20 ps of margin for setup and hold. It always fixes the worst path but spends effort only on
the worst 5% of the other failing endpoints and skips the last-gasp pass, so a version of the RTL that can't
close still finishes and prints its slack instead of timing out. The flow runs at most four threads
(`NUM_CORES`) with a fixed detailed-route seed (`OR_SEED = 7`).

The floorplan is square at 45% utilisation with the platform's power grid (M1 and M2 rails, M5 and M6
straps). flow/pins.tcl puts the pins on the side of the block that they face:

| side | pins |
|---|---|
| left | ref_clk, tdc_q, div_r, div_f (from the TDC and sampler) |
| top | coarse, fine (to the DCO code drivers) |
| right | p, div_rst_n (to the divider) |
| free | configuration, presets, requests, status |

## Cell library

The whole block uses the SLVT cells (`ASAP7_USE_VT = SLVT`), which the platform supports at every step from
synthesis to fill. With the default RVT cells the loop filter's register-to-register path took 6.3 ns at the
slow corner against one reference of 4 ns, which the flow's repair could not recover. With SLVT cells, which
have the same footprints and pins, the same path takes about 3.8 ns, but they leak far more. Leakage is
included in `power_logic_mw` and printed on its own as `leakage_logic_mw`. It rises about 90 times, to
0.12 mW of the block's 1.99 mW at typical, which the 3 mW budget of the logic still holds. The specification
sets no threshold flavour for the logic, so the datasheet gives the logic's power with these cells.

The platform derives every Liberty, LEF, GDS, tie, tap and fill name from `ASAP7_USE_VT`, so the flavour is
set in one place. The bench asks the flow for its Liberty lists (`make print-SLOW_LIB_FILES` and the like), so
it always times the routed block with the same cells' libraries.

## Timing constraints

flow/constraint.sdc is in ps and fF, the units of the ASAP7 Liberty. REF is a 4,000 ps clock with its falling
edge at 2,000 ps, and most of the logic runs on that falling edge. Each port budget counts from the REF edge
at the block's pin:

| ports | budget | reason |
|---|---|---|
| tdc_q, div_r, div_f | valid from 700 ps to the next rising edge | the sampled words, captured on the falling edge |
| configuration, presets, start, standby, rst_n | valid 400 ps after REF rising | REF-clocked registers beside the block |
| coarse, fine, dco_en, tdc_en | settled 500 ps before the next REF rising edge | the DCO and TDC run a whole reference on them |
| p, div_rst_n, status outputs | settled 1,000 ps before the next REF rising edge | the divider latches p near REF rising, a few DCO periods early at most |

Inputs see a 30 ps transition and every output drives 4 fF. The clock has 10 ps of setup and 5 ps of hold
uncertainty. The SDC also carries the 5% derate (`set_timing_derate -early 0.95` and `-late 1.05`), so the
flow repairs against the same check that the bench applies.

## What the bench measures

After the flow, the bench opens the routed database (6_final.odb with the flow's RCX parasitics,
6_final.spef) in a fresh OpenROAD session for each corner, with only that corner's Liberty loaded, reads the
committed SDC, propagates the clock and applies the 5% derate. It prints:

| figure | meaning |
|---|---|
| slack_slow_ps, slack_fast_ps | worst of setup and hold slack at that corner (setup_*, hold_* give both) |
| violations | detailed-route DRC violations, counted in 5_route_drc.rpt and checked against the route log |
| electrical_slow, electrical_fast | max slew and max capacitance violations |
| cells, area_um2 | logic cells and their area, without fill and tap cells |
| die_area_um2, utilization_pct | the floorplan |
| power_logic_mw | typical Liberty (0.7 V), 250 MHz, 0.2 toggles per REF period on every signal net |
| leakage_logic_mw | the leakage part of power_logic_mw |

Power uses one global activity because OpenSTA's propagated activity overstates arithmetic logic
(doc/notes/flow-power-activity.md). It is an estimate of this kind, not a figure from simulation.

Each session first checks that every placed logic cell found its Liberty cell among the files loaded. A
cell without one drops its arcs out of the timing graph, and the slack then reads optimistic (with the RVT
layout timed against the SLVT files, all 20,904 cells were missing and both slacks read infinite). Any such
cell stops the bench.

A missing report, a line it can't read, a failed flow step or a failed timing session stops the bench with
an error, so it never prints a figure it did not measure.

## Results

The table gives the flow bench's figures from its run with SLVT cells, through
`signoff sim signoff/akeclk.toml flow` on four threads while the machine carried other simulations, beside
those of the first complete run with RVT cells. All come from the routed layout of the synthesised logic with
RCX parasitics.

| figure | SLVT | RVT | limit |
|---|---|---|---|
| slack_slow_ps (setup, hold) | -1,435 (-1,435, +37.2) | -3,493 (-3,493, +57.9) | at least 0 |
| slack_fast_ps (setup, hold) | -140 (-140, +17.8) | -832 (-832, +23.1) | at least 0 |
| violations | 0 | 0 | 0 |
| electrical_slow, electrical_fast | 0, 0 | 0, 0 | |
| cells | 20,278 | 20,904 | |
| area_um2 | 2,200 | 2,250 | |
| die_area_um2, utilization_pct | 5,047, 50 | 5,059, 51 | |
| power_logic_mw | 1.99 | 1.47 | 3.0 budgeted |
| leakage_logic_mw | 0.119 | 0.0013 | |

With SLVT cells every register-to-register path meets both corners, the worst by 207 ps at the slow corner.
Both slack rows still miss, on paths from configuration inputs into the loop filter's falling-edge registers,
which the SDC gives only 1.6 ns (`frac`, `restart_lag`, `gt_code` and `cancel_en` at the slow corner, `frac`
and `gt_code` at the fast one). Held in flops
inside the block on the REF falling edge, the configuration leaves no failing setup path in this layout.
doc/notes/flow-logic-timing.md gives the paths, the estimate and the cuts that would add margin.

The SLVT flow took 87 minutes of wall time on a heavily loaded machine. In minutes, synthesis took 3.5,
floorplan 5.2, placement 8.8, clock tree 5.2, global route with its repair 11.4, detailed route 51, and fill
with the final report 2.2. Detailed routing is the long step (126 CPU minutes here). Its first passes over the
whole block cost about 20 CPU minutes each, so its wall time depends on how many of the four threads the
machine can give it (doc/notes/flow-route-time.md). The first run, with RVT cells, took 54 minutes, 33 of them
in detailed routing.

The picture below is of the RVT run.

![Routed akeclk_core: cell outlines and routing on M2 to M6](img/logic_layout.png)
