# Loop logic

The loop logic (rtl/) runs on REF. Its top, `akeclk_top`, holds the register block, the calibration and
start-up controller and the loop core. The core (`akeclk_core`) reads the TDC word and the two sampled divider
words, turns them into the DCO phase in periods, takes the modulator's accumulated error out of it, and drives
the fine code through a proportional-integral filter. It also holds the MASH 1-1 that writes the divider's `p`,
the lock detector and the standby sequencer. The closed-loop benches on transistors drive the core directly
through rtl/akeclk_cosim.sv with the configuration as parameters.

| module | what it does |
|---|---|
| config_regs | the register map of the Registers and sequences document; refuses a write outside a field's range and flags it |
| calibrator | band search and fine-gain calibration from open-loop readings, as model/loop.py does them |
| gt_estimator | the g_T estimate by sign-data correlation (M = 31, K = 63) with the lag of R9 |
| startup | cold start, standby and wake, loss of lock and a calibration that can't succeed |
| offset_finder | the sampler's decision offset in TDC taps, from the calibration's own words |
| akeclk_core | the loop itself, with an open-loop measuring mode for the calibration |

While the calibration measures, the phase decode adds the DCO's drift over the last reference to its
prediction, because the open-loop DCO can be half a period a reference off and the step of P alone leaves
that out. In closed loop the drift term stays zero.

Each calibration reading takes the slope of the lock error over its first eight words and counts the divider's
cycles against the references for 64 references. The slope is used when it is under 0.6 period a reference and
the count agrees with it. Agreement means the count has moved at most three cycles, in the slope's direction,
because a near slope moves it by up to 2.1 cycles and an aliased one by at least 3.6 or the other way. Any
other count two cycles out ends the reading early and gives its sign, which is how the far readings of the band
search end. A reading whose words were not all placed ends broken.

The two gain readings must be near and placed, or the start ends in FAILED. The decode places a reading's
words only while the DCO drifts less than about half a period a reference, since the first word after the base
is predicted with no drift. So the readings are taken 16 fine codes apart and centred on the target as the kept
band's fine-32 reading places it. The centre moves one code for each 1/32 period a reference of that reading's
drift (delta / 256 in its slope word, limited to 20 codes). That is more than the largest fine step at any
corner, so the centre stops short of the target rather than passing it. Computed from the tt, ss and ff fits
at every 0.01 from 18 to 26, with the band an ideal search keeps, neither reading lies more than 0.27 period
a reference from the target. For example, at N = 25 on the ss fits band 4 runs 0.26 period a reference slow at
fine 32, so the readings go to fine 16 and 32, 0.13 fast and 0.26 slow.

After the two gain readings one more reading runs at the calibrated codes, so that the period estimate the
loop closes on is measured there and not at the slow reading's code, and on the reference that loads the
results the top passes them straight to the core.

## Timing

Everything runs on the REF falling edge except the sequencer, which runs on the rising edge so that the divider
is released just after a REF edge.

| event | edge | note |
|---|---|---|
| TDC word edge search | before the falling-edge capture | needs the word stable from REF + 0.7 ns; 1.3 ns of logic |
| TDC taps and div_r, div_f captured | REF falling edge n | |
| phase, cancellation, filter | falling edge n to falling edge n + 1 | one path of a whole reference |
| fine code and thermometer written | REF falling edge n + 1 | 1.5 references (6 ns) after REF rising edge n |
| p written | every REF falling edge | y[n] first shows in the word read at REF n + 2 |
| div_rst_n, dco_en, tdc_en | REF rising edge | |
| lock detector | falling edge n + 2 | on the phase registered at n + 1 |

A word read at REF edge `n` therefore changes the DCO 1.5 references after that edge. The loop model must use a
code latency of 1.5 (not 0.5), and the tracking Kp for 8 MHz falls to about 0.12 at that latency.

## Phase decode

