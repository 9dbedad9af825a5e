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

The words go through akeclk_core in Icarus, one REF cycle of 4 ns a recorded word. A REF edge ahead of the
first word loads the presets, start makes the first word's edge the divider's release, and each word is on
the pins from 1 ns after REF rises to the falling edge that takes it.

| setting | value |
|---|---|
| n_int, frac, dither_en | 18, 0, 0 |
| period_preset | 16 DCO periods in TDC steps, from the TDC runs' fitted step |
| sample_offset | the TDC's fitted t0 plus the loop bench's 10 ps sampler skew, in taps, folded into -32 to 31 |
| restart_lag | the fraction of the loop bench's 1.6 periods (38/64); the periods that the folding moves are dropped |
| track_drift (measure) | 0, as in closed loop |

The figures follow the loop bench's rule for the same TDC, so the decode runs as it does in the settling run.
The TDC's step and t0 are fitted from the 77 words of the TDC runs against their own DCO edges.

## The figure

For each decoded reference the bench takes the REF crossing at its node, less 18 DCO periods per reference
measured at the DCO node, as the true position. The decoded position is the phase word times a DCO period
over 64, with its sign turned, since the word falls as REF moves later. jump_steps is the largest change of
the decoded position from one reference to the next less the true change, in TDC steps at the corner.

The word has two quantizers, the TDC's tap and the 1/64 period of the phase word (2.4 ps here). When REF moves
2 ps and the tap moves by one, the word can move by up to ceil(64 s / T) sixty-fourths, so the largest jump
with every count right is about 0.88 steps at tt and ss and 0.67 steps at ff. A count one period off reads
about T/s, 26 steps at tt, 18 at ss and 36 at ff.

The bench also prints, for every decoded reference, whether the decode could place the word (misses), whether
it moved the count from its prediction (slips), references more than half a period off the rest
(period_errors), and words that changed after REF + 0.7 ns (unstable_words, which fail the bench). It then
decodes the same words again with the sampler's decision placed one tap earlier or later at a time, and
prints how many taps it may move either way with no slip and every jump within a step
(offset_margin_earlier_taps, offset_margin_later_taps).

## Results

All figures are from transistors (the schematics) at 6.5 GHz. The jump row is `phase_sweep_jump` of the sweep's
own configuration, at most 1 step.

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
waveforms of those runs, after the margin search was added (ngspice was not rerun). At ff, `make phase-sweep
PHASE_SWEEP_CORNERS=ff PHASE_SWEEP_BENCHES=phase_sweep` stopped the sampler run on its first DCO edge (note "Phase sweep: the ff sampler run stopped at the first DCO edge"). Its
two TDC runs had finished, so the sampler run alone was made again with the charge tolerance fixed, and the
bench's analysis joined it to those TDC runs. The ff row is from that, and its CPU counts both.

At tt and ss the largest jump is the quantization described above: at tt it lands on reference 85, where the
tap moves from 14 to 15 and the word by three sixty-fourths (7.2 ps) while REF moves 2 ps. Every word was
placed, no count moved from its prediction, and the decode switched between div_r and div_f four times, at
references 23, 61, 100 and 138 at tt, half a period apart. The sampler's decision may move 24 ps later or
47 ps earlier at tt (26 and 43 ps at ss) before a count slips, so the loop bench's 10 ps sampler skew puts the
decision about 12 ps later than the middle of the passing window at tt. With mismatch seed 1 at ss the jump
is still the quantization, and the margin shrinks to 17 ps later and 35 ps earlier.

At ff no word was placed at all, and the row fails. The cause is the first word's prediction, not the choice
between div_r and div_f (note "Phase sweep: no word placed at ff, 6.5 GHz"). The same ff words decoded again
in Icarus with restart_lag 0 to 32 sixty-fourths instead of the rule's 38 are placed on every reference with
no slip, and the largest jump is then 0.67 steps.

To see that the bench can fail on R1 itself, the tt words were decoded once more with the sampler's decision
moved half a period (13 taps) from its configured place. The decode then slipped the count 8 times and missed
8 words, and the largest jump read 26.8 steps, one period.

## CPU

Each run prints its device count, its planned time points and a budget at 17 CPU-microseconds a device and
time point and 400 time points a nanosecond, and then the CPU it took. The TDC runs took about 570 time points
a nanosecond at 21 CPU-microseconds, so they cost about 1.8 times their budget. The sampler run took about
420 time points a nanosecond at 16 to 18 CPU-microseconds, and about 790 at ff with the smaller charge
tolerance (33.7 CPU-minutes). The runs of one corner go in parallel (three
ngspice processes, one thread each), so a corner takes 20 to 35 minutes of wall time. The mismatch run
printed one device too many for each cell copy (blank lines counted), which was mended after it ran.

## Not run

- Mismatch at tt and ff, and seeds other than 1, because every run costs 47 to 63 CPU-minutes.
- The ff sweep with a restart lag that places its first word, on transistors. The 0.67 steps above come from
  the recorded words alone.
- The temperature ends, fractional words and the modulator's dither. With frac 0 and the dither off, p stays
  at 2 and P at 0, so the prediction is the last phase.
- 4.5 GHz and the middle of the range, where the quarter period is longer.
- The sweep with the wire loads doubled.
- A single run with the TDC and the sampler on the same nodes.
