# Logic layout and timing

The logic's top, akeclk_top, goes through the stock OpenROAD-flow-scripts flow for ASAP7, unchanged, driven by
flow/config.mk. It holds the register block, the start-up sequencer, the calibrator and the g_T estimator
around the loop core (akeclk_core), and the flow reads every file in rtl/, like the Makefile's `rtl` target.
From the project root:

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
with the former (note: Synthesis stuck in ABC).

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
| bottom | rst_n, reg_addr, reg_wdata, reg_write, reg_rdata, locked, busy, cal_failed, lock_lost, refused (to the SoC) |
| free | dco_en, tdc_en |

## Cell library

The whole block uses the SLVT cells (`ASAP7_USE_VT = SLVT`), which the platform supports at every step from
synthesis to fill. With the default RVT cells the loop filter's register-to-register path took 6.3 ns at the
slow corner against one reference of 4 ns, which the flow's repair could not recover. With SLVT cells, which
have the same footprints and pins, the same path takes about 3.8 ns, but they leak far more. Leakage is
included in `power_logic_mw` and printed on its own as `leakage_logic_mw`. It rises about 90 times, to
0.15 mW of the block's 2.90 mW at typical, which the 3 mW budget of the logic still holds. The specification
sets no threshold flavour for the logic, so the datasheet gives the logic's power with these cells.

The platform derives every Liberty, LEF, GDS, tie, tap and fill name from `ASAP7_USE_VT`, so the flavour is
set in one place. The bench asks the flow for its Liberty lists (`make print-SLOW_LIB_FILES` and the like), so
it always times the routed block with the same cells' libraries.

## Timing constraints

flow/constraint.sdc is in ps and fF, the units of the ASAP7 Liberty. REF is a 4,000 ps clock with its falling
edge at 2,000 ps. The register block, the start-up sequencer, the calibrator, the estimator and the core's
datapath run on the falling edge, so the configuration reaches the loop from flops a whole reference away.
Only the core's sequencer, which drives the enables and the divider reset, runs on REF rising.

Every port delay counts from a REF edge at the block's pin. An input delay gives the latest (max) and
earliest (min) time after REF rising at which the port changes. An output delay gives how long before the
next REF rising edge the output must have settled (max) and how long after that edge it must hold (min).
The SoC side of the register port is taken to run on REF rising, the edge a synchronous bus would use.

| ports | launched | captured | delay max, min (ps) |
|---|---|---|---|
| reg_addr, reg_wdata, reg_write | SoC, REF rising | register block, REF falling | input 400, 0 |
| rst_n | SoC, released on REF rising | asserted at once, released at REF falling (the sequencer at REF rising) | input 400, 0 |
| reg_rdata | register block, REF falling, and reg_addr through the read multiplexer | SoC, REF rising | output 1,000, 0 |
| locked, busy, cal_failed, lock_lost, refused | block, REF falling | SoC, REF rising | output 1,000, 0 |
| tdc_q, div_r, div_f | TDC and sampler, valid 700 ps after REF rising | block, REF falling | input 700, 0 |
| coarse, fine | block, REF falling | DCO, REF rising | output 500, 0 |
| dco_en, tdc_en | sequencer, REF rising | DCO and TDC, REF rising | output 500, 0 |
| p | block, REF falling | divider, near REF rising | output 1,000, 0 |
| div_rst_n | sequencer, REF rising | divider, near REF rising | output 1,000, 0 |

So a write is presented within 400 ps of a REF rising edge, held until the next one, and taken on the falling
edge between them. A read completes in the same reference: reg_rdata for the address presented after one REF
rising edge is valid 1,000 ps before the next. Because the registers change on the falling edge, reg_rdata
may change after that edge, which a SoC sampling on REF rising never sees. The divider latches p at its cycle
end, which may lead REF rising by a few DCO periods, hence the 1,000 ps on p.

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
(note: Logic power with propagated activity). It is an estimate of this kind, not a figure from simulation.

Each session first checks that every placed logic cell found its Liberty cell among the files loaded. A
cell without one drops its arcs out of the timing graph, and the slack then reads optimistic (with the RVT
layout timed against the SLVT files, all 20,904 cells were missing and both slacks read infinite). Any such
cell stops the bench.