The TDC word is cleaned by a three-tap majority, and the first two 1-to-0 and 0-to-1 transitions give the taps
of the last rising and falling edges and the like-pair spacings. Sixteen references that show a like pair make
one period estimate in 1/16 tap; a window of 16 references without one sets `no_pair`. In akeclk_top, with
DECODE at its reset value, the estimate follows the free-running DCO while idle as well, so the first band
search reading starts from the period of the band it reads. With a period preset written, or in the core
alone (`free_period` low), the preset is loaded while idle, so a run starts closed-loop at once. A restart of
the estimate (`restart_period`) drops the samples so far and makes the next estimate from four like pairs,
after which the sixteen-sample windows go on. The rising-edge tap scaled by 2^16/period gives the fraction
since the last rising edge in 1/64 period.

The whole periods come from the divider word. When the TDC puts a rising edge within a quarter period of the
sampler's decision time, the logic reads div_f, otherwise div_r (the sampler decides `sample_offset` taps after
the TDC's tap 0). A ROM built by rtl/gen_div_table.py from model/divider.py lists the offsets from the boundary
that show the sampled (c1, c2) with the new or the old count; they lie 2 or 4 edges apart. The logic keeps the
offset nearest its prediction, which is the last phase plus the step of P, so the count moves by at most one
from what was predicted, and flags `count_slip` when it moves. A word that can't be placed is flagged
(`count_miss`, and `word_error` when the TDC word itself is damaged) and the loop holds for that reference.
A word can't be placed when its count is neither this cycle's nor the last one's, or when its (c1, c2) fits
no offset within one edge of the prediction. The prediction then coasts on the step of P alone, so after a
few missed words in acquisition the next word can land one edge off it and raise `count_slip`.

After a divider restart the base is taken from the first word that can be placed at all. Its whole periods
come from the offset nearest the prediction anywhere in the ROM's window, not only within one edge, and the
base absorbs them. The prediction of that first word (1.5 periods less the fraction plus `restart_lag`) only
picks between candidates, so no restart lag has to be right for a corner or a frequency to lock. A word
that can't be placed (a damaged TDC word, or a count that fits neither cycle) never sets the base, and the
next word is tried the same way. The base word itself is not passed on.

The nearest candidate can be the wrong one when the prediction is off by two edges or more. A base two or four
periods off still places every later word whose (c1, c2) shows the same alias, and those words give the right
phase, because the base took the same whole periods out. A word whose candidates don't repeat the alias
lies two edges or more from its prediction and can't be placed. We don't wait for that to fix itself.
When two words in a row show offsets but none within one edge of the prediction, the second places a new
base from its nearest offset and raises `count_slip`. The phase then jumps by whole periods, and the filter
is not updated on that word. A lone far word still coasts as before, so a locked loop never rebases on one
stale or damaged word. An alias that repeats on every word is kept, because the decode can't tell it from the
true offset and the phase it gives is right anyway.

The search for the nearest offset feeds only the decode's own registers (the base, the phase and the anchor).
The phase sent to the loop filter is formed from the tracking choice alone, the predicted offset or one edge
either side. The filter takes a phase only on a word that sets no base, and on such a word the two choices
are the same, so the search stays off the path from the TDC word to the codes (note: Setup at the slow
corner on the paths to the codes).

In closed loop a placed word predicts the next one to a small part of a period, so a word that needs a move
right after a placed word is doubted: it is counted as a miss and coasts, and the next word, predicted from
the coasted phase, is allowed to move. A real jump of more than half a period costs one reference; a sampled
word one edge stale, as the tt settling run showed once (note: A word one edge off at tt at reference 21),
costs nothing. While the band search and gain readings run the DCO open loop (`track_drift`), moves are taken
at once, as before.

## Sampler offset

The sampler's decision time depends on the REF tree and the sampler's own delay, and in taps on the TDC step,
so no firmware can know it. The top measures it. When the DCO is high at the decision, the sampler's falling
edge word is taken one rising edge before its rising edge word, so the two differ; when it is low they are the
same word. The TDC word of the same reference places the last rising and falling edges, so every reference
says on which side of those edges the decision lies. `offset_finder` keeps an estimate of the offset modulo the
period and moves it one tap towards the nearer edge whenever the level it predicts is wrong. It runs while the
calibration's readings release the divider, and it needs the DCO's phase to move against REF, which an
open-loop reading always gives.

