# Routed logic misses timing at both corners

The first complete flow run on the loop RTL (`signoff sim signoff/akeclk.toml flow` in a
copy of the tree, four threads) routed cleanly but missed both slack rows. The figures are OpenSTA on the
routed database, one corner loaded at a time, with the 5% derate:

| corner | worst setup | worst hold | failing endpoints (setup) |
|---|---|---|---|
| slow | -3,493 ps | +57.9 ps | 94 from registers, 166 from inputs |
| fast | -832 ps | +23.1 ps | 0 from registers, 94 from inputs |

Two structures in the RTL cause all of it.

1. The configuration word `frac` reaches the loop filter through combinational logic. The worst path runs
   from the `frac[18]` pin through the phase prediction and cancellation arithmetic into `filter.fine`,
   `filter.fine_code`, `filter.integral` and `filter.rail`, which are written on the REF falling edge. The
   SDC takes frac from REF-clocked registers beside the block (valid 400 ps after REF rising), so this is a
   half-reference path of 1.6 ns, and it takes about 5.2 ns at the slow corner and 2.5 ns at the fast one. The same input also
   fails into `modulator.p`, `modulator.acc1`, `modulator.acc2` and `decode.theta` by up to 1.05 ns at the
   slow corner. Every failure at the fast corner is of this kind.
2. The path from the cancellation history (`cancel.history`, falling edge) through the cancellation, the
   PI filter and the thermometer coder into `filter.fine` (falling edge) takes 6.3 ns at the slow corner
   against one reference of 4 ns. In the synthesised netlist it is 142 cells deep.

Neither can be fixed in the flow. Registering the configuration words inside akeclk_core on the REF falling
edge turns the first group into whole-reference register paths. That alone clears the fast corner, where no
register path fails, but at the slow corner the frac path (5.2 ns) still misses a whole reference, like the
second group. Both need a pipeline register in the phase, cancellation and filter chain (for example between
the filter's error and its integral, or ahead of the thermometer), with the extra latency taken into the loop
model.

## Low-threshold cells

We then ran the same flow with the kit's super-low-threshold cells (`ASAP7_USE_VT = SLVT` in
flow/config.mk) and nothing else changed: the same RTL, SDC, period, derate and repair settings, four threads,
through `signoff sim signoff/akeclk.toml flow` in a copy of the tree. The platform supports SLVT at every step,
and the flow ran through to the routed database in 87 minutes of wall time on a heavily loaded machine
(detailed routing alone took 51 minutes and 126 CPU minutes). The bench timed each corner with that corner's
SLVT Liberty files, taken from the flow's own lists, and every placed cell found its Liberty cell.

| figure | RVT | SLVT |
|---|---|---|
| slack_slow_ps (setup, hold) | -3,493 (-3,493, +57.9) | -1,435 (-1,435, +37.2) |
| slack_fast_ps (setup, hold) | -832 (-832, +23.1) | -140 (-140, +17.8) |
| violations | 0 | 0 |
| electrical_slow, electrical_fast | 0, 0 | 0, 0 |
| cells | 20,904 | 20,278 |
| area_um2 | 2,250 | 2,200 |
| power_logic_mw | 1.47 | 1.99 |
| leakage_logic_mw | 0.0013 | 0.119 |

The RVT leakage comes from a typical session on the first run's routed layout, because the bench did not print
leakage then. SLVT leaks about 90 times as much, and its internal power is also higher (1.13 mW against
0.77 mW), but the block stays under its 3 mW budget.

The worst setup path at the slow corner from each group of start points shows where the time went:

| start | RVT | SLVT |
|---|---|---|
| frac (input) | -3,493 | -1,435 |
| restart_lag (input) | -3,415 | -1,397 |
| gt_code (input) | -3,255 | -1,228 |
| cancel_en (input) | -1,989 | -502 |
| dither_en (input) | -694 | +247 |
| cancel.history | -2,330 | +207 |
| tdc.rise_tap | -1,697 | +448 |
| decode.sixteenth | -1,589 | +590 |
| decode.ahead, decode.behind | -1,368 | +758 |
| tdc.recip | -955 | +850 |
| filter gain registers | +8 | +1,327 |

