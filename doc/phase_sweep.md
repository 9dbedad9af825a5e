# Phase sweep

The whole-period count and the fraction of the phase word are decided by different flops: the count by the
sampler's retiming flops (CKR_r on the DCO's rising edges, CKR_f on its falling edges) and the fraction by the
TDC's sense-amplifier flops. When a DCO edge falls between the two decision points the count can be one period
off. The decode answers this (Architecture, Phase detection): for each reference it takes the sample whose
launching edge the TDC word places at least a quarter period from the sampler's decision time, then keeps the
count, or the count plus or minus one, that lies nearest its prediction. The phase_sweep bench checks that
answer on transistors (Design review, R1). REF is stepped against a free-running DCO over two whole
periods in 2 ps steps, the TDC, sampler and divider make their words as transistors, and the logic's own
tdc_decode and phase_decode turn them into phase words. A count one period off would show as a jump of a whole
period, about 26 TDC steps at tt, so the bound of one step separates it clearly from the words' quantization.

## How the sweep is made

The DCO runs at 6.5 GHz, the top of the range, because there the quarter period is shortest (38 ps) and the
decode has the least room. The decode needs exactly one divider cycle a reference, so the divider counts 18,
the smallest N_int the logic takes, and REF runs at 361 MHz instead of 250 MHz to save a third of the sampler
run. REF is placed 18 DCO periods plus 1.998 ps after the one before (a DCO period over 77), so it walks
across every DCO edge twice and across the divider's boundary once. The sampler and divider run has 157 REF
edges. The first releases the divider, the second gives the word that sets the decode's base, and the
decoded words cover 2.01 periods.

We split the transistors into two kinds of run to keep the CPU down.

| run | transistors | REF | what it gives |
|---|---|---|---|
| sampler | sampler, divider, output buffer (320 devices) | 157 edges, half duty, 18 DCO periods + 2 ps apart | div_r and div_f of every reference, the true REF positions |
| tdc0, tdc1 | TDC, output buffer (1706 devices) | 39 and 38 edges, 0.3 ns high, 6 to 8 DCO periods + 2 ps apart | the TDC word at each of the 77 positions of one period |

The TDC word depends only on where REF falls against the DCO's edges, so one period of TDC words serves both
periods of the sweep. Word k of the sampler run is joined to TDC position k mod 77. The TDC runs use the tdc
bench's short REF cycle (REF high 0.3 ns, then low just long enough for the parked lines to restart and
fill): 7 DCO periods at tt, 8 at ss and 6 at ff. The bench fails if an edge in a word could have entered the
line before the restart.