The offset follows the band search through its changes of period. After the last bit of the search the DCO
runs free for FIND_REFS (96) references at the searched band, and the finder's last window of 64 usable
references must show at most WRONG_LIMIT (16) wrong predictions. A sampler that tells nothing gets about half
wrong. A finder that misses that, or a reading near the target whose phase words can't be placed, ends the
calibration with failure cause 4. Words where the divider has run for less than two references, or whose TDC
word is damaged, are not used.

While the band search moves the period, the offset lags it, and with few like pairs (4 ps step at 18.3 on the
behavioural testbench) a band reading can end its 64 references with the count still near the target and no
phase slope. Such a reading now takes its sign from the count's drift over the window, where it used to count
as slow. In tb_top with DECODE at its reset value and the ff-like 4 ps step this is what moved the search from
band 40 to band 41.

The behavioural testbench (rtl/tb/tb_top.sv with `MEASURE_DECODE` set, so DECODE stays at its reset value)
was also run once by hand for each of its cases: cold, cold_n18.3_ff (4 ps step), cold_n25.3_ss (11 ps),
cold_n25.7_fine7, outside, notune, integer and lose. All passed their checks, the cold starts locking after 941
to 975 references. Of these only measure_n18.3_ff is in the tests, to keep their time down.

While it tracks, the estimate comes out folded to within half a period of tap 0. It sits about a tap later
than the offset the benches compute from the TDC offset and the sampler skew, because a DCO edge within the
sampler's late window (8 ps) is taken one edge later. That is where the sampler really decides, so the decode
uses the measured value. One reference after tracking ends, the folded value is latched as a signed tap count,
and the decode keeps it at any later period until a calibration tracks again. The estimate itself is only a
phase of the live period, so refolding it at another period reads a different offset (the -3 taps found at
N = 18.05, a 37.7-tap period at tt, read +9 at the 26.2-tap period of N = 26; note: The sampler offset kept
signed after the calibration). A reset clears the latch to 0. The latched offset can't be read back through
the register port.

The first word after a divider restart has no history. It is predicted from the restart: cycle 0 divides by
N_int from about `restart_lag` after REF, so the first word reads 1.5 - alpha + restart_lag periods, and the
prediction must be right to half a period. That word sets the whole-period base and is not passed to the
filter, so the loop never slews through the periods that the restart leaves.

## Cancellation and filter

P is the sum of y - alpha from the first word the modulator writes after a restart. It equals the modulator's
own c2 - e1 plus the dither word, so it is bounded and has zero mean. For the word read at REF n the filter sees

    e = theta - g_T * (P[n-2] - MA8(P)[n-2])          g_T = gt_code / 16

and the lock detector sees theta - g_T * P[n-2]. With cancellation off the filter sees theta alone.

The loop's correction g_T * (P - MA8(P)) is a register, loaded from the taps that the history is about to hold,
so the filter's multiply starts from a register. gt_code is taken on the edge that loads the taps, so a change
of it reaches the loop one reference later; cancel_en gates the register's output and acts at once.

The filter works in fine-code LSBs. Each gain is `(8 + m)/8 * 2^-s` DCO periods a reference per period of
error, with `s = 15` meaning zero, and `fine_gain / 8` converts periods a reference to fine LSBs. With
`fine_gain = 512` a gain code reads directly as fine codes per 1/64-period step, `(8 + m) / 2^(s+3)`, as the
loop model counts it. The integral has 16 fractional bits and is clamped to 0..64, and

    integral[n] = clamp(integral[n-1] - Ki * G * e, 0, 64)
    fine_code   = clamp(round(integral[n-1] - (Kp + Ki) * G * e), 0, 64)