A missing report, a line it can't read, a failed flow step or a failed timing session stops the bench with
an error, so it never prints a figure it did not measure.

## Results

The table gives the flow bench's figures for akeclk_top at the RTL of commit 14ff930, through
`signoff sim signoff/akeclk.toml flow` on four threads while the machine carried other simulations, beside those of akeclk_core alone from the
.ci/run of commit a902df8. Both use SLVT cells and come from the routed layout with RCX parasitics.

| figure | akeclk_top | akeclk_core | limit |
|---|---|---|---|
| slack_slow_ps (setup, hold) | +33.5 (+219.2, +33.5) | -1,469.8 | at least 0 |
| slack_fast_ps (setup, hold) | +16.7 (+703.2, +16.7) | -165.4 | at least 0 |
| violations | 0 | 0 | 0 |
| electrical_slow, electrical_fast | 0, 0 | | |
| cells | 25,636 | 20,439 | |
| area_um2 | 2,886 | 2,218 | |
| die_area_um2, utilization_pct | 6,701, 48 | | |
| power_logic_mw | 2.90 | 2.04 | 3.0 budgeted |
| leakage_logic_mw | 0.152 | 0.12 | |

Both corners now close. The slack rows are set by hold, on the cancellation history's shift register
(`cancel.history[95]` to `cancel.history[80]`). The worst setup path at the slow corner is the cancellation
chain, from `cancel.history[120]` to `filter.fine[5]`, with 219 ps. At the fast corner it is the read
multiplexer, from `registers.kp_acquire_shift[1]` to `reg_rdata[5]`, with 703 ps, and the worst
register-to-register path there has 1,668 ps. The register port has plenty of room: its inputs reach the
register block's flops with 1,028 ps to spare at the slow corner, and reg_rdata settles 509 ps early.

The power is 0.1 mW inside the logic's budget. The register block, calibrator and estimator add about 5,200
cells, and every signal net is charged the same 0.2 toggles per reference, so the estimate grows with the
cell count even though the calibrator and estimator idle once the loop has locked.

The flow took 82 minutes of wall time and 156 CPU minutes. Detailed routing took 54 of those minutes
(117 CPU minutes), global route with its repair 9.6 and placement 7.9.

### The loop filter with one product a gain path

The loop filter used to multiply each of its three error terms by each gain path, six wide products. It now
sums the error first (-e = -phase_whole + phase_frac + correction, 21 bits) and forms two products, -e times
Ki for the integral and -e times Kp, shifted into the code's format, added to the integral's sum for the
code. The sums are the same integers, and the four traced loops of the RTL tests print the same codes. A
`yosys synth -booth` of the module alone gives 6,757 generic cells against 12,348.

`signoff sim signoff/akeclk.toml flow` of this tree, on four threads beside three loop settling runs on the
same 8-core machine:

| figure | one product a path | six products (.ci/run of commit b4d1585) |
|---|---|---|
| slack_slow_ps (setup, hold) | +33.51 (+170.11, +33.51) | +36.92 (+201.76, +36.92) |
| slack_fast_ps (setup, hold) | +15.56 (+655.12, +15.56) | +18.40 (+695.51, +18.40) |
| violations | 0 | 0 |
| cells | 23,696 | 27,794 |
| area_um2, die_area_um2, utilization_pct | 2,688, 6,184, 49 | |
| power_logic_mw, leakage_logic_mw | 2.825, 0.145 | |
| CPU (minutes) | 94.4 | 151 |

The run took 34 minutes of wall time. Detailed routing took 17.0 of them (63.4 CPU-minutes, 2,640 violations
at 80% of its first pass, none at its end) and global routing with its repair 5.0 (15.4 CPU-minutes). The
CPU figures come from runs under different loads, so the saving is an estimate; the next .ci/run measures
both benches under the same load.

The picture below is of the first RVT run on akeclk_core.

![Routed akeclk_core: cell outlines and routing on M2 to M6](img/logic_layout.png)
