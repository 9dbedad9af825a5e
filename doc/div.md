# Divider and sampler

The divider (cells/div.sp) counts DCO periods in cycles of N = 16 + p, p = 8*p3 + 4*p2 + 2*p1 + p0, and the
sampler (cells/sampler.sp) freezes its first two cells and its cycle count at each reference edge. Together
they give the logic the whole DCO periods of the phase, and the TDC gives the fraction.

## Divider

Four 2/3 cells form a ripple chain. Cell 0 runs on the DCO, and each later cell on the output of the one
before. A cell holds two bits (o, b) and on its clock edge does

    o <- b
    b <- ~b & ~(o & m & p_i)

which steps A (o=1, b=0) to B (0, 1) and back, or A to C (0, 0) to B when m and p_i are both high, so it
swallows one input period. m is 1 for cell 3 and b of every later cell ANDed for the others, so a cell swallows
at most once a cycle, as in Vaucher's modular chain. `out = m & b` of cell 0 is high for the first DCO period
of each cycle; its rising edge is the boundary that model/divider.py counts from.

Every flop is a positive-edge TSPC flop. Stage 1 of each b flop carries the whole swallow condition, so the
decision is made on levels that are stable while the clock is low. The p word goes through transmission-gate
latches that are open while `out` is high and shut on the next DCO edge. No cell reads p earlier than nine
edges after the boundary, so the latch always holds a whole cycle's word. rst_n is taken by a
falling-edge synchroniser, holds cell 0 in C and forces cells 1 to 3 into B and the count to 100, which is
the state just before a boundary: the divider restarts with a boundary on the rising edge after the
synchroniser takes rst_n high. g[2:0] is a Johnson count of cycles (000, 001, 011, 111, 110, 100) clocked by
`out`, so it changes on the boundary edge and one bit at a time.

We keep the cycle model, the meaning of every sampled state and the decode table in model/divider.py; the
logic builds its ROM from it.

| port | dir | function |
|---|---|---|
| in | in | DCO, through the DCO's output buffer |
| rst_n | in | low holds the divider; synchronised on DCO falling edges |
| p0..p3 | in | ratio word, latched in the first DCO period of each cycle |
| out | out | high for the first DCO period of each cycle |
| c1, c2 | out | outputs of cells 0 and 1 |
| g0..g2 | out | cycle count, Johnson code, steps on the boundary edge |

## Sampler

CKR_r is REF through two TSPC flops on DCO rising edges and CKR_f the same on falling edges. Each CKR opens
five transmission-gate latches on its first flop and shuts them on its second flop through two inverters,
so the latches hold the divider state after the second rising edge after REF (div_r) or after the last
rising edge before the second falling edge (div_f). The div_r inverters have 135 nm channels (div_f 40 nm), which puts the
close near the middle of the window in which c1, c2 and g stand still: from the slowest count bit to the
first change after the next edge. The state is inverted on the way in and again on the way out, and each
word holds until the next REF. The logic picks the word whose edge the TDC places a quarter period or more
from REF.

| port | dir | function |
|---|---|---|
| ref | in | reference |
| dco | in | DCO, through the DCO's output buffer |
| c1, c2, g0..g2 | in | divider state |
| div_r0..4 | out | state after the 2nd rising edge after REF: c1, c2, g0, g1, g2 |
| div_f0..4 | out | state after the last rising edge before the 2nd falling edge after REF |

## Timing

Delays from the DCO's rising edge at `in` to each output, both crossing vdd/2, from the tt delay fit
(model/div_fit.py, transistors, 6 GHz, the sampler as the load):

| output | rise (ps) | fall (ps) |
|---|---|---|
| c1 | 33.5 | 44.8 |
| c2 | 55.5 | 66.5 |
| g0 | 71.3 | 64.5 |
| g1 | 73.0 | 78.5 |
| g2 | 71.4 | 65.0 |
| out | 53.6 | 52.6 |

The sampler's latches must shut while the state after the edge stands still, and its first flops decide
close to the DCO edges at the pins. From the div bench (transistors), with the sampler's own input inverters
included in the window:

| quantity | tt | ss | ff |
|---|---|---|---|
| highest search frequency assumed (GHz) | 9.5 | 7.0 | 12.0 |
| state window at that frequency, after the edge (ps) | 87 to 144 | 124 to 198 | 58 to 111 |
| div_r latch close, after the edge (ps) | 111 | 168 | 77 |
| div_f latch close, after its rising edge (ps) | 111 | 161 | 81 |
| CKR_r decision, REF lead over the rising edge (ps) | -4.1 | -5.5 | -4.2 |
| CKR_f decision, REF lead over the falling edge (ps) | 1.3 | 3.1 | 0.9 |

A negative lead means REF may come that long after the edge at the pins and still be taken on it.

The words are ready by REF + 0.7 ns down to about 3.5 GHz at tt and 3.9 GHz at ss (two periods, the close
and the output inverter). At the lowest band-search frequencies they come later, but still well before the
REF falling edge on which the logic takes them.

## Results

