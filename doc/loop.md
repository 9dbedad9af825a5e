# Closed loop

The closed loop is checked in ngspice at every corner by the loop bench (benches/loop_bench.py). A whole
loop of transistors would take several CPU-hours a corner, so the bench makes two runs in parallel. The
settling run closes the logic around the TDC and the sampler as transistors, with the
oscillator and the divider behavioural and fitted to short transistor runs of their cells at that corner,
and carries a REF phase step and a REF frequency step at 5.15625 GHz (N = 20.625). The transistor run has
every analog block as transistors with the logic in the loop at 6.25 GHz (N = 25), the reference spur's
word, started in lock in frequency, for ten references after its base word and then a REF phase step.
Both run with the FIR-embedded cancellation on and g_T at its nominal code.

Both runs start as the product starts (note: The loop runs started as the product starts). The logic is
akeclk_top, and from the first REF falling edge the engine writes, one register a reference, FREQUENCY,
CODES (the run's preset codes), CANCEL (the fit's fine gain and g_T 16) and CONTROL with START and
calibrate and g_T estimation clear. DECODE and the GAINS registers keep their reset values, so the logic
measures the DCO's period at the preset codes, takes the sampler offset and restart_lag at their reset
values, and releases the divider on reference 13. The bench fails a run whose logic refused a write or
released the divider on another edge, since its REF steps are placed from that edge.

| run | what it shows | judged by |
|---|---|---|
| settling | the loop reaches lock from the product's start on preset codes, a phase error and two REF steps, and holds it | the logic's own lock flag, high to the end of the run on at least three references after a 60 ps REF step at reference 16, the run ending no earlier than row 37 |
| settling, rows 17 to 25 | the response to a REF phase step follows the model's | the lock error against the model's for the same start: the base word's remainder and the 60 ps step (below) |
| settling, rows 26 to 37 | the response to a REF frequency step follows the model's | the same, REF 0.5% slower from reference 25 (below) |
| transistor | the divider counts right and the loop corrects with the right sign | every divider cycle holds 16 + p DCO periods, and the fine code moves up after a 60 ps late REF step at reference 26; the largest lock error over rows 17 to 27, the references after the base word, is printed |

loop.locked is 1 only when the settling and transistor runs both hold and the logic saw every REF edge in
both (Every REF edge seen, below). The logic reaches the engine through d_cosim (Icarus), and each
reference it logs its phase, fine code, p, lock flag, decode flags, its period estimate, the register
block's refusal flag and its count of REF edges 300 ps after REF rises.

## Start and length of the settling run

The run starts from the coarse and fine codes that the DCO fit gives for the target frequency, written to
CODES, and the logic measures the period at them before it releases the divider and closes the loop on the
acquisition gains. Every closing of the loop in the logic starts on those gains, after a wake as after a
start, so the run exercises the sequence the logic really has. The phase error is the remainder that the
base word (row 16) leaves, up to half a period, plus the REF step at reference 16. From reference 25 REF
runs 0.5% slower, each edge 20 ps later than the last, which the loop must follow before it locks.

The remainder is known only once the run has made its base word, so before the run the bench gives the
model the same fits, presets, gains, release edge and steps for eleven start phases from -0.5 to +0.5
period, and prints the reference at which the model declares lock from each. Before the run the model takes
the fit's period; after it, for the run's own start, the period that the logic measured and logged. The run
is bounded at the latest of these (or row 37, the last row that the comparisons read, if that is later) plus
the three references of held lock that the bench judges and six more. The deck then ends itself once the
logic's flag has been logged high on four references in a row and row 37 has been logged (a `stop when` on
a node driven by the engine), so a run costs what its own start needs. After the run the bench prints the
reference at which the logic declared lock next to the model's for the remainder that the run actually had.