Every register-to-register path now meets the slow corner. The worst is still the cancellation chain, from
`cancel.history` through the eight-tap sum, the g_T product, the filter's multiply-accumulate and the
thermometer into `filter.fine`, which takes about 3.8 ns where it took 6.3 ns with RVT. What fails starts at
four configuration inputs (frac, restart_lag and gt_code through the phase prediction and the cancellation,
and cancel_en), which have only the 1.6 ns from the SDC's input delay to the falling edge. At the fast corner
only frac (-140 ps) and gt_code (-22 ps) fail, and the worst register path has 1,808 ps.

### With the configuration in flops

The register block will launch the configuration from flops inside the block. We timed the routed SLVT layout
again with every configuration input (all inputs except the sampled words, rst_n, start and standby) taken
from a flop with 60 ps of clock to output, once on the REF falling edge and once on the rising edge. The
layout, derate and the rest of the SDC were the same. This is an estimate, since the real flops and their
wiring will move the paths a little. Hold is left out, because a port delay carries no clock tree.

| configuration flops on | worst setup, slow | worst setup, fast | worst path at the slow corner |
|---|---|---|---|
| falling edge | +207 | +823 | cancel.history to filter.fine |
| rising edge | -1,095 | | frac to filter.fine |

So with configuration flops on the falling edge no setup path fails at either corner in this layout. On the
rising edge the frac path gets half a reference and still misses by 1.1 ns at the slow corner.

### Cuts that keep the loop latency

No cut is needed once the configuration sits in falling-edge flops. If more margin is wanted (the worst
register path has 207 ps, about 5% of the reference), these keep the latency at 1.5 references:

1. Correction one edge early. The correction for the word read at REF n uses P through y[n-2], which is
   already in `p_sum` one falling edge before it is shifted into `history[0]`. The eight-tap sum, the spread
   and the g_T product can be formed from the history's next value (p_sum and history[0..6] on a step, the
   held history otherwise, zero on clear) and registered on the edge that shifts the history, so the filter
   sees the same correction at the same update. The filter's gain registers, which enter at the same
   multiplier, show what is left behind that cut: 1,327 ps against 207 ps from `cancel.history` now. The worst
   register path would then be the phase path from `tdc.rise_tap` at 448 ps. The products of the correction
   with Kp + Ki and with Ki can be registered as well, since whether the next update uses the acquisition gains
   is known an edge ahead from the update counter.
2. Phase path. From `tdc.rise_tap` the path runs through the fraction multiply (rise_tap times recip) and the
   quarter comparisons into the same multiply-accumulate. Registering recip times the gains an edge ahead
   would leave one short product of the 7-bit tap, and the whole part (lag - chosen) takes only 16 values, so
   its product with the gain can be picked from registered multiples. Both change the fraction's rounding,
   which the loop model would have to follow.
3. Thermometer after the code register. The same start reaches `filter.fine_code` only 28 ps before
   `filter.fine` (31 ps with RVT), so this buys little. The fine outputs would then come through gates and
   could glitch into the DCO's fine bank after each falling edge, so we would not do it.

## akeclk_top

The flow now routes akeclk_top, so the configuration reaches the core from the register block's falling-edge
flops and the register port and status outputs are the block's own ports. The SDC gives reg_addr, reg_wdata,
reg_write and rst_n the 400 ps after REF rising that the configuration inputs had, and reg_rdata and the status
outputs the 1,000 ps before REF rising of the divider controls. The period, the derate and the repair settings
are the same. One run through `signoff sim signoff/akeclk.toml flow` in a copy of the tree at commit 14ff930,
four threads:

| corner | worst setup | worst hold | worst removal (rst_n) |
|---|---|---|---|
| slow | +219.2 ps, cancel.history[120] to filter.fine[5] | +33.5 ps, cancel.history[95] to cancel.history[80] | +83.3 ps, to control.wait_count[0] |
| fast | +703.2 ps, registers.kp_acquire_shift[1] to reg_rdata[5] | +16.7 ps, the same shift register | +37.8 ps, the same flop |

The earlier estimate (+207 ps at the slow corner, +823 ps at the fast one) held up. The slow corner's worst
path is still the cancellation chain, 12 ps better than estimated in a larger die. At the fast corner the worst
setup path is now the read multiplexer to reg_rdata, and the worst register-to-register path has 1,668 ps.
No path from the register port comes close: the write reaches its flops with 1,028 ps to spare at the slow
corner, and a read from reg_addr to reg_rdata takes 829 ps of its 2,590 ps.

The cuts above would still add margin to the slow corner if the calibrator or estimator grows.
