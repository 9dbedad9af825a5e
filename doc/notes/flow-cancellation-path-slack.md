# Setup at the slow corner on the paths to the codes

In the .ci/run of commit e3a5285 the routed logic missed setup at the slow corner by 545.63 ps
(flow.slack_slow_ps), where the .ci/run of commit 9d9a5e5 had met it with 219 ps. The CI of commit 75b10e1,
with MA8 from a running sum, still missed by 460.7 ps.

Cause. The STA of the routed netlist of the e3a5285 run (OpenROAD on the kit's slow Liberty, the flow's SDC
and SPEF, 5% derate), asked for the worst path into the fine code and integral registers from each group of
start points, read:

| start points | worst slack (ps) |
|---|---|
| cancellation history (`core.cancel.*`) | -545.6 |
| TDC edge taps (`core.tdc.*`) | -395.7 |
| decode thresholds (`core.decode.*`) | -371.6 |
| modulator | +411.8 |
| loop filter gains and counters | +1,180 to +1,325 |

So two paths failed, not one. Synthesis area rose from 2,501 to 2,902 um2 between commits 37bd2da and e3a5285.

- The decode. Commit 2d0cdb8 added a search for the nearest offset in the window, a chain of thirteen
  distance compares. It fed the chosen offset, and through it the whole part of the phase, into the loop
  filter's product. That put the search on the path from the TDC word to the codes, yet the word that sets a
  base is never passed to the filter.
- The cancellation. The correction was formed in logic after the history registers: 7 P - sum, the g_T
  product and rounding, then the filter's product. That is two adders and a multiply more than the TDC
  fraction's path has.

Fix, in rtl/phase_decode.sv and rtl/noise_filter.sv.

- The phase sent to the loop filter is formed from the tracking choice alone (centre, or one edge either
  side). word_used is high only when no base is being set, and then the tracking choice is the chosen one.
  So every value the filter takes is the same as before, and the base search now feeds only the decode's
  own registers.
- The correction is a register. It is loaded from the taps that the history is about to hold, so it always
  holds the correction of the history beside it. The one change in behaviour is that g_T is taken on the
  edge that loads the taps, so a change of gt_code reaches the loop one reference later. The cancellation
  enable gates the register's output and acts at once, as before.

Result. `signoff sim signoff/akeclk.toml flow` of the two changes, with the enable still inside the
correction's register (the tree committed moves it after the register, 18 gates, so that the traced loops
print the same codes): setup +207.19 ps at the slow corner (+4.9 ps after repair at global routing, -153 ps
before it) and +706.04 ps at the fast corner; the rows read hold, +37.08 ps slow and +16.17 ps fast, with no
violation; 27,568 cells, 3,095.6 um2; 140.2 CPU-minutes.

A further step was built and not committed, because no flow run of it could be made in time: the loop filter
taking the whole part of the phase in pieces (64 * count - base for a placed word, the coasted phase
otherwise), so that the products of the base and the coasted phase, both registers, are formed while the
word is decoded and the word's own multiplies shrink from 18 by 24 bits to 6 and 7 by 24 bits. Its sums
are the same: the four traced loops printed the same codes in Icarus.

The .ci/run of commit b4d1585 (the committed form, in a fresh clone with an empty HOME) timed the routed
logic at setup +201.76 ps slow and +695.51 ps fast, hold +36.92 ps and +18.40 ps, 27,794 cells, no routing
violation, 150.8 CPU-minutes; the spec check ended OPEN on pending rows alone.