A start from which the model holds no lock within 76 references is left out of the bound and counted in
`model_starts_unlocked`. Before the frequency step was added, the model held no lock from +-0.5 period within
40 references at tt and ff (note: The model does not lock from a half-period start at tt and ff). In
`signoff sim signoff/akeclk.toml loop --corner tt` of commit 276ac88 the model declared lock at references 49
to 57 from the eleven starts, so the bound there is 66.

## Start of the transistor run

The transistor run starts from codes for 6.25 GHz checked on transistors first. Before the run the bench
simulates the DCO at the fit's codes for that frequency with the run's own load on its node (TDC and sampler
enabled with REF held low, the divider counting at p = 9, the output buffer and its 20 fF) and the run's step
control, and averages eight cycles after three for start-up. If the DCO is off by half a fine step or more,
the fine code is corrected once by the fit's gain and the corrected codes are measured again. The bench
prints `xtor_fit_coarse` and `xtor_fit_fine`, `xtor_fit_start_error_pct` (the fit's codes), `xtor_preset_fine`
and `xtor_start_error_pct` (the codes written to CODES). After the run it prints
`xtor_run_start_frequency_error_pct`, the DCO's mean frequency over the references logged at the preset fine
code, `xtor_frequency_error_pct` for the median from the divider's release on, `xtor_measured_period_taps`
for the logic's period estimate at the release, and `xtor_lock_error_max_steps`.

The run starts in lock in frequency, and in phase within the remainder of its base word. In `signoff sim
signoff/akeclk.toml loop --corner tt` of commit 276ac88 (transistors for every block) the fit's codes (23, 28)
read -0.088% loaded and the corrected codes (23, 27) +0.001%; the logic measured 27.0 taps a period (the fit's
step gives 27.19) and released the divider on reference 13. The base word left 5/64 period, 2.12 TDC steps,
and from reference 20 on the lock error was at most 1/32 period (0.85 step); the lock flag rose on reference 28, after eight
references within +-2 steps. The 60 ps step moved the fine code from 27 to 32. All 16 divider cycles held
16 + p DCO periods, and the analog, event and engine counts of REF edges were 30 each.

In the .ci/run of commit e6a6952 the transistor runs at ss and ff started within -0.003% and +0.018% of
6.25 GHz, counted 16 of 16 cycles right and moved the fine code up by 5 after the step, as at tt. Their base
words left 24/64 and 16/64 period (6.99 and 9.47 TDC steps, the runs' largest lock errors), which the loop
turned within six references into an overshoot of -10/64 and -9/64 period (2.9 and 3.5 steps) that was
still there on reference 27, and their lock flags did not rise. So the run starts in lock in frequency but
not in phase: the base word takes whole periods and leaves the fraction to the loop, and the ten references
after it are a phase transient, not steady lock. A reference spur read from them would carry that
transient; the spur bench is not built (pending ref_spur).

## The two steps against the model

The settling run carries both steps that the model is compared on, each over its own window, nine references
for the phase step and twelve for the frequency step (note: Settling run length at ff):

| step | REF from | size at 5.15625 GHz | window (rows of the reference log) | model's peak response at tt |
|---|---|---|---|---|
| phase | reference 16, every edge 60 ps later, on top of the base word's remainder | 0.31 period | 17 to 25 | the remainder and the step |
| frequency | reference 25, REF 0.5% slower, each edge 20 ps later than the last | 0.10 period a reference | 26 to 37 (the step is first seen on row 27) | about 12 TDC steps |

Both windows lie inside the 32 references of acquisition gains that the logic runs after every closing of
the loop. Their responses ring, so a late or slowed response shows plainly in the comparison; the tracking
loop's answer to a frequency step is a slow rise, against which a response one reference late reads only
13.6 to 17.9% (note: The frequency step in the settling run). The frequency step moves the fine code by about
seven codes at tt; the relock row's 0.2% drift would give a peak of only three TDC steps, too close to the
words' one-step quantization.

After the run the bench compares the lock detector's error, theta less g_T P, which the logic logs every
reference (`error`, in 1/1024 period), with the model's for the run's own start. That start is the logged
remainder of the base word (row 16) read back through the model's TDC: the bench searches the starts within two
words of it and takes the middle of those that the model logs as the same word, since the logged word is the
start seen through a TDC and can sit a word off it (note: Step runs: gains, step size and the model's start).
The modulator's pattern is gone from this error, so what is left is the loop's own phase error. The figure
is the RMS difference over the RMS of the model's error in the window:

    loop.phase_step_error_pct = 100 * rms(e_logic - e_model) / rms(e_model)    rows 17 to 25

and likewise loop.frequency_step_error_pct over rows 26 to 37. A response twice the model's reads 100%, half
of it 50% and of the wrong sign 200%, and one reference late reads over 20% for both steps
(tests/test_loop_bench.py, on the model's own responses with tt-like fits), so each fails the specification's
20%. Beside them the bench prints the lock error on row 26 in TDC steps, the model's peak answer to the
frequency step in TDC steps and the words coasted in its window.

| corner | base word's remainder as the model's start (period) | lock at reference (model, same start) | phase step | frequency step | lock error on row 26 (TDC steps) | model's peak answer to the frequency step (TDC steps) | words coasted in the frequency window |
|---|---|---|---|---|---|---|---|
| tt | -0.299 | 54 (49) | 3.3 % | 5.58 % | +11.84 | 11.8 | 0 |
| ss | -0.101 | 50 (49) | 14.6 % | 12.74 % | +6.0 | 7.1 | 0 |
| ff | -0.280 | 50 (57) | 5.97 % | 9.38 % | +16.5 | 15.8 | 0 |

These come from the loop bench in the .ci/run of commit e6a6952 (transistors for the TDC, sampler and output
buffer; DCO and divider behavioural), the first with both runs started through the registers with DECODE at
its reset value. The runs ended themselves at references 58, 54 and 54 of bounds of 66, 58 and 66, and took
68.4, 59.9 and 71.6 CPU-minutes. The logic measured 32.5, 22.5 and 45.0 taps a period at the release where
the fits' steps give 32.94, 22.63 and 45.88 (four samples' quantization), and the model for the same start
took the logic's figure. In the .ci/run of commit a25a0a0 the runs started akeclk_core from a period, sampler offset and
restart lag computed from the fits and released the divider on reference 1 (tt, ss and ff locked at 42,
37 and 38, phase 17.23, 4.66 and 9.51%, frequency 8.64, 13.79 and 7.79%, lock error on its row 14 +3.09,
+9.18 and +0.72 steps). With the frequency step at reference 16 of that start, in the .ci/run of commit
e431907, they had locked at 41, 44 and 51, and the ff run of 55 references set the sign-off's wall time
(note: Settling run length at ff).

The phase window's floor is set by the words' quantization: the error words are in 1/64 period, the model's
TDC and the transistor TDC place a word a step apart now and then, and the model's error has an RMS of about
0.1 period over the window, so a floor of about 0.7 TDC step of RMS difference reads about 21% at tt. The
figure read 23.7% at tt in the .ci/runs of commits 5cc04cd, fbcdcb7 and c2a91f3, 8.9%, 4.0% and 9.9% at tt,
ss and ff once the co-simulation's output delay was raised to 4 ps (commit 9d9a5e5), and 16.13%, 4.59% and
10.97% in the .ci/run of commit 0134028.

Until commit 97867ee the steps ran in two more runs a corner, twins of the settling run started in lock with
a 75 ps phase step or the 0.5% frequency step at reference 5, 18 references each. In the .ci/run of commit
0134028 they read 6.49 and 7.27% at tt, 10.31 and 11.23% at ss and 7.03 and 5.97% at ff, and took about 25
CPU-minutes each, 150 of that run's 592.

## Simulator settings

| setting | value | reason |
|---|---|---|
| method | trap | |
| matrix solver | KLU (`.option klu`) | 382 against 404 CPU-seconds with Sparse over the first 14 ns of the ff settling deck of the .ci/run of commit e2da85b, run side by side, with the same reference log and 6,113 time points in both |
| maximum step | 3 ps | 65 steps a DCO period; larger steps stop with the step collapsed, also with gear from an operating point (note: The settling run's step and integration method) |
| chgtol | 3e-16 C | the default, 1e-14 C, is a hundred times the charge on a 0.15 fF net |
| sampler output loads | 1 fF each | the logic's input pins and wires, as in the div bench; bare, these nets stopped both ff runs at the adc_bridge (note: Loop runs stop where a sampler output crosses the logic's threshold) |
| trtol | 7 (`set xtrtol=7`) | ngspice drops it to 1 with XSPICE devices; the block benches run at 7 (note: XSPICE devices tighten the loop decks' step control) |
| breakpoints | every 1 ps from 15 to 50 ps after each REF rising edge (a 0 V PWL source, Vpace) | a step that fails to converge while a dac_bridge output ramps is cut to nothing, and the flops' decision is where steps fail; both ff runs stopped there (Loop runs stop where a sampler output crosses the logic's threshold, The second stop) |
| start | every node at 0 V (`uic`) | the logic holds the DCO stopped and the divider in reset for the first nanosecond |
| d_cosim delay | 4 ps | longer than the maximum step, so d_cosim never cuts a step and drops the inputs it holds (note: A REF edge lost in the co-simulation) |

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
right after a placed word covers such a word (note: A word one edge off at tt at reference 21). The same
path lost a whole REF edge at tt, and the 4 ps d_cosim delay closes it (note: A REF edge lost in the
co-simulation).

## Every REF edge seen

A lost REF edge costs the logic a whole reference, and the reference log then shows nothing but a longer
gap between two lines. So every run counts REF's rising edges three ways: the crossings of vdd/2 on the
analog node v(ref), the rises of ngspice's event node after the input bridge (listed with `eprint` into
ref_events.txt), and the rises that the engine took (ref_edges.log, one line for each REF level it takes).
Each reference line also carries the engine's count (`edges`), which must equal the analog count at the
line's time. Edges within 50 ps of the end of a run are left out. The bench prints, for each run,

| figure | meaning |
|---|---|
| NAME_ref_edges_analog | rising crossings of v(ref) |
| NAME_ref_edges_events | rises of the event node |
| NAME_ref_edges_logic | rises in the engine |
| NAME_ref_lines_off | reference lines whose count differs from the analog count at their time |
| NAME_engine_reversals, NAME_engine_reversal_max_ps | time reversals reported by the Icarus shim, and the largest |
| NAME_engine_inputs_dropped | input changes that d_cosim refused as older than the engine's time |

and names the time of any analog edge with no engine edge within 20 ps. If any count differs, the settling
run's lock is not taken (`settle_locked = 0`) and it is not compared with the model, and loop.locked is 0. The reversals are printed and not judged: a reversal moves an input
by under 2 ps at most, which the counts would show if it ever lost an edge.

The tt settling run bounded to 30 references, on this tree before the d_cosim delay was raised, counted 31,
31 and 30 edges with the edge at 114.070 ns named, and tests/test_loop_bench.py keeps its records
(tests/cases/loop_lost_edge) as a case that must fail. With the 4 ps delay the same run counted 31 on every
side with no reversal, and the tt transistor run 11 (runs of the loop bench outside signoff, 37.7 and 18.0
CPU-minutes).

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

The step runs came with commit b756db1. In the .ci/run of commit 47a148f, on the same machine as that of
commit c2a91f3 but with twelve loop runs sharing its 8 cores with the flow, the div bench and the tests:

| run | corner | devices | references | time points | CPU (min) | CPU a device and point (us) | budget before the run (min) |
|---|---|---|---|---|---|---|---|
| settling | tt | 1,816 | 30 of 36 | 56,558 | 40.2 | 23.5 | 89.8 for all 36 |
| settling | ss | 1,816 | 35 of 36 | 62,749 | 42.6 | 22.4 | 89.8 for all 36 |
| settling | ff | 1,816 | 21 of 39 | 38,995 | 31.1 | 26.3 | 97.1 for all 39 |
| phase step | tt, ss, ff | 1,816 | 18 | 34,512 to 36,247 | 24.6, 23.6, 27.1 | 22.6 to 24.7 | 46.2 |
| frequency step | tt, ss, ff | 1,816 | 18 | 34,561 to 36,292 | 24.4, 23.7, 27.2 | 22.7 to 24.8 | 46.2 |
| transistor | tt, ss, ff | 2,267 | 10 | 16,633 to 17,678 | 17.0, 16.3, 20.2 | 25.9 to 30.2 | 28.9 |

The six step runs added about 150 CPU-minutes to a sign-off. They ran below the settling runs' priority, so on
a loaded machine they finished after them, and the loop benches' wall time was then set by the step runs.
Since commit 97867ee the settling run carries both steps and the step runs are gone (The two steps against
the model, above).

In the .ci/run of commit e431907, with one settling run and one transistor run a corner on the same 8-core
machine with nothing beside the sign-off:

| run | corner | devices | references | time points | CPU (min) | CPU a device and point (us) | budget before the run (min) |
|---|---|---|---|---|---|---|---|
| settling | tt | 1,816 | 45 of 48 | 78,661 | 64.9 | 27.2 | 118.9 for all 48 |
| settling | ss | 1,816 | 48, at its bound of 47 | 82,370 | 64.9 | 26.0 | 116.5 for all 47 |
| settling | ff | 1,816 | 55 of 57 | 99,062 | 82.4 | 27.5 | 140.7 for all 57 |
| transistor | tt, ss, ff | 2,267 | 10 | 16,617 to 17,672 | 21.4, 20.1, 25.6 | 32.0 to 38.3 | 28.9 |

The loop benches took 283 CPU-minutes against 339 for the settling, step and transistor runs of the .ci/run of
commit 0134028, and the ff settling run, 87 minutes of wall time from its start, was the longest job of the
sign-off. Under `make lock-typical` of commit 97867ee, beside the phase sweep's runs, the tt settling run took
52.3 CPU-minutes over the same 45 references (22.0 us a device and point).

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

In the .ci/run of commit e6a6952, the first with both runs started through the registers (twelve
references before the divider's release) and the transistor run at N = 25, on the same 8-core machine with a
`signoff sim` of the loop bench at tt beside it for its first 50 minutes:

| run | corner | devices | references | time points | CPU (min) | CPU a device and point (us) | budget before the run (min) |
|---|---|---|---|---|---|---|---|
| settling | tt | 1,816 | 58 of 66 | 100,041 | 68.4 | 22.6 | 162.5 for all 66 |
| settling | ss | 1,816 | 54 of 58 | 90,815 | 59.9 | 21.8 | 143.1 for all 58 |
| settling | ff | 1,816 | 54 of 66 | 95,987 | 71.6 | 24.6 | 162.5 for all 66 |
| transistor | tt, ss, ff | 2,267 | 30 | 45,596, 44,971, 48,398 | 44.1, 41.8, 55.2 | 25.6, 24.6, 30.2 | 78.5 |

The settling run is the longest job of a sign-off run, so the bench raises its own priority and that of its
ngspice runs where it may (nice -5), and so does the flow bench. In the .ci/run above the tt loop bench took
80 minutes from its start to its figures, the spec check 87 minutes and the fault reruns 10 more, of 98 in all. Its processes used
40,145 CPU-seconds (11.2 CPU-hours), so a machine with 2 cores can't run the sign-off within CI's two hours.