Div bench on transistors (div and sampler, driven by a DCO-like buffer and logic-like drivers), at the
corner's highest search frequency, 6.5 and 4.5 GHz. p changes once a cycle, halfway through it, through a
MASH 1-1 at N = 20.625 and the ratios 16, 17, 28 and 31. At the highest search frequency the run goes on
through the speed words (ratios 16, 30, 17, 16, 16 after the 31). REF walks through the DCO period in steps
of 0.137 of a period, and only words whose edge is a quarter period or more from REF are judged. Two more
runs at 6.25 GHz step REF by 1.5 ps from 13.5 ps ahead of a rising or a falling edge to 13.5 ps after it, to
find where the CKR flops decide, and their words are judged too. The figures below come from
`signoff sim signoff/akeclk.toml div --corner C` at tt, ss and ff in copies of this tree. The tt run still
had its sweeps at 3e-16 (see Cost), so its sweep figures and words are from `benches/div.py --only sweep`
on the same header and netlist.

| figure | tt | ss | ff |
|---|---|---|---|
| wrong_periods | 0 | 0 | 0 |
| state_mismatches | 0 | 0 | 0 |
| sample_errors (words judged) | 0 (113) | 0 (121) | 0 (109) |
| speed_margin | 1.30 | 1.15 | 1.50 (end of the search) |
| div power at 6.25 GHz (mW) | 0.0178 | 0.0167 | 0.0196 |
| sampler power at 6.25 GHz (mW) | 0.0120 | 0.0111 | 0.0135 |
| switched input capacitance, div in (fF) | 0.109 | 0.095 | 0.127 |
| switched input capacitance, sampler dco (fF) | 0.217 | 0.194 | 0.253 |
| switched input capacitance, sampler ref (fF) | 0.108 | 0.097 | 0.127 |

speed_margin is the highest frequency at which every state still settles within one period, over the
highest search frequency, in steps of 0.15. Step 1.0 decides the row, and it is the functional run at the
highest search frequency, whose words end with the speed words (p = 15, 0, 14, 1, 0, 0). The other steps
run the speed words alone. They go down from 1.5, with the step at 1.5 beside the first run, and stop at the
first step that counts right. This takes it as given that a divider which counts right at one frequency
also does at every lower one. At ss the divider first shows a late count bit at 9.1 GHz and still counts
right there. The divider has 182 devices, 32 over its first-cut budget of 150: the four cells, the mod chain
and the input buffer take 131, and the reset synchroniser, the p latch and the count that the interface
asks for take 51. The sampler has 114 devices (budget 120).

## Cost

Every run holds the same 310 transistors and about 170 capacitors, so its CPU follows its time points. The
largest step is a 40th of the DCO period. The functional, speed and power runs take the loop decks' charge
tolerance (3e-16) at tt and ss and 1e-17 at ff, where 1e-16 and 3e-16 stopped on the first DCO edge. The
two sweeps keep 1e-17 at every corner, because at 3e-16 both tt decision points moved by one sweep step.
Two runs go at a time (`--jobs`). Each run prints its time points and CPU, and the bench its total CPU
beside its budget of 7 CPU-minutes a corner (Continuous integration, CI budget). The note "Div bench: over
its CPU budget" has where the time went and what changed.

| corner | time points | CPU (min) | wall (min) | run |
|---|---|---|---|---|
| tt, before | 122,741 | 24.6 | 24.8 | the bench as in commit 37bd2da, one run at a time |
| tt | 81,172 | 16.9 | 8.7 and 2.9 | this tree, with the sweeps from a second run (below) |
| ss | 84,829 | 18.2 | 11.6 | this tree |
| ff | 114,545 | 24.8 | 19.3 | this tree |

The tt row adds the sweep-only run's 19,613 points and 4.8 CPU-minutes to the full run's other runs
(61,559 points, 12.0 CPU-minutes).

All four ran on a machine shared with other benches (load 8 to 17 on 8 cores), which about doubles the CPU
of a time point. The same 122,741 points took 11.9 CPU-minutes in an earlier tt run on a quieter machine,
so at that rate the bench now takes about 7.9 CPU-minutes at tt, 8.2 at ss and 11.1 at ff, still
over its budget. ff is the dearest corner because it keeps the tight tolerance, and the .ci/run of commit
9d9a5e5 gave the three corners 38 CPU-minutes together before the change.

## Use in other decks

Every deck that holds the divider needs `.option rshunt=1e10` and a charge tolerance far below the default:
1e-17 at ff, while 3e-16 runs at tt and ss. TSPC nodes float at DC, so there is no operating point without
the shunt (70 pA, far below the leakage), and with the default charge tolerance the first DCO edge can abort
the run (notes: Divider: no operating point without a shunt; Div bench: "Timestep too small" on the first
DCO edge).

benches/behav/div_behav.v follows model/divider.py edge for edge in Icarus, with rise and fall delays from the
DCO edge to each output as parameters (R_C1, F_C1, ... in fs). model/div_fit.py fits them at the run's
corner from a 21 ns transistor run of six cycles (84 s at tt), in which every output rises and falls, and
compiles the module for d_cosim; `cosim_lines` writes the bridges. At tt the behavioural edges land within 8 ps of the transistor divider's on every output
(tests/test_div_cosim.py, 3.4 ps in its last run). The test takes the fitted delays from tests/cases/div_fit_tt.json
(`python3 tests/test_div_cosim.py --write` makes it again) and runs the fit's deck once with the behavioural
divider beside the transistors. The delays fitted to the transistor half of that run must match the record
within 1 ps (they moved 0.12 ps), so a change to the cells fails the test until the record is written again.
The deck sets `xtrtol=7`, because the bridges would otherwise drop trtol to 1 for the transistors as well.
The test now takes 63 s against 184 s when it fitted the delays itself at trtol 1.
