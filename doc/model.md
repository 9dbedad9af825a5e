# Loop model

The loop model (model/loop.py) steps the whole PLL once a reference edge. It holds the DCO phase in DCO periods,
the divider's count, the MASH 1-1, the TDC and the logic's arithmetic as rtl/ builds it, and it takes the DCO's
period against its codes and the TDC's step from transistor runs at the corner (model/blocks.py). The bench
`model` prints the model's rows from it, and the loop bench compares its phase-step response with the logic's
own log. Every figure below named "model" comes from this code, with block parameters from the run stated
beside it.

## Equations

We count phase in DCO periods and write `e[n]` for the divider's count less the DCO phase at REF edge `n`, so a
positive error means the DCO lags. Between two edges the DCO runs `T_ref / T(c, f)` periods, with `T(c, f)` the
measured period at coarse code `c` and fine code `f`, and the divider adds `N_int + y[n-2]`:

    e[n] = e[n-1] + N_int + y[n-2] - T_ref / T(c, f)

The two-reference lag is the divider's: `p` is written on the REF falling edge `n` and latched at the cycle end
near REF `n+1`, so it sets the cycle that ends at REF `n+2`. The TDC's tap 0 samples the DCO at `t_REF - t0`,
with t0 signed as measured (about -11 ps at tt), and the model reads the newest rising edge on the line,
`floor(d / step)` taps with `d = frac * T - t0` taken into `[0, T)`. When an edge falls between REF and tap 0's
sample the line shows it, and the phase takes back its whole period as the logic's decode does. As in the
logic, sixteen like-pair samples make one period
estimate in 1/16 tap, the tap is scaled by the interpolated reciprocal `2^16 / period`, and the phase word `C`
is rounded to 1/64 period.

The modulator is a 24-bit MASH 1-1 with `y = c1 + c2 - c2[n-1]` in -1..+2. Its accumulated error
`P = sum(y - alpha)` equals `c2 - e1` (plus the dither word when dither is on), so it is bounded and starts at
zero with the modulator. The FIR-embedded cancellation (the FIR-embedded noise filtering brief, Section II,
equations 3 and 8) gives the loop filter

    x[n] = C[n] - g_T * (P[n-2] - MA8(P)[n-2]),        g_T = code / 16

with the correction rounded to 1/1024 period from P held to 2^-12, as the logic does. The lock detector sees
`C[n] - g_T * P[n-2]`.

The filter is proportional-integral on `x` in fine codes, written as the logic forms it:

    f[n] = clamp(round(I[n-1] - (Kp + Ki) * G * x[n]), 0, 64)
    I[n] = clamp(I[n-1] - Ki * G * x[n], 0, 64)

`Kp` and `Ki` are normalised gains (periods gained a reference per period of error), each `(8 + m)/8 * 2^-s`
with a 3-bit mantissa `m` and a shift `s` (15 turns a gain off), and `G = fine_gain / 8` converts them to fine
codes, with the 12-bit word `fine_gain = round(8 / K)` from the gain calibration (`K` in periods a reference per
fine code). The products keep the logic's 9 fractional bits for `Kp * G` and 16 for `Ki * G`. There is no limit
on `x` itself: the two clamps bound the response. The fine code has 65 states, 0 to 64 units switched in.

The new fine code reaches the DCO `code_latency` = 1.5 references after the REF edge of its word: the word is
captured on the falling edge after that edge, and the decode, cancellation and filter take one whole reference
to the next falling edge, where the codes are written (the Loop logic document, section Timing). the note "Model brought to the logic's timing"
gives what moved when the model left its earlier 0.5.

Lock is declared after eight words in a row within +-2 TDC steps of the lock error (the window is
`(2^16 / period + 16) >> 5` in 1/1024 period, about `2 / period in taps`), and dropped only after four words in
a row outside +-8 steps. The detector counts only words that updated the filter and is cleared whenever the
loop opens.

The g_T estimator follows equations 6 and 7 of the same brief, with a sign instead of the magnitude ratio:
`FCW_est` is the mean of `y` over the K + 1 = 64 references after the estimator starts, `q = y - FCW_est`, and
over the next M + 1 = 32 references

    g_T = sum((C[i] - C[i-1]) * sign(q[i-2])) / sum(|q[i-2]|)