Both kinds of run drive the DCO node from a 4-fin inverter (the DCO's output buffer) and REF from a 2-fin
inverter, each gate driven by a source with 20 ps edges, from the same source timing. The DCO node also carries
the output buffer into 20 fF, every q carries 0.56 fF and every div_r and div_f pin 1 fF. Each run carries the
block that it leaves out as a capacitor on REF and the DCO node, its switched input capacitance from the TDC and
divider documents' results (TDC 0.50 and 0.25 fF at tt, sampler and divider 0.11 and 0.33 fF). The divider's
p pins are held at N = 18 and its restart comes 2 ps after the first REF source edge, both from inverters.

What the split loses:
- The TDC and the sampler never share REF or the DCO node, so their pins see each other's load only as a
  capacitor. The two runs place REF 0.8 to 1.0 ps apart against the DCO at the same position (figure
  split_position_ps). That is a skew of 1 ps between the two blocks' decision points, against the 38 ps that
  the quarter-period rule leaves, and the bench fails past one REF step.
- The TDC words of the second period repeat those of the first. In a noiseless transient the two would
  differ only by the solver's own time points.
- The TDC runs at a REF cycle of about 1 ns rather than 4 ns. The lines park while REF is high and restart
  every cycle, so each word is made afresh, as in the tdc bench.

The sampler and divider run takes the div bench's time step (40 steps a DCO period) and its shunt. Its charge
tolerance is the loop decks' 3e-16 C at tt and ss and the div bench's 1e-17 C at ff, where 3e-16 stopped the
run on its first DCO edge. The TDC runs take the loop decks' 3 ps step, with a time point every
picosecond while the flops decide after each REF edge, and start from the cell's rest state.

## Decode

The words go through akeclk_core and offset_finder in Icarus, one REF cycle of 4 ns a recorded word, with
DECODE at its reset value. Nothing fitted from the TDC runs reaches the logic. The logic starts as a start
from FREQUENCY and START does, in three passes over the words:

1. Idle for 32 references on the TDC words, so that the period estimate follows the free-running DCO
   (`free_period`, as akeclk_top sets it with period_preset at 0).
2. The calibration's free run: `measure` releases the divider on the first word and the finder tracks every
   word of the sweep, after a clear, as in the calibration's search for the offset. The calibration would
   stop with failure cause 4 if the finder's last window of 64 references held more than 16 wrong
   predictions, and so does the bench.
3. The start: the divider is released on the first word again, and the decode places the words with the
   finder's offset, the period the logic has measured and restart_lag at its reset value.

| setting | value |
|---|---|
| n_int, frac, dither_en | 18, 0, 0 |
| period_preset | 0 (measured by the logic, `free_period` high) |
| sample_offset | the offset_finder's estimate after pass 2 |
| restart_lag | 38, its reset value |
| gains, fine_gain, g_T | the registers' reset values (no DCO follows them here) |

We take the finder's offset because a start from reset calibrates: CONTROL.calibrate is set at reset, and
the calibration's free run at the searched band is where the product finds its offset. A start with
calibrate clear right after reset keeps offset 0 instead, so the bench also decodes the words once at tap 0
and prints that result beside the main one. The dither is off because the divider in the sampler run counts
a fixed N = 18, and the modulator turns it off at frac 0 in any case.

The bench still fits the TDC's step and t0 from the TDC runs, for the figure and for comparison, and prints
the offset that the fit and the loop decks' 10 ps sampler skew would give (fit_offset_taps) and the period
in taps (fit_period_taps) beside the logic's.

## The figure

For each decoded reference the bench takes the REF crossing at its node, less 18 DCO periods per reference
measured at the DCO node, as the true position. The decoded position is the phase word times a DCO period
over 64, with its sign turned, since the word falls as REF moves later. jump_steps is the largest change of
the decoded position from one reference to the next less the true change, in TDC steps at the corner.

The word has two quantizers, the TDC's tap and the 1/64 period of the phase word (2.4 ps here). When REF moves
2 ps and the tap moves by one, the word can move by up to ceil(64 s / T) sixty-fourths, so the largest jump
with every count right is about 0.88 steps at tt and ss and 0.67 steps at ff. A count one period off reads
about T/s, 26 steps at tt, 18 at ss and 36 at ff.

The period estimate adds a third move. With `free_period` the logic keeps averaging while the loop is closed,
and each new 16-sample estimate rescales the fraction. As REF walks across the DCO, the like-pair spacings in
a window of 16 references change (35 or 36 taps at ff), so the estimate steps by a few sixteenths of a tap
and a word can move by 1/64 period (2.4 ps) with its tap unchanged. Where that move falls against REF's 2 ps
step, the jump reads 4.4 ps. That is more than one ff step (4.3 ps), so at ff the bound can be missed with
every count right.

The bench also prints, for every decoded reference, whether the decode could place the word (misses, and
unplaced_after_base for those after the word that set the base), whether it moved the count from its
prediction or placed a new base (slips), references more than half a period off the rest (period_errors),
and words that changed after REF + 0.7 ns (unstable_words). It then decodes the same words again with the
sampler's decision placed one tap earlier or later at a time, and prints how many taps it may move either
way with every word after the base placed, no slip and no jump of half a period (offset_margin_earlier_taps,
offset_margin_later_taps). The margin's bound is half a period rather than one step, since a count one off
reads a whole period and the period estimate alone can move a word past one step at ff. The decode at tap 0
is printed as offset_zero_jump_steps, offset_zero_slips and offset_zero_unplaced_after_base.

The bench fails on an unstable word, on a finder whose last window the calibration would refuse, and on any
slip or unplaced word after the base. The jump itself is the sweep's row.

## Results

### With DECODE at its reset value

Each row below is one run of `signoff sim sweeps/phase_sweep.toml BENCH --corner C -j 1 --out
build/phase_sweep/BENCH-C` in a fresh clone of commit 97867ee,
with three ngspice runs a corner at a time and at most eight ngspice processes on the
machine's eight cores. TDC, sampler and divider are transistors (the schematics) at 6.5 GHz, and the words
are decoded by akeclk_core in Icarus with DECODE at its reset value: the period measured by the logic, the
sampler offset from its own finder over the same words, restart lag 38/64.

| corner | jump (steps) | jump at reference | base word | unplaced after base | slips | TDC step, t0 (ps) | finder offset (taps) | fit offset (taps) | finder wrong of 64 | period (taps), at start and over the decode | fit period (taps) | offset margin earlier / later (taps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.893 | 85 | 1 | 0 | 0 | 5.93, -11.3 | -3 | -0.21 | 2 | 26.00, 26.00 to 26.00 | 25.97 | 5 / 7 | 44.0 |
| ss | 0.884 | 39 | 1 | 0 | 0 | 8.65, -13.9 | -2 | -0.45 | 2 | 17.81, 17.75 to 17.88 | 17.79 | 4 / 3 | 47.6 |
| ff | 0.669 | 40 | 1 | 0 | 0 | 4.30, -9.8 | -3 | +0.05 | 4 | 35.81, 35.75 to 35.88 | 35.79 | 8 / 8 | 64.1 |
| tt, mismatch seed 1 | 0.891 | 85 | 1 | 0 | 0 | 5.94, -11.9 | -2 | -0.32 | 4 | 26.06, 25.88 to 26.06 | 25.92 | 6 / 5 | 51.8 |
| ff, mismatch seed 1 | 0.671 | 40 | 1 | 0 | 0 | 4.30, -10.1 | -3 | -0.03 | 4 | 35.75, 35.69 to 35.81 | 35.77 | 8 / 8 | 74.9 |

Every corner places every word from the first decoded reference on, with no miss, no slip, no period error
and no unstable word, and meets the bound of one TDC step. The largest jump is the quantization described
above. At ff the period estimate's refresh, which put the ideal-block words 0.024 steps over the bound
(below), did not land against REF's step on the transistor words. The decode at tap 0, where a start with
calibrate clear leaves the offset, gives the same largest jump at every corner with every word placed
(offset_zero_jump_steps, offset_zero_unplaced_after_base).

The bench's testbench, with the RTL of commit 73fea6e, was also run in Icarus on the words from ideal blocks
that tests/test_phase_sweep.py generates: REF swept as on transistors, a TDC of each corner's
step and t0 from the earlier transistor runs, and the divider model sampled 10 ps after REF with its 8 ps late
window. These figures are the logic's alone.

| corner | jump (steps) | base word | unplaced after base | slips | finder offset (taps) | fit offset (taps) | finder wrong of 64 | period (taps), at start and over the decode | fit period (taps) | offset margin earlier / later (taps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (5.93 ps, -11.3 ps) | 0.879 | 1 | 0 | 0 | 0 | -0.22 | 2 | 26.00, 25.88 to 26.00 | 25.94 | 5 / 6 |
| ss (8.65 ps, -16.8 ps) | 0.881 | 1 | 0 | 0 | -1 | -0.79 | 4 | 17.81, 17.75 to 17.81 | 17.79 | 4 / 4 |
| ff (4.30 ps, -11.0 ps) | 1.024 (fails) | 1 | 0 | 0 | 0 | -0.23 | 2 | 35.81, 35.69 to 35.88 | 35.78 | 8 / 9 |

Every word is placed from the first decoded reference on, with no slip, and the finder lands within a tap of
the fit's offset. The decode at tap 0, where a start with calibrate clear leaves the offset, also places
every word, with the same largest jump. At ff the jump misses the bound by 0.024 steps with every count
right. It lands on reference 98, where the tap stays at 26 and a new period estimate moves the word by a
sixty-fourth against REF's step (note "Phase sweep: the period estimate's refresh at ff"). With the estimate held from the start, the same ff words read
0.65 steps. With the RTL from before the decode's new base, such words with DECODE at reset place no word at
any of the three corners, which is the failure of the transistor sweep at ff (design review X2).

### With the decode's settings from the TDC fit

These runs used the decode before its new base, driven with period_preset, sample_offset and restart_lag
computed from the corner's TDC fit by the loop bench's rule, and are kept for comparison. All figures are from
transistors (the schematics) at 6.5 GHz.

| corner | jump (steps) | references | misses | slips | period errors | TDC step (ps) | sample offset (taps) | offset margin earlier / later (taps) | split (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.893 | 156 | 0 | 0 | 0 | 5.93 | 26 | 8 / 4 | 0.88 | 46.6 |
| ss | 0.884 | 156 | 0 | 0 | 0 | 8.65 | 17 | 5 / 3 | 0.97 | 46.8 |
| ff | 35.1 (fails) | 156 | 156 | 0 | 79 | 4.30 | 0 | 0 / 0 | 0.79 | 62.8 |
| ss, mismatch seed 1 | 0.886 | 156 | 0 | 0 | 0 | 8.65 | 17 | 4 / 2 | 0.97 | 50.7 |

The tt row is from `signoff sim sweeps/phase_sweep.toml phase_sweep --corner tt -j 1 --out
build/phase_sweep/tt`, the ss rows from `make phase-sweep PHASE_SWEEP_CORNERS=ss` with PHASE_SWEEP_BENCHES set
to phase_sweep and then to phase_sweep_mismatch. The mismatch bench draws delvtrand on every device of the TDC,
sampler and divider with sigma_vth over the root of its fin count, each cell from its own stream of seed 1.
The offset margins of the nominal tt and ss rows come from the bench's decode step run again on the saved
waveforms of those runs (ngspice was not rerun), with the margin's bound at one step. At ff the sampler run
was made again alone after the first attempt stopped on its first DCO edge (note "Phase sweep: the ff sampler
run stopped at the first DCO edge"), and joined to that attempt's TDC runs. Its CPU counts both.

At tt and ss the largest jump is the quantization described above: at tt it lands on reference 85, where the
tap moves from 14 to 15 and the word by three sixty-fourths (7.2 ps) while REF moves 2 ps. Every word was
placed and no count moved from its prediction. The sampler's decision may move 24 ps later or 47 ps earlier at
tt (26 and 43 ps at ss) before a count slips. At ff no word was placed at all, because the first word's
prediction from the restart lag missed and the decode never retried its base (note "Phase sweep: no word
placed at ff, 6.5 GHz").

To see that the bench can fail on R1 itself, the tt words were decoded once more with the sampler's decision
moved half a period (13 taps) from its configured place. The decode then slipped the count 8 times and missed
8 words, and the largest jump read 26.8 steps, one period.

## CPU

Each run prints its device count, its planned time points and a budget at 17 CPU-microseconds a device and
time point and 400 time points a nanosecond, and then the CPU it took. On a quiet machine the TDC runs took
about 570 time points a nanosecond at 21 CPU-microseconds, about 1.8 times their budget, and the sampler run
about 420 time points a nanosecond at 16 to 18 CPU-microseconds, and about 790 at ff with the smaller charge
tolerance (33.7 CPU-minutes). The runs of one corner go in parallel (three ngspice processes, one thread each,
PHASE_SWEEP_JOBS), so a corner takes 20 to 35 minutes of wall time there. On a loaded machine the cost a device
and time point doubles (34 CPU-microseconds in the tt and ss sampler runs above).

The decode itself takes a few minutes of one core, most of it in the margin search. Every sweep runs its
transistor decks afresh.

## Not run

- Mismatch at ss with DECODE at its reset value, and seeds other than 1, because every run costs 44 to 64
  CPU-minutes on a quiet machine.
- The temperature ends, fractional words and the modulator's dither. With frac 0 and the dither off, p stays
  at 2 and P at 0, so the prediction is the last phase.
- 4.5 GHz and the middle of the range, where the quarter period is longer.
- The sweep with the wire loads doubled.
- A single run with the TDC and the sampler on the same nodes.
