# Closed loop

The closed loop is checked in ngspice at every corner by the loop bench (benches/loop_bench.py). A whole
loop of transistors would take several CPU-hours a corner, so the bench makes two runs in parallel. The
settling run closes the logic around the TDC, the sampler and the output buffer as transistors, with the
oscillator and the divider behavioural and fitted to short transistor runs of their cells at that corner.
The transistor run has every analog block as transistors with the logic in the loop, for ten references.
Both run at 5.15625 GHz (N = 20.625) with the FIR-embedded cancellation on and g_T at its nominal code.

| run | what it shows | judged by |
|---|---|---|
| settling | the loop reaches lock from preset codes and a phase error, and holds it, and its phase step response follows the model's | the logic's own lock flag, high to the end of the run on at least three references after a 60 ps REF step at reference 4; the lock error against the model's (below) |
| transistor | the divider counts right and the loop corrects with the right sign | every divider cycle holds 16 + p DCO periods, and the fine code moves up after a 60 ps late REF step at reference 5 |

loop.locked is 1 only when both hold. The logic reaches the engine through d_cosim (Icarus), and each
reference it logs its phase, fine code, p, lock flag and decode flags 300 ps after REF rises.

## Start and length of the settling run

The run starts from the coarse and fine codes that the DCO fit gives for the target frequency, with the
period estimate preset from the TDC fit, and closes the loop on the acquisition gains. Every closing of the
loop in the logic starts on those gains, after a wake as after a start, so the run exercises the sequence
the logic really has. The phase error is the remainder that the base word leaves (up to half a period)
plus the REF step.

The remainder is known only once the run has made its base word, so before the run the bench gives the
model the same fits, presets, gains and step for eleven start phases from -0.5 to +0.5 period, and prints
the reference at which the model declares lock from each. The run is bounded at the latest of these plus
the three references of held lock that the bench judges and three more. The deck then ends itself once the
logic's flag has been logged high on four references in a row (a `stop when` on a node driven by the
engine), so a run costs what its own start needs. After the run the bench prints the reference at which
the logic declared lock next to the model's for the remainder that the run actually had.

A start from which the model holds no lock within 40 references is left out of the bound and counted in
`model_starts_unlocked`. At tt the model holds no lock from +-0.5 period within 40 references, and at ff
neither (note: The model does not lock from a half-period start at tt and ff).

## Phase step against the model

The settling run's phase error after the loop closes is the response to two phase steps: the remainder that
the base word leaves and the 60 ps REF step at reference 4 (about ten TDC steps at tt, seven at ss). The
bench compares it with the model started from the same remainder (taken from the logic's own log) with the
same fits, presets, gains and step. The compared signal is the lock detector's error, theta less g_T P, which
the logic logs every reference (`error`, in 1/1024 period). The modulator's pattern is gone from it, so what is
left is the loop's own phase error. The window is the twelve references after the base word, and the figure
is the RMS difference over the RMS of the model's error there:

    loop.phase_step_error_pct = 100 * rms(e_logic - e_model) / rms(e_model)

A response twice the model's reads 100%, half of it 50%, of the wrong sign 200%, and one reference late about
36% or more over the eleven starts of the model grid at tt and ss, so each fails the specification's 20%. With
a 20 ps step the response was too small against the words' quantization: a one-step disagreement in the
first five references alone read up to 37%. A step of 60 ps keeps such a disagreement under 20% at tt.

The model's lock reference for the bench's start moves from 17 to 24 at tt with the larger step, so the
settling run gets about three references longer.

At tt the figure stays near 23.7% (the .ci/runs of commits 5cc04cd, fbcdcb7 and c2a91f3). In the run of
commit c2a91f3, with the model rerun on the same tt fits (TDC step 0.0303 period) from the logged start of
+0.219 period, the difference on each of the twelve references was 0, 1/64 or 2/64 period, at most 1.03 TDC
steps: the error words are in 1/64 period, and the model's TDC and the transistor TDC place a word a step
apart now and then. The model's error has an RMS of 0.099 period over the window, so a floor of about 0.7
TDC step of RMS difference reads about 21%. A larger REF step would lift the response over that floor, but
in the model on the same fits it makes the lock later: over the eleven starts, 60 ps locks at references 15
to 30 with one start unlocked, 70 ps at 13 to 31 with three unlocked, and 80 ps at 13 to 37 with two
unlocked, and the settling run's bound and CPU grow with the latest.

## Simulator settings

| setting | value | reason |
|---|---|---|
| method | trap | |
| maximum step | 3 ps | 65 steps a DCO period; at 6 ps the settling deck stopped at the first REF edge |
| chgtol | 3e-16 C | the default, 1e-14 C, is a hundred times the charge on a 0.15 fF net |
| sampler output loads | 1 fF each | the logic's input pins and wires, as in the div bench; bare, these nets stopped both ff runs at the adc_bridge (note: Loop runs stop where a sampler output crosses the logic's threshold) |
| trtol | 7 (`set xtrtol=7`) | ngspice drops it to 1 with XSPICE devices; the block benches run at 7 (note: XSPICE devices tighten the loop decks' step control) |
| breakpoints | every 1 ps from 15 to 50 ps after each REF rising edge (a 0 V PWL source, Vpace) | a step that fails to converge while a dac_bridge output ramps is cut to nothing, and the flops' decision is where steps fail; both ff runs stopped there (Loop runs stop where a sampler output crosses the logic's threshold, The second stop) |
| start | every node at 0 V (`uic`) | the logic holds the DCO stopped and the divider in reset for the first nanosecond |