which is resolved bit by bit into the 5-bit code. With the lag wrong by one reference the correlation turns
negative and the code falls to zero. When `sum(|q|)` is below 8 periods (N = 25 + 2^-20, or any integer word)
the ratio is 0/0: the code stays at 16, the window is flagged and the estimate is tried again. The logic's
estimator (rtl/gt_estimator.sv) uses the same windows, and the model takes their lengths from it.

## Sequences

Every closing of the loop goes through a divider restart, as in the logic. The modulator and P are cleared,
the divider is released on a REF edge, and the word read at that edge shows the held divider and is skipped.
The next word sets the whole-period base, `round(C)`, and is not passed on, so the loop only ever sees the
part of a phase error within half a period of a whole period. A wake error of 200 ps at 5.15625 GHz
(1.03 periods) leaves 0.03 periods to slew, and one of 100 ps (0.52 periods) leaves -0.48. The filter updates
from the word after the base, and the first 32 updates use the acquisition gains.

A cold start replays the logic's start-up reference for reference, with every count taken from one table in
model/loop.py (`LOGIC_COUNTS`, keyed by the module and parameter names of rtl/). tests/test_model_loop.py
reads those parameters from rtl/ and fails when the table differs, so a count changed in the logic must be
changed in the model too. The sequence, counted from the START write, is:

| step | references | from |
|---|---|---|
| start-up to the first reading | 1 | startup |
| each reading: divider held, then counting | 4, then up to 67 | calibrator HOLD_REFS, GRAY_START, WINDOW_REFS |
| coarse search at mid fine | 7 readings | calibrator |
| the last code and the next, read again, the nearer kept | 2 readings | calibrator |
| gain readings 16 fine codes apart, centred where the kept band's reading puts the target | 2 readings | calibrator GAIN_SPAN, GAIN_CENTRE_SHIFT, GAIN_CENTRE_LIMIT |
| division and integral preset | 24 | calibrator DIVIDE_STEPS |
| reading at the closing codes, which refills the period estimate | 1 reading | calibrator |
| restart to the divider's release | 4 | startup RESTART_REFS |
| acquisition gains, then the g_T estimate | 32 updates; estimate from 37 after the release, 64 + 32 words and 5 to resolve | loop_filter ACQUIRE_REFS, startup ACQUIRE_REFS, gt_estimator |

A reading ends early when the divider's cycle count runs two cycles from the reference count and does not
follow a near slope (under 0.6 period a reference), two references after the count has run out, as the logic
samples and registers it. A reading's word is the slope over eight words after the release and base words,
or over the words a far reading has. For example, at N = 20.625 on the tt fits the first three readings (coarse
64, 32 and 48) end after 11, 29 and 22 references, and the logic's after 12, 27 and 24, and every other reading
runs the whole 67. The slope is taken against the target word, as the logic's fully cancelled phase is, so the
model's words, which keep the modulator's whole steps, have the fraction's drift added back.

Every reading also gets the calibrator's verdict. It is near when its count stayed with the target, every word
of its slope was placed and the slope is under 0.6 period a reference. The logic's decode predicts the first
word after the base with no drift, so the model counts the words as placed only while the DCO drifts less than
half a period a reference (`PLACE_LIMIT`), and a reading past that whose count stayed with the target is
broken. The last code and the next are kept as the logic keeps them: the first if it is near and the second
is not near or no nearer, otherwise the second if it is near. The start ends flagged, with the loop open and the
DCO at mid fine, when neither band is near, when either gain reading is not near, when the two readings differ
by less than 512 in the logic's slope word (1/16 period a reference), or when the preset integral falls off the
fine bank. The gain readings' fine codes come from the kept band's reading by the logic's own rounding and
limit (`gain_codes`), so the model ends a start at a gain reading by the logic's rule. Over the start sweep of
the Logic bench document the model and the logic locked at the same 483 starts, and neither failed one.

The locked pin is seen three references after the REF edge of the word that decides the lock, so the model
counts cold lock and relock to that edge. Cold lock is the later of the pin and the end of the g_T estimate,
because the specification's cold lock includes the estimate. The model does not replay the start-up's retry
after 512 references without lock, nor the estimator's retries after a window with too little modulator
activity beyond the first.

