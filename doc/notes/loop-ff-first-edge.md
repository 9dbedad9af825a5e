# Loop runs stop where a sampler output crosses the logic's threshold

Seen: at ff (0.735 V, -40 C) both loop runs stop with "Timestep too small ... timestep = 3.75e-24: cause
unrecorded", an eighth of ngspice's smallest step (1e-11 of the 3 ps maximum). With chgtol=3e-16 and
trtol at 7 the settling deck stopped at 2.0955 ns, about 95 ps after the first REF edge, and the
transistor deck at 6.301 ns. The steps before each stop are not short. They run at the 3 ps maximum, and
the engine then fails the next step outright, cutting it by eight until nothing is left.

We looked at every node in the last accepted steps of three stops, listed below. Each time, some of the
sampler's outputs to the logic (div_r0 to div_r4, div_f0 to div_f4) were falling through the adc_bridge
threshold (vdd/2) at 0.16 to 0.18 V/ps, the fastest edge in the deck. At trtol 7 the whole 0.5 V edge
fits in one 3 ps step. The TDC flops had resolved 50 ps earlier, and no flop was near a balanced state.

| stop | trtol | nets falling through vdd/2 in the last accepted step |
|---|---|---|
| settling deck, 2.0955 ns | 7 | div_f0 to div_f3, 0.75 V to 0.27 V in 3 ps |
| transistor deck, 6.301 ns | 7 | div_r4 and div_f4, 0.73 V to 0.19 V in 3 ps |
| transistor deck, 2.1817 ns | 1 | div_r0 to div_r3, 0.76 V to 0.46 V in 1.9 ps, the crossing in the failed step |

Cause: these ten nets are the only nets in the decks with no capacitor on them. Each is the drain of a
one-fin output inverter in the sampler, and its only other connection is the adc_bridge, which loads
nothing. Every other local net carries the 0.15 fF wire load. The stop comes from the way XSPICE's event
handling meets this bare edge, not from the transistors: the settling deck's transistors, replayed with
the logic's outputs as PWL sources and no XSPICE device, ran through 2.0955 ns at the same chgtol and
trtol. ngspice records no cause, and we did not find which part of the event handling gives up (the
adc_bridge's event queued inside the step, or the co-simulation's step truncation).

## Options and the load

No chgtol or trtol setting takes both ff decks through. A tighter trtol resolves the edge in the settling
deck, but in the transistor deck it only moves the stop to an earlier crossing of the same nets. chgtol
does nothing here, because the charge on these nets is below every chgtol tried. The REF source's edge
and gmin were not tried, as the failing edge is the sampler's own, and an earlier copy without rshunt
stopped at the same place. A wire load (`{wire_c*cscale}`) on each of the ten nets takes both ff decks
through at today's options, and at tt it leaves both decks' time points and the logic's logged
words exactly as they were.

| deck, corner, cut | options and circuit | result | time points | CPU (s) |
|---|---|---|---|---|
| settling, ff, 2.3 ns | chgtol=3e-16, trtol 7 (today) | stop 2.0955 ns | 911 | 151 |
| settling, ff, 5.1 ns | chgtol=1e-16, trtol 7 | stop 2.0953 ns | 1,061 | 164 |
| settling, ff, 5.1 ns | chgtol=3e-16, trtol 3 | end | 2,511 | 301 |
| settling, ff, 5.1 ns | chgtol=3e-16, trtol 1 | end | 3,589 | 412 |
| settling, ff, 2.3 ns | today, logic outputs replayed as PWL, no XSPICE device | end | 4,663 | 376 |
| settling, ff, 3.0 ns | today, load on div_r and div_f | end | 1,283 | 151 |
| settling, ff, 5.1 ns | today, load on div_r and div_f | end | 2,131 | 281 |
| transistor, ff, 6.6 ns | chgtol=3e-16, trtol 7 (today) | stop 6.3012 ns | 2,338 | 447 |
| transistor, ff, 8 ns | chgtol=3e-16, trtol 3 | stop 2.0999 ns | 1,070 | 215 |
| transistor, ff, 8 ns | chgtol=3e-16, trtol 1 | stop 2.1817 ns | 1,729 | 297 |
| transistor, ff, 2.2 ns | chgtol=3e-16, trtol 1, all nodes saved | stop 2.1817 ns | 1,729 | 306 |
| transistor, ff, 8 ns | today, load on div_r and div_f | end | 2,949 | 434 |
| settling, tt, 10 ns | today | end | 3,996 | 381 |
| settling, tt, 10 ns | chgtol=3e-16, trtol 1 | end | 5,311 | 568 |
| settling, tt, 10 ns | today, load on div_r and div_f | end | 3,996 | 355 |
| settling, tt, 10 ns | as above, maximum step 6 ps | stop 2.0329 ns | 502 | 76 |
| settling, tt, 10 ns | as above, maximum step 10 ps | stop 0.0369 ns | 32 | 33 |
| settling, tt, 10 ns | as above, reltol=2e-3 | end | 3,884 | 372 |
| transistor, tt, 10 ns | today | end | 3,449 | 467 |
| transistor, tt, 10 ns | today, load on div_r and div_f | end | 3,449 | 467 |

The replay's CPU is its analysis time. It ran many more points than the deck because every PWL corner is
a breakpoint, and it is there to show that the transistors alone pass, not for its cost. trtol 1 logs
the same words at tt as today's options, but it costs 1.5 times the CPU, and neither trtol 1 nor trtol 3
passes the transistor deck at ff.

## Fix

Both loop decks now load each of the ten sampler outputs with 1 fF, the load that the div bench puts on
them for the logic's input pins and their wires. With 1 fF in place of the wire load, cut copies of the ff
decks ran to the end of their cuts (settling deck 5.1 ns, 215 s of analysis; transistor deck 8 ns, 388 s)
at chgtol=3e-16, trtol 7 and a 3 ps maximum step, which stay as they are.

In a loop bench run at ff with the load (`signoff sim` in a copy of the tree), the settling run passed the
first REF edge and then stopped at 6.0298 ns, about 30 ps after the second, with the same message. A cut of
that deck from 5.85 ns with every saved node written shows the last accepted steps at 1.1 to 1.6 ps, not at
the maximum, while the tail nodes of many TDC flops (xf19, xf20, xf41, xf42, xf65 among them) fall from 0.60
to 0.30 V in one 1.5 ps step as REF fires them together. Those nodes carry their wire load, so this stop has
another cause than the first, and it is still open. The ff transistor deck of the same run went past its old stop at 6.30 ns and stopped the same way at
22.09 ns, just after the sixth REF edge.

The load does not open the way to a larger step. With it, the tt settling deck still stopped at 2.0329 ns
with a 6 ps maximum, just after the first REF edge as it did without the load, and at 37 ps with 10 ps.
reltol=2e-3 saved 3% of the time points with the same logged words, too little to be worth a looser
tolerance, so no step or tolerance change is proposed for cost.

All runs are cut copies of the decks of one loop bench run at ff and one at tt, with `set num_threads=1`,
made on a machine shared with other jobs (load 6 to 12 on 8 cores), so the CPU times compare with each
other rather than with an idle machine. The tt settling deck took 381 CPU-seconds here for the same 3,996
points that took 363 s earlier.
