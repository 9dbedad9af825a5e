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
another cause than the first (next section). The ff transistor deck of the same run went past its old stop at
6.30 ns and stopped the same way at 22.09 ns, just after the sixth REF edge.

The load does not open the way to a larger step. With it, the tt settling deck still stopped at 2.0329 ns
with a 6 ps maximum, just after the first REF edge as it did without the load, and at 37 ps with 10 ps.
reltol=2e-3 saved 3% of the time points with the same logged words, too little to be worth a looser
tolerance, so no step or tolerance change is proposed for cost.

All runs are cut copies of the decks of one loop bench run at ff and one at tt, with `set num_threads=1`,
made on a machine shared with other jobs (load 6 to 12 on 8 cores), so the CPU times compare with each
other rather than with an idle machine. The tt settling deck took 381 CPU-seconds here for the same 3,996
points that took 363 s earlier.

## The second stop: a failed step while a bridge output ramps

Seen: with the sampler loads in place, the ff settling deck stopped at 6.0298 ns, 30 ps after the second REF
edge began, and the transistor deck at 22.0907 ns, 31 ps after the sixth began, both with "Timestep too small
... timestep = 3.75e-24: cause unrecorded". At that moment the TDC's clock (ck) is rising through mid-rail
and the 72 flops start to decide. In the settling deck ck was at 0.43 V at the last accepted point, the flops'
sp and sn were still within 30 mV of vdd, every q and every sampler output sat at a rail, and ref had been
high for 20 ps. No bridge input crossed its threshold in the last steps, and none could in the failed one.

A load on the TDC outputs is not the answer. With 0.56 fF on each q (the D pin of the capture flop, as in the
tdc bench) the settling deck took the same steps and stopped at the same 6.0298 ns.

Cause: the last cut is the eighth of ngspice's smallest step, so the step failed to converge rather than
failing its truncation test, and it failed at every length down to nothing. More Newton iterations
(`itl4=40`) changed nothing. Two replays of the settling deck from 0 to 6.3 ns show where it comes from.

| settling deck at ff | steps up to 6.0298 ns | next step | after it |
|---|---|---|---|
| as run (dac_bridge on the DCO node, engine, every bridge) | as in the stop | fails | cut to nothing |
| logic outputs replayed as PWL sources, no XSPICE device | the same, to the last digit | fails | recovers at 0.15 ps |
| only the DCO node replayed as PWL, engine and other bridges kept | the same, to the last digit | fails | recovers at 0.15 ps |

The failed step itself is ordinary. Every version of the deck fails the 1.2 ps step through the flops'
decision and is cut by eight. What differs is the recovery. At 6.0298 ns the engine's DCO edge was ramping
through its dac_bridge (from 6.0248 ns to 6.0386 ns, the fitted 13.9 ps), and with that ramp coming from a
dac_bridge instead of a PWL source, ngspice cannot converge at any shorter step either. We did not find which
part of the bridge's state goes wrong after the rejected step. The transistor deck has no bridge on its DCO,
but the logic's code outputs leave through dac_bridges with 20 ps edges just after each REF edge, so a
ramp is under way near its stop as well. We did not check that deck's bridges at the stop.

Fix: keep the steps short enough that they do not fail where the flops decide. Both decks now carry a 0 V
PWL source (Vpace) with a corner every picosecond from 15 to 50 ps after each REF rising edge. ngspice puts a
breakpoint at each corner and starts the step after a breakpoint at a tenth of the gap, so the decision is
crossed in steps of 0.02 to 0.5 ps, about 165 time points an edge where there were 15. The source drives nothing, and the options stay as they were, the same at
every corner.

Tighter options were tried first. trtol 3 took the settling deck past the second edge and then stopped it at
the third (10.0292 ns) in the same way. trtol 1 took it to 10.3 ns, but with 1.7 times the time points of
today's options up to the stop, which would bring the tt settling run close to the loop bench's 105 minutes.

| deck, corner, cut | options and circuit | result | time points | CPU (s) |
|---|---|---|---|---|
| settling, ff, 6.1 ns | today | stop 6.0298 ns | 2,506 | 254 |
| settling, ff, 10.3 ns | today, 0.56 fF on q0 to q71 | stop 6.0298 ns | 2,506 | 254 |
| settling, ff, 10.3 ns | today, itl4=40 | stop 6.0298 ns | 2,506 | 218 |
| settling, ff, 10.3 ns | trtol 3 | stop 10.0292 ns | 4,956 | 413 |
| settling, ff, 10.3 ns | trtol 1 | end | 7,176 | 597 |
| settling, ff, 6.3 ns | today, logic outputs replayed as PWL, no XSPICE device | end | 3,025 | 251 |
| settling, ff, 6.3 ns | today, DCO node replayed as PWL | end | 3,098 | 214 |
| settling, ff, 10.3 ns | today, Vpace | end | 4,818 | 356 |
| settling, tt, 10 ns | today | end | 3,996 | 269 |
| settling, tt, 10 ns | trtol 3 | end | 4,305 | 299 |
| settling, tt, 10 ns | today, Vpace | end | 4,289 | 274 |

At tt the paced deck logged the same words as today's, and its DCO edges, which carry every code the logic
set, fell at the same times to within 1e-4 fs. It took 7% more time points (4,289 against 3,996), where the
sampler load had added none. Those points are the cost of the fix, about 7% of a settling run's CPU.

These runs are cut copies of the ff and tt decks of one .ci/run, on a machine shared with other jobs (load 8
to 15 on 8 cores), so their CPU times compare with each other and not with the table above.

A loop bench run at ff with Vpace (`signoff sim` in a copy of the tree) went through both decks. The model
gave lock at references 15 to 30 over its starts, with five starts unlocked, and sized the settling run at 36
references. The logic raised its lock flag at reference 17 (the model for the same start gave 15) and held it
to the run's own end at reference 20, and the phase step comparison read 17.0%. The transistor run counted
all ten divider cycles right and moved the fine code up by 8 after the REF step.

| run | time points | CPU (min) | CPU a device and point (us) | engine reversals (largest) |
|---|---|---|---|---|
| settling, ff, 21 references | 38,974 | 58.6 | 49.9 | 236 (1.46 ps) |
| transistor, ff, 10 references | 19,276 | 34.3 | 47.3 | 15 (0.75 ps) |