There is no separate limit on e: the two clamps bound the response. `fine[i]` is set for `i < fine_code`, so
the thermometer has 65 states and `fine_rail` is raised at 0 and at 64. The first 32 updates after the loop
closes, at start or wake, use the acquisition gains.

Lock is eight references in a row within +-2 TDC steps of the fully cancelled error (the window is
`2 / period` periods, from the period estimate). Lock is dropped after four references in a row outside
+-8 steps, and `lock_lost` stays set until the loop reopens. A word that the decode can't place counts as a
reference outside both windows, so a loop that coasts on its prediction loses lock within four references. A
word that moves the decode's count of whole periods (`count_slip` in closed loop) drops lock at once, because
the output has then moved whole periods against REF even when the error that follows is small.

A lost or extra REF pulse leaves the divider's count one cycle off the decode's. Its words then show a count
that is neither this cycle's nor the last one's, or sit on the wrong side of the boundary, and can't be
placed. After three such words (STRAY_WORDS) the next one realigns the decode's count. A count that shows
neither cycle is taken up as the sampled one, and a count that shows one of them is read on the other side of
the boundary. The next word that can be placed sets a new base, and the three words after it must land where
predicted, or the count is read on the other side again. Each realignment raises `count_slip`. When the
boundary has moved beyond the offsets that the divider ROM lists (several pulses lost), no word can be
placed whichever cycle is counted, so after three slips with no lock between them the core restarts the
divider for one reference, as the sequencer releases it, while the loop holds its integral. The loop then
locks again by itself through RELOCK. model/loop.py counts misses and slips against lock the same way, and
takes up a count that is off after the same three words.

## Sequencer

| state | dco_en | tdc_en | div_rst_n | loop | entered |
|---|---|---|---|---|---|
| IDLE | 1 | 1 | 0 | open; presets loaded every reference | reset, or start low |
| RUN | 1 | 1 | 1 | closed | start high in IDLE, or after WAKE |
| STANDBY | 0 | 0 | 0 | codes, integral and period held | standby high, from any state |
| WAKE | 1 | 1 | 0 | held | standby low |

`start` is a level. The divider is released on the REF rising edge where RUN begins; the word read at that
edge shows the held divider and is skipped, the first word after it that can be placed sets the base, and
the filter updates from the word after that. Wake enables the DCO and TDC, releases the divider WAKE_REFS
references later (1 by default) and
closes the loop on the held integral with acquisition gains. The modulator and P are held clear while the
divider is held, and run from the first falling edge after its release.

Any closing of the loop, including the one that will follow a cold start's last frequency reading, must restart
the divider on a REF edge with the modulator and P cleared, so that the two-reference lag between y and the
phase holds from the first cycle.

