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
MASH 1-1 at N = 20.625 and the ratios 16, 17, 28 and 31. REF walks through the DCO period in steps of 0.137
of a period, and only words whose edge is a quarter period or more from REF are judged. Two more runs at
6.25 GHz step REF by 1.5 ps across a rising and a falling edge to find where the CKR flops decide; their
words are judged too. The bench took 21 to 28 CPU-minutes a corner on a loaded machine (ff is the
longest). In `signoff sim signoff/akeclk.toml div --corner tt` of this tree it took 12.9 CPU-minutes with
the speed steps in rising order and 11.9 with the present order, over 131,504 and 122,741 time points, with
every figure the same (sample_checks 127). Its budget is 7 CPU-minutes a corner (Continuous integration, CI
budget). The figures below come from those runs of benches/div.py on this netlist; the sweep has since lost
four references (an ss rerun gives the same decision points over 58 words).

| figure | tt | ss | ff |
|---|---|---|---|
| wrong_periods | 0 | 0 | 0 |
| state_mismatches | 0 | 0 | 0 |
| sample_errors (words judged) | 0 (147) | 0 (152) | 0 (144) |
| speed_margin | 1.30 | 1.15 | 1.50 (end of the sweep) |
| div power at 6.25 GHz (mW) | 0.018 | 0.017 | 0.020 |
| sampler power at 6.25 GHz (mW) | 0.012 | 0.011 | 0.014 |
| switched input capacitance, div in (fF) | 0.11 | 0.10 | 0.13 |
| switched input capacitance, sampler dco (fF) | 0.22 | 0.19 | 0.25 |
| switched input capacitance, sampler ref (fF) | 0.11 | 0.10 | 0.13 |

speed_margin is the highest frequency at which every state still settles within one period, over the
highest search frequency, in steps of 0.15. The bench runs step 1.0 first, since it decides the row, and then
goes down from 1.5 and stops at the first step that counts right. This takes it as given that a divider
which counts right at one frequency also does at every lower one, and saves one run at tt and two at ff
(one more at ss). At ss the divider first shows a late count bit at 9.1 GHz and
still counts right there. The divider has 182 devices, 32 over its first-cut budget of 150: the four cells,
the mod chain and the input buffer take 131, and the reset synchroniser, the p latch and the count that the
interface asks for take 51. The sampler has 114 devices (budget 120).

## Use in other decks

Every deck that holds the divider needs `.option rshunt=1e10 chgtol=1e-17`. TSPC nodes float at DC, so there
is no operating point without the shunt (70 pA, far below the leakage), and with the default charge tolerance
the first DCO edge can abort the run (notes: Divider: no operating point without a shunt; Div bench: "Timestep too small" on the first DCO edge).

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