The settling run's engine reads its own DCO and divider outputs back through adc_bridges: ngspice's d_cosim
can drop an output change when two output bits change within one of its calls, and it never sends that level
again. 35 ps after each change (half the DCO's ramp and 20 ps at ss) the engine compares each node with what it
sent, flips a level that did not arrive for 1 ps and back so that d_cosim sends it again, and counts it in the reference log's `dropped`, which the
bench prints as `settle_dropped_outputs`. In the ss settling run behind the 42.4% below, a dropped fall of the
divider's g0 held it high for three cycles, and the decode rightly refused those words (note: The decode missed
and moved words during acquisition at ss).

The engine has no such view of its inputs. In the tt settling runs of the .ci/runs of commits 5cc04cd and
fbcdcb7 the sampler latched c1 right (its div_r0 node fell at 78.440 ns and stayed low), 2 ps before the
engine's next DCO output, and the logic read the old level for that reference. The decode's doubt of a move
right after a placed word covers such a word (note: A word one edge off at tt at reference 21).

## Cost

Before each run the bench prints its device count and a CPU budget, the devices times the time points
expected (400 a nanosecond for the settling deck and 345 for the transistor deck) times 50 us a device and
point, both measured on the tt decks. After it, the bench prints the CPU that each run took, its time
points and the cost a device and point.

The figures below come from the loop bench in one .ci/run of commit a902df8 in a fresh clone, with the 60 ps
step and the sampler loads (transistors for the TDC, sampler and output buffer in the settling run and for
every block in the transistor run):

| run | corner | devices | references | time points | CPU (min) | CPU a device and point (us) | budget before the run (min) |
|---|---|---|---|---|---|---|---|
| settling | tt | 1,808 | 29 of 43 | 48,771 | 67.9 | 46.2 | 106.3 for all 43 |
| settling | ss | 1,808 | 30 of 36 | 49,114 | 63.9 | 43.2 | 89.4 for all 36 |
| transistor | tt | 2,259 | 10 | 16,662 | 30.9 | 49.3 | 31.4 |
| transistor | ss | 2,259 | 10 | 16,396 | 29.6 | 48.0 | 31.4 |

In the .ci/run of commit c2a91f3, on a faster machine, the settling runs took 16.1 to 17.9 us a device and
point (tt 27.9 CPU-minutes over 30 references, ss 30.6 over 35, ff 21.1 over 21) and the transistor runs 18.0
to 21.5 (11.3 to 14.3 minutes), about a third of the budgets, which still use 50 us.

The tt settling run raised the logic's lock flag at reference 25 (the model for the same start, a remainder
of 0.22 period, gave 24) and ss at 26 (model 30). The model for the grid of starts gave 13 to 37 at tt, so
the bound is taken over the whole grid rather than from one start: the model's reference moves by several
references between nearby starts, because the modulator's pattern decides when eight words in a row first
fall inside the window. The phase step comparison read 23.3% at tt and 42.4% at ss. At tt every reference of
the window is within one TDC step (0.03 period) of the model, an RMS of 0.023 period against the response's
0.099. At ss the decode could not place three words (note: The decode missed and moved words during acquisition at ss). At ff, with the
breakpoints after each REF edge, the settling run raised the lock flag at reference 17 (model 15) and ended
itself at reference 20 after 38,974 time points and 58.6 CPU-minutes, with a phase step comparison of 17.0%.
The ff transistor run counted right and moved the code up by 8, in 19,276 time points and 34.3 CPU-minutes.

The settling run is the longest job of a sign-off run, so the bench raises its own priority and that of its
ngspice runs where it may (nice -5), and so does the flow bench. In the .ci/run above the tt loop bench took
80 minutes from its start to its figures, the spec check 87 minutes and the fault reruns 10 more, of 98 in all. Its processes used
40,145 CPU-seconds (11.2 CPU-hours), so a machine with 2 cores can't run the sign-off within CI's two hours.