Standby holds every code, the integral, the period estimate, g_T and the gains. Wake counts from the REF edge
that ends standby: the divider is released on the next edge (the logic's `WAKE_REFS` = 1), the base word
follows on the edge after, and the loop closes on the held integral with acquisition gains.

| gain | normalised | mantissa/shift |
|---|---|---|
| tracking Kp | 0.1186 (8 MHz at 1.5 references of latency) | 7/4 (0.1172) |
| tracking Ki | Kp/32 | 7/9 (0.00366) |
| acquisition Kp | 2 Kp | 7/3 (0.234) |
| acquisition Ki | acquisition Kp/8 | 7/6 (0.0293) |

The tracking pair gives 7.9 MHz, 1.6 dB of peaking and 62 degrees of phase margin at 1.5 references. The
acquisition pair has 36 degrees and 4.5 dB, which is acceptable for 32 updates. The planned pair of 1.5 times
the tracking Kp with Ki at a sixteenth of it (mantissa/shift 4/3 and 4/7 in the loop bench) relocks too slowly
at N = 26, where the drift of 0.2% must be taken up by the integral through a 5.7 MHz fine step: 344 ns at tt
against 164 ns (notes: Acquisition gains too weak for relock; Model brought to the logic's timing).

## Figures of the bench

| figure | what it is |
|---|---|
| relock_ns | worst relock over N = 18 + 2^-10, 20.625, 25.3, 25.9 and 26, +-0.2% drift and 50 seeds, from the band the search chose and from any neighbour whose centre lies within 0.6 of a coarse step of the target; the wake error is +-200 ps and +-0.49 periods, the largest remainder the base can leave from an error within +-200 ps; time from the REF edge that ends standby to the edge on which the locked pin is seen, for the lock the detector then holds for 32 references |
| cold_lock_us | worst over those words and 5 seeds, from the START write to the later of the locked pin and the g_T estimate |
| cancellation_db | DCO phase noise in 112.5 to 125 MHz of the reference-sampled phase (f_ref/2 less f_ref/20 up to f_ref/2), cancellation off over on, at N = 20.625 after g_T trim, modulator dithered; each level is the mean band power over 128 cold starts of 4096 references |
| cancellation_headroom_db | the same band with cancellation off over runs that subtract all of g_T P, from the same starts; the bench fails below 15 dB |
| bandwidth_mhz | -3 dB point of the reference-to-output phase transfer, from the calibrated gain words and the DCO gain at the locked code |
| jitter_*_ps | terms integrated from 100 kHz to 100 MHz at 5.15625 GHz in the reset configuration: modulator residue, TDC and phase-word quantization, fine-code quantization, and the DCO's own noise when its data exist |
| jitter_ps | root sum of the terms, printed only with the DCO term |

The bench also prints, on its standard error, the slowest cold start with its pin and estimate references,
the worst relock with the time to its deciding word beside the time to the pin (the pin comes 12 ns later),
the worst relock at each word, and for the cancellation the g_T codes of its starts, the range of one start's
headroom alone and the CPU it took.

## Noise configuration

Every row of the bench, and cancellation and the jitter terms above all, is measured in the configuration the
logic resets to, which is the one the datasheet gives: the modulator's dither on at akeclk_top's width of 18
bits, cancellation on, and g_T from the estimator. `model.loop.Settings()` is that configuration, and
`model.loop.DITHER_BITS` is the model's one copy of the width. tests/test_model_reset.py reads the reset values
of dither_en, cancel_en, estimate_gt and gt_code in rtl/config_regs.sv and DITHER_BITS in rtl/akeclk_top.sv,
and fails when the model's defaults or tb_core_loop's width differ from them. As in rtl/mash.sv, the dither is
off for a fraction within 2^-6 of an integer (N = 26.0, for example), because it would carry the first stage
outside 0..1 there.

The dither is the logic's own: a first-order shaped word (1/64 period at 18 bits) from its LFSR (x^23 + x^18 +
1, seed 0x2A5C3E, reseeded at each divider restart). model/loop.py's Modulator replays that LFSR, and
tests/test_model_loop.py runs rtl/mash.sv in Icarus and checks its outputs against the model's word for word
over 600 references, with dither and without. Without it, 5/8 from reset repeats every 16 references and puts
nothing at f_ref/2, so the cancellation row could not be read at all. The band stops short of 7 f_ref/16, where
that pattern has a tone. With the cancellation lag wrong by one or two references the figure falls below 12 dB
(tests/test_model_figures.py).

The floor that the headroom is taken against is the fine code's own quantization, and it is made of lines.
The divider's edge still moves with P when g_T P is subtracted in full, so the TDC's taps quantize the
modulator's pattern, and the loop hands the lines of that error to the fine code, which toggles between two
codes. Where the loop locks against the tap grid decides which lines appear. The floor of one start lies
anywhere in about 5 dB at ff and 8 dB at ss, but it stays put along a record, so a longer record would not help.
Each of the three levels is therefore the mean band power over 128 cold starts of 4096 references, whose seeds
move the DCO's start phase, the restart phase and the dither's place in its LFSR sequence. At ss, the widest
case, separate sets of 32 starts on one run's blocks read headrooms from 14.7 to 15.9 dB, and sets of 128 read
15.3 and 15.6 dB (note: Cancellation floor set by one start).

The floor also holds the cancellation down. With cancellation on the band sits only 0.8 to 1.6 dB above the
floor at ss and ff (model, 32 starts), so the figure is close to off over floor. The floor adds to the
modulator's residue, so the cancellation of the modulator's own noise is at least the figure.

The dither costs jitter. At tt the residue term is 1.31 ps undithered and 2.43 ps at 18 bits, because the
dither turns the four lines of 5/8 beyond the loop's bandwidth into noise that reaches into it. The width
itself matters much less, as benches/dither_width.py shows. It measures the blocks once at the corner and then
runs the cancellation figure and the jitter terms at each width (model, block parameters from transistors, on
the netlists of the model bench runs of commit 2148c0d; 223 CPU-seconds at tt and 206 at ss):

| dither bits | cancellation tt / ss (dB) | headroom tt / ss (dB) | residue tt / ss (ps) | terms summed tt / ss (ps) |
|---|---|---|---|---|
| 16 | 12.3 / 10.4 | 16.0 / 12.3 | 2.38 / 2.44 | 3.11 / 3.42 |
| 17 | 14.0 / 12.5 | 17.5 / 15.0 | 2.43 / 2.49 | 3.14 / 3.45 |
| 18 | 15.2 / 12.8 | 19.9 / 15.8 | 2.43 / 2.50 | 3.15 / 3.46 |
| 19 | 16.4 / 17.4 | 28.3 / 24.7 | 2.41 / 2.46 | 3.13 / 3.43 |
| 20 | 18.5 / 17.7 | 25.4 / 21.8 | 2.70 / 2.75 | 3.35 / 3.65 |

These figures come from one start of 8192 references each, as the bench measured then. The sum leaves out
the DCO's own noise. Below 18 bits the headroom at ss falls under the bench's 15 dB. The
relock decided between the rest. After the restart the LFSR starts from its seed every time, so every relock
at a word sees the same first dither words, and at 19 and 20 bits those words hold the lock error near the
+-2 step window's edge for tens of references. The model bench printed a relock of 388 ns at tt with 19 bits
and 400 ns at ff with 20 bits (both at N = 20.625), against the 300 ns row. On the frozen fits
(tests/cases/logic_fits_tt.toml and logic_fits_ff.toml) the worst relock at N = 20.625 over the bench's
cases was:

| dither bits | tt (references) | ff (references) |
|---|---|---|
| none | 40 | 48 |
| 17 | 40 | not run |
| 18 | 37 | 40 |
| 19 | 95 | not run |
| 20 | 45 | 107 |

We chose 18 bits (note: Dither width and relock). It holds every row of the bench at tt, ss and ff and gives
the lowest residue of the widths that do, but its margins at ss are small: cancellation 12.8 dB against 12 and
headroom 15.8 dB against the bench's 15. At ss the model's terms sum to 3.46 ps, which leaves 3.5 ps rms for
the DCO's own noise within the 5 ps row.

Jitter terms are computed from the linear loop: each source's spectrum is taken through the reference or error
transfer and the DCO's continuous phase is the straight line between reference samples (a factor `sinc^4`).
TDC and fine-code quantization are taken as white. These are estimates from the model, not random jitter from
a transistor run.

## Results

These are model figures with block parameters from transistors, in the reset configuration (dither on at 18
bits, cancellation on, g_T from the estimator). Each column is a run of `signoff sim signoff/akeclk.toml model
--corner C` on this tree, which fitted cells/dco.sp (model/dco_fit.py) and measured cells/tdc.sp at the
corner on the schematic netlists. The three ran side by side on a loaded machine.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| tdc_step_ps | 5.88 | 8.58 | 4.23 | |
| fine_gain_word | 551 | 462 | 618 | |
| bandwidth_mhz | 8.01 | 7.98 | 8.02 | 6 to 10 |
| relock_ns (to the locked pin) | 188 | 156 | 284 | 300 (stretch 200) |
| worst relock word | 25.3 | 20.625 | 25.3 | |
| cold_lock_us | 3.98 | 3.72 | 4.11 | 10 |
| cancellation_db | 15.2 | 14.8 | 16.2 | 12 |
| cancellation_headroom_db | 19.1 | 15.2 | 17.4 | 15 (bench) |
| headroom of one start alone (dB) | 16.2 to 22.2 | 11.3 to 20.9 | 15.2 to 20.8 | |
| jitter_residue_ps | 2.51 | 2.50 | 2.51 | |
| jitter_tdc_ps | 0.58 | 0.80 | 0.46 | |
| jitter_fine_ps | 1.89 | 2.25 | 1.69 | |
| jitter_ps | not given | not given | not given | 5 at ss (stretch 4) |
| bench CPU (minutes), of it the cancellation (s) | 6.2, 54 | 5.9, 53 | 6.5, 50 | budget 2.5 (Continuous integration document) |

The worst relock at each word over both drift signs, to the locked pin, in ns (the deciding word comes 12 ns
earlier):

| N | tt | ss | ff |
|---|---|---|---|
| 18 + 2^-10 | 136 | 128 | 196 |
| 20.625 | 160 | 156 | 160 |
| 25.3 | 188 | 156 | 284 |
| 25.9 | 148 | 144 | 272 |
| 26 | 136 | 124 | 156 |

At ff the relock row keeps 16 ns at N = 25.3, and near an integer word its figure is a slow limit cycle of the
fine code. At N = 18 + 2^-10 the modulator hardly moves and the dither is off there, as the logic's modulator
turns it off, so nothing dithers the fine code, which settles between two codes while the cancelled error
wanders outside the +-2 step window, finer at ff. On an earlier tree a TDC fit 0.03 fs longer moved that word
from 196 to 364 ns (note: Relock at ff misses near an integer word). Both are listed in signoff/pending.

The slowest cold start reaches the locked pin at reference 886 at tt, 820 at ss and 928 at ff, and the g_T
estimate ends about 105 references after the pin, which sets cold_lock_us. The start counts the calibrator's
free run at the searched band (FIND_REFS, 96 references), in which the logic finds the sampler offset. The
logic bench's cold starts on this tree lie within 5% of the model's for the same word and blocks, except
start_tt_25.95 at -6.9% and start_ff_25.95 at -5.0%, which are listed (the Logic bench document, Results).
Its wake case relocked in 152 ns against the model's 72 to 152 ns for the same word and drift over its wake
errors and seeds.

![Phase noise by source](img/phase_noise.png)

The plot is the tt run's phase_noise.csv (benches/model_plot.py): each source the model has, taken through
the loop, at 5.15625 GHz. With the dither the residue is a broad floor with lines at multiples of f_ref/32
(7.8 MHz) on top. The DCO's own noise is missing from it.

## Planted fault

The fault check plants one circuit slip under the model rows (tests/faults/dco_fine_polarity.patch): the
source and drain of each of the 64 fine varactors of the DCO are tied to the fine code line instead of its
inverted copy, so a set bit no longer forms the channel and the fine bank barely tunes. The gain calibration
reads a fine step far too small or of the wrong sign, and the start ends as the logic ends a calibration that
can't succeed: flagged, the DCO at the searched band and mid fine code, the loop open. No lock comes, so the
bench prints the start's length, 3,000 references (12 us), as the cold lock, a lower bound past the 10 us
limit, and leaves the rows that need a locked loop unprinted. In `signoff sim signoff/akeclk.toml model
--corner C` runs on patched copies of the tree, every one of the 15 starts (three words, five seeds) ended
flagged at each corner:

| corner | cold_lock_us, clean / fault | the calibration's reading of the fine step on the first start |
|---|---|---|
| tt | 1.096 / 12 (lower bound) | 1.4e-4 of the period a code, a fine-gain word of 57,344 |
| ss | 1.096 / 12 (lower bound) | -7.0e-5, "the fine bank does not tune" |
| ff | 1.096 / 12 (lower bound) | 3.5e-5, a fine-gain word of 229,376 |

The clean figures are from the model bench of the .ci/run of commit c2a91f3. The fault check of the .ci/run
of commit 446fde9 caught the slip by cold_lock at all three corners (12 us each). Before this slip the planted
fault drew the fine varactors as slvt; the calibration took up the larger step at tt and ss, and only ff's
relock (332 ns) caught it (note: Planted model fault: a fine bank at a third of its fins was not caught).

## Theta for the loop bench

The loop bench's settling run logs the logic's `theta` once a reference, and the model gives the same trace
from the same configuration:

    model.loop.theta_response(blocks, config, step_s, step_ref, refs, release_ref=1, start_phase=0.0,
                              seed=0, settings=None) -> numpy array of refs values in DCO periods

`blocks` is a `model.blocks.Blocks` at the corner (`Blocks.from_fit(dco, tdc_step, tdc_offset)` from the fits
the bench already has). `config` is a `LogicConfig`, or the bench's own dictionary of port values
(`n_int`, `frac`, `coarse`, `integral`, `period`, `kp_track_m` ... `ki_acq_s`, `fine_gain`, `gt_code`, `cancel`,
`dither`, as Verilog literals or integers). Every REF edge from `step_ref` on comes `step_s` seconds later. Row `k`
is what the log line 300 ps after REF edge `k` reads: theta of the word read at edge `k - 2`, positive when the
DCO lags, and 0 until the base is set. With the divider released on edge `release_ref`, row `release_ref + 3`
holds the base word's remainder, which the bench should pass as `start_phase` from its own log so that both
start from the same phase. The result goes straight into `model.measure.step_response_error_pct(model, logic)`.

For example, with the bench's start (release on edge 1), a 60 ps step at edge 4 and N = 20.625:

    config = LogicConfig.from_ports(settings)
    model = theta_response(Blocks.from_fit(dco, tdc_step, tdc_offset), config, 60e-12, 4, len(rows),
                           start_phase=rows[4].theta)

A REF edge 60 ps late at 5.15625 GHz is a step of -0.309 periods, first seen in row 6. tests/test_model_theta.py
checks the function against a proportional loop worked by hand and against akeclk_core itself in Icarus, around
the behavioural blocks of rtl/tb: the model's theta follows the logic's within 3% at N = 20.625 and 6 to 8% at
N = 20 (TDC quantization), and one row early or late, or the wrong sign, is 17% or more off.

`model.loop.logic_response(...)` takes the same arguments and returns the rows of the log, `theta`, the lock
detector's `error` and its `locked` flag, so the bench can size its settling run from the reference at which the
model declares lock (the Closed loop document). Its `shifts` argument ({edge: seconds}) delays every REF edge from
each key on, on top of the step. The step runs use it to take out the settling run's remainder at reference 3 and
to step REF's frequency, as one shift of 0.5% of a reference period at every edge from reference 5.

`model.loop.step_response(blocks, settings, word, preset, refs, step, size, step_at)` runs the same loop from a
`Preset` (coarse code, integral, gains, g_T code, phase at the base word and drift) with the release at
reference 0, and returns per reference the normalised word, the filter input, the lock error, the fine code,
the integral and the lock flag. A phase step adds `size` periods to the error at `step_at`, and a frequency step
scales the DCO frequency by `1 + size`.