A start that does not calibrate, with DECODE.period_preset at zero, would otherwise close the loop on a period
measured at whatever codes the DCO idled at (coarse 64 and fine 32 after reset). In tb_top's "preset" case on
the logic of commit 37bd2da, the estimate at the first closed-loop word read 671/16 taps against 517/16 at
the loaded codes, 30% off, for up to 16 references (Icarus, behavioural blocks). The start-up controller now
holds such a start in RESTART. It restarts the estimate for the first three references, while the CODES values
reach the DCO and the first word taken at them is captured. It then releases the divider on the first
estimate, made from four like pairs, or after 32 references if no pair comes. With a pair on every reference
the divider is released on the tenth REF rising edge after the START write, against the fourth before (six
references more), and the same tb_top run reads 526/16 taps at the first closed-loop word (1.7% from the
loaded codes' 517.2/16) and locks 156 references after the write. Starts that calibrate, wake and the core
alone are unchanged.

## Configuration

| input | bits | format | meaning |
|---|---|---|---|
| n_int | 5 | integer | integer part of the frequency word, 18 to 26 |
| frac | 24 | 2^-24 | fraction of the frequency word |
| dither_en | 1 | | shaped LSB dither of the modulator (LFSR x^23 + x^18 + 1, fixed seed 0x2A5C3E, DITHER_BITS bits a reference: 18 in akeclk_top, 14 by akeclk_core's default); active only for 2^DITHER_BITS <= frac <= 2^24 - 2^DITHER_BITS |
| coarse_preset | 7 | binary | coarse code, loaded while idle and held in run and standby |
| integral_preset | 13 | UQ7.6 fine LSBs | integral (and fine code) loaded while idle |
| period_preset | 11 | UQ7.4 taps | DCO period in TDC taps loaded while idle; in akeclk_top zero means measure |
| restart_lag | 6 | 1/64 period | divider restart lag for the first-word prediction |
| sample_offset | 6 | signed taps | sampler decision time after the TDC's tap 0 |
| kp_track_mantissa, _shift | 3, 4 | (8 + m)/8 * 2^-s | tracking Kp (about 0.12 at 1.5 references of latency) |
| ki_track_mantissa, _shift | 3, 4 | | tracking Ki = Kp/32 |
| kp_acquire_mantissa, _shift | 3, 4 | | acquisition Kp, about 1.5 Kp |
| ki_acquire_mantissa, _shift | 3, 4 | | acquisition Ki = Kp_acquire/16 |
| fine_gain | 12 | UQ9.3 | fine LSBs per DCO period a reference, 1/(K_fine T_ref) |
| gt_code | 5 | code/16 | g_T, nominally 16 |
| cancel_en | 1 | | subtract g_T (P - MA8 P) from the phase |
| start, standby | 1, 1 | level | |

## Status outputs

| output | meaning |
|---|---|
| locked, lock_lost | lock detector, see above |
| loop_closed | sequencer in RUN |
| fine_rail | fine code at 0 or 64 |
| no_pair | 16 references in a row without a like pair |
| word_error, count_slip, count_miss | sticky while the loop runs, cleared in IDLE |
| fine_code | fine code, 0..64 |
| theta | registered phase in 1/64 period, less the base |

## Co-simulation wrapper

`akeclk_cosim` (rtl/akeclk_cosim.sv, `timescale 1ps/1fs`) takes the configuration as parameters of the same
names in upper case (`iverilog -Pakeclk_cosim.N_INT=20 ...`) and gives ngspice one input list and one output
list. Inside, no port is wider than 32 bits, because the ivlng shim holds each port in one 32-bit word.

| list | order, MSB first |
|---|---|
| inputs (86) | ref rst_n start standby q71 .. q0 div_r4 .. div_r0 div_f4 .. div_f0 |
| outputs (83) | coarse6 .. coarse0 fine63 .. fine0 p3 .. p0 div_rst_n dco_en tdc_en locked loop_closed fine_rail lock_lost no_pair |

The d_cosim model needs `delay` set (it defaults to 1 ns, see the note "d_cosim with Icarus: output delay, clock x band and 32-bit ports"), and the
adc_bridge feeding REF needs `in_low = in_high` so that the clock never passes through x.
benches/logic_cosim.sp is the smoke deck.

## What the loop bench supplies

For a closed-loop run the bench compiles akeclk_cosim with the corner's configuration: `period_preset` from
the TDC step at the corner and the target frequency, `sample_offset` from the TDC's and the sampler's REF
delays (t0 plus the sampler's skew, over the step), `restart_lag` from the delay from REF to the divider's
reset synchroniser in DCO periods, `fine_gain` from the DCO's measured fine gain at the corner
(8 / (K_fine T_ref) with K_fine in DCO periods a reference per code, or 512 to use the model's gain codes
directly), the gains for the latency of 1.5 references, `coarse_preset` and `integral_preset` from the
operating point. It must hold `rst_n` low for a few REF periods, then raise `start`.

## Verification

| bench | what it checks |
|---|---|
| rtl/tb/tb_mash.sv | a hand-worked sequence for alpha = 1/4, the exact sum of y, the -1..+2 range, the 16-reference pattern of 5/8 and the dither that breaks it |
| rtl/tb/tb_noise_filter.sv | the correction and lock error against a known P sequence, the two-reference lag (a planted lag of one fails it) |
| rtl/tb/tb_loop_filter.sv | a known error step in both signs, the 32 acquisition updates, clamps, rails and presets |
| rtl/tb/tb_tdc_decode.sv | edge taps in both polarities, period average, the four-sample estimate after a restart, normalisation, bubbles, damaged words, the no-pair flag |
| rtl/tb/tb_lock_detect.sv | the eight-reference rule at the window edges, hysteresis, window scaling, missed words counted as outside the wide window and a slip dropping lock at once |
| rtl/tb/tb_phase_decode.sv | the words of an ss settling run: every word placed with the true divider words, and the three refusals and one slip that a dropped g0 gave (always using div_r fails it); the words of a tt settling run: the one stale word refused and the next placed with no move, and a move seen on two words in a row taken on the second (the decode before the doubt fails the three); the ss words from a first prediction one period and 1.75 periods off, with the first word refused, and with a first base two periods off, which a new base must correct (the decode that predicted its base from the restart lag alone fails the last three) |
| rtl/tb/tb_core_reset.sv | no unknown output from reset through run, standby and wake (a planted register without reset fails it) |
| rtl/tb/tb_core_loop.sv | closed loop around behavioural DCO, TDC, divider and sampler (edge for edge after model/divider.py) on the gain registers' reset values and akeclk_top's dither width, with the sampler deciding 50 ps after or 40 ps before the TDC's tap 0, and at the slow and fast corners' TDC steps |
| benches/logic_cosim.py | the wrapper in ngspice: reset values, presets, p pattern, standby and wake |
| rtl/tb/tb_config_regs.sv, tb_gt_estimator.sv, tb_startup.sv, tb_top.sv | each refused write, the estimator on known gains and a planted lag, the start-up sequences, cold starts of the top around behavioural blocks, and a start on CODES that must close on a period within 2% of the loaded codes' own |
| benches/logic_bench.py | akeclk_top under cocotb around the model's blocks at the tt fits (the Logic bench document) |

The closed-loop bench's figures come from behavioural blocks, not transistors. It runs on the reset values
of the gain registers (tracking 7/4 and 7/9, acquisition 7/3 and 7/6) and of the fine-gain word (512), with
the behavioural DCO's fine step set to the 3.9 MHz that word describes, and with akeclk_top's 18-bit dither.
The figures below are from its runs for the traces of commit a291e92 (`python3 tests/test_rtl_core_unchanged.py
--write`, Icarus):

| case | lock after start | phase rms, cancellation on / off (periods) | near f_ref/2 with it on | relock after 0.2% drift |
|---|---|---|---|---|
| 5.15625 GHz, 6 ps step, sampler 50 ps after tap 0 | 24 references | 0.0174 / 0.0294 | 22.1 dB lower | 31 references (124 ns) |
| the same, sampler 40 ps before tap 0 | 29 references | 0.0189 / 0.0295 | 22.5 dB lower | 29 references (116 ns) |
| N = 18.3, fast corner's 4 ps step | 46 references | 0.0168 / 0.0282 | 15.0 dB lower | 22 references (88 ns) |
| N = 26, slow corner's 11 ps step, undithered | 14 references | 0.0311 / 0.0311 | no modulator noise | 20 references (80 ns) |

The DCO starts 0.1% off its preset (0.2% below at N = 18.3). At N = 26 the fraction is zero, so the modulator
has no noise to cancel and the bench does not check cancellation there.

## Area and timing

Synthesised with yosys (Booth multipliers, Han-Carlson adders) onto the ASAP7 RVT slow-corner library with
no placement, the logic is about 1,970 um2, 15% of it flops. The path from the captured taps to the fine code
is the critical one: 4.79 ns against 3.94 ns before buffering and sizing, and the note "Decode-to-code path at the slow corner"
gives its state. The TDC word's edge search must fit between REF + 0.7 ns and the falling edge, and meets it
by 48 ps in the same synthesis. The routed figures come from the flow bench.
