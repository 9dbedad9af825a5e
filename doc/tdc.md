# TDC

The TDC times the last DCO edges before each REF rising edge. The `dco` input passes a NAND gate
(held off while `run` is low, see below) and splits into two complementary lines of slvt
inverters, line a through an inverter and line b through a pass gate of about the same delay.
Every stage of both lines is a tap. Flop i compares a[i] with b[i]: the two taps swing in
opposite directions at the same time, so each flop sees its pair cross at mid swing and every tap
looks like every other. The flop inputs are swapped on even taps, where line a is inverted, so
the word comes out with the polarity of the interface:

q[i] = 1 exactly when `dco` was high at t_REF - t0 - i*step.

Reading q upward walks back in time. A 1 -> 0 step between q[k-1] and q[k] marks the last DCO
rising edge before REF, about t0 + k*step before it, and a 0 -> 1 step the last falling edge.
For example, at tt and 25 C (step 5.85 ps, t0 -10.5 ps) a word `111100...0011...` with its
1 -> 0 step at k = 4 says the DCO rose about 4 x 5.85 - 10.5 = 13 ps before REF.

Each flop is a StrongARM sense amplifier with a NAND SR latch, so q holds while the amplifier
resets with REF low. REF passes a NAND gate (also held off by `en`), two buffers and four spine
drivers that share one clock net to all 72 flops. With `en` low both lines park and the flops
stay reset, holding their last word.

The lines also park while REF is high, since the word has been taken by then. The input gate's
second input is `run`, a NOR of the inverted `en` and a slow node `pd`. A weak rvt inverter on
the REF tree's second buffer (r2) charges `pd`, which carries 5 fF, so the lines stop about
134 ps after the REF pin rises (tt, 25 C) and start again about 100 ps after it falls. With REF
at 250 MHz and half duty this takes the cell from 0.198 to 0.109 mW at tt against a
5.15625 GHz clock (note: TDC lines parked while REF is high). The park delay is set by the flops, as
described under "Timing for the blocks around it".

We first tried a single line with each flop on a tap and its neighbour, and then a single line
against a vdd/2 reference. Both gave thresholds in pairs, a DNL near 0.7 LSB before any
mismatch (note: Tap sensing: neighbour pairs and a single-ended reference both failed), which is why the cell has two lines.

## Ports

| port | dir | notes |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| en | in | high: running (lines parked while REF is high); low: lines parked, flops reset, word held |
| dco | in | from the DCO's output buffer, a NAND2 input of 2 fins |
| ref | in | from the REF buffer, a NAND2 input of 4 fins |
| q0 .. q71 | out | NAND2 outputs (1 fin), valid from REF rising + 0.7 ns to the next REF rising edge |

## Sizes

| part | devices | size |
|---|---|---|
| input gate | 4 | NAND2 of `dco` and `run`, 2 fins |
| line inputs | 4 | inverter 2 fins (line a), pass gate 1 fin (line b) |
| lines a and b | 292 | 73 inverters each, slvt, 1 fin, 28 nm channel; the 73rd only loads tap 71 |
| REF gate and tree | 16 | NAND2 4 fins, buffers 8 and 24 fins, four spine drivers of 16 fins |
| line parking | 8 | inverter on r2 (rvt, 40 nm, 1 fin) into 5 fF, `en` inverter 1 fin, NOR2 (pull-downs 1 fin, pull-ups 2 fins) |
| flops | 72 x 19 | tail 4, input pair 3, latch 2 + 2, keepers 1 (rvt, 40 nm), reset 1, SR latch 8 x 1 (lvt) |
| total | 1692 | 2684 fins; every net carries the wire load |

The lines run at 28 nm because the minimum channel gives 3.4 ps at ff and -40 C, a line of
only 242 ps. The keepers hold the low side of a latch whose tap pair swings right after sampling
(note: Flop hangs when its tap pair swings just after sampling). The cell is over the 1,400-device budget by 292 devices, mostly
the cost of the second line (146) and the keepers (144). The line parking adds 8. A flop without
an SR latch, reset by a short pulse after REF instead and read through one inverter, would bring
the cell to about 1,280.

## Results

All figures are from transistors (the schematic, cells/tdc.sp). The tdc bench fits the words of
three REF captures against a 5.15625 GHz clock (1 kohm sources with 15 and 20 ps edges, each q
loaded by 0.56 fF, the D pin of the kit's DFFHQNx1). The like-pair share is the share of REF
positions at 4.5 GHz (50 % duty) for which the fitted word shows two like edges (R3). Power is
the bench's idle window at 5.15625 GHz (from 0.1 ns after REF falls) plus the measured energy of
one REF cycle at 250 MHz.

The tt rows are from the cell with line parking (`signoff sim signoff/akeclk.toml tdc --corner
tt`, with `--at temp=25` for the 25 C row). The ss and ff rows, and the REF cycle energies quoted
below, are from the earlier run of the cell without it.

| corner | step (ps) | range (ps) | t0 rising / falling (ps) | like pairs at 4.5 GHz | last q change after REF (ps) | power at 5.15625 GHz (mW) | REF / DCO input (fF) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 5.33 | 379 | -9.5 / -11.0 | 100 % | 52 | 0.14 | 0.49 / 0.25 |
| tt, 25 C | 5.85 | 415 | -10.5 / -12.4 | 100 % | 55 | 0.14 | 0.50 / 0.25 |
| tt, 125 C | 6.41 | 455 | -10.7 / -13.0 | 100 % | 69 | 0.16 | 0.50 / 0.25 |
| ss, -40 C | 7.07 | 502 | -7.5 / -8.7 | 100 % | 80 | 0.17 | 0.43 / 0.21 |
| ss, 125 C | 8.61 | 611 | -13.1 / -16.1 | 100 % | 81 | 0.19 | 0.44 / 0.22 |
| ff, -40 C | 4.15 | 295 | -8.5 / -10.3 | 65 % | 43 | 0.22 | 0.59 / 0.29 |
| ff, 125 C | 4.97 | 353 | -10.4 / -12.6 | 100 % | 52 | 0.25 | 0.59 / 0.30 |

Rows tdc_step (at most 14 ps) and tdc_range (at least 260 ps) hold at every point: the slowest
step is 8.6 ps (ss, 125 C) and the shortest line 295 ps (ff, -40 C). The six temperature ends
come from `signoff sim signoff/akeclk.toml tdc --corner tt|ss|ff`. The earlier 25 C row came
from the same script run directly. With only 9 to 21 word boundaries in three captures, the
fitted step moves by about 1 % and t0 by about 3 ps from one set of REF positions to another.
In the earlier run power was about 90 % the idle line, and each REF cycle cost 60 to 105 fJ.

With parking, the step, range, t0, like-pair share and input loads at tt match the earlier run to
the printed digits, and the last q change moved by at most 2 ps. The power column does not. The
lines restart 100 ps after REF falls in this bench and take a line length to fill, so its idle
window catches them part parked. The tt power figures are therefore below the idle line and are
not comparable with the other rows. The cell's power over a whole REF cycle is given at the top
of this page.

The same bench was run once outside the rows, directly:

| case | step (ps) | range (ps) |
|---|---|---|
| ff, -40 C, wire loads doubled (0.3 fF) | 5.39 | 383 |
| ss, 125 C, wire loads doubled | 12.38 | 879 |
| ff, 125 C, supply 0.665 V | 5.31 | 377 |

Doubling the wire loads moves the step at ss and 125 C from 8.6 to 12.4 ps, much the largest
shift in this block: a tap carries only a 1-fin inverter and a 3-fin flop input, so 0.15 fF more
is about 40 % more load. The row still holds, with 1.6 ps to spare.

The tdc_mismatch bench draws delvtrand on every device of the whole cell with
sigma_vth/sqrt(nfin) for 16 fixed seeds. For each seed a transient of the whole mismatched cell
gives every tap pair's crossing after a rising and a falling DCO edge and the clock's arrival.
Each flop's own flip offset (when its pair may cross relative to its clock and still count as
crossed) comes from its own draws through single-device sensitivities, bisected to 0.02 ps and
checked against eight whole mismatched flops bisected directly. The DNL is that of every one of
the 71 bins, for both kinds of DCO edge, before any trim.

The flop model is only as good as its check. A model error `e` moves one threshold by `e`, so it
can move a bin's width, and its DNL, by up to `2e / step`. The bench prints that as
flop_model_error_lsb and fails (exit 1, after printing its figures) when it exceeds 0.05 LSB, a
tenth of the DNL row's limit, so the row can't pass on a poor flop model. At the tt step of 5.9 ps
the bound is 0.15 ps against the 0.03 ps measured.

| corner | worst DNL (LSB) | line and clock only | flops only | flop offset (ps rms) | model check (ps) | model check (LSB) | CPU |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 0.241 | 0.132 | 0.219 | 0.23 | 0.029 | 0.010 | 266 s |
| ss, 125 C | 0.283 | 0.178 | 0.224 | 0.35 | 0.053 | 0.012 | 237 s |
| ff, -40 C | 0.222 | 0.099 | 0.224 | 0.17 | 0.043 | 0.020 | 245 s |

Row tdc_dnl (at most 0.5 LSB) holds at all three corners (`signoff sim signoff/akeclk.toml
tdc_mismatch --corner tt|ss|ff`, transistors). Every row is from a run of the present cell with
the model bound in place (the bench of commit 7c75532). At tt the earlier cell without line parking
gave 0.231 LSB (flops only 0.203), at ss 0.249 LSB and at ff 0.215 LSB. The parking devices come before the flops in the netlist, so every
flop now draws different seeded offsets, and the line and clock share did not move.

The tail device dominates the flops' share: its threshold moves the instant the flop starts to
sample. The line and clock alone give at most 0.18 LSB.

## Timing for the blocks around it

t0 is negative: tap 0 samples the DCO a little after the REF pin edge, because the REF tree
(four stages) is slower than the input gate and line inputs (two stages).

The model and the logic bench use t0 with its sign, as a delay. A clean clock at one frequency
fixes t0 only to within whole periods, and a t0 taken a period off (182.6 ps instead of -11.4 ps
at tt) is a different word at every other frequency: at 6.5 GHz it moves the sampler's decision
by about 7 taps. The model's TDC deck (model/blocks.py) therefore holds the DCO low until 0.6
periods before the first REF edge, so the first word shows the clock's first rising edge with
nothing older behind it, and the fit takes the whole periods from that word. The model bench's fits with
this deck on commit 37bd2da read -11.8 ps at tt and -10.0 ps at ff (transistors, the model's own
rising-edge fit, not the tdc bench's). The flops decide
within about 85 ps of the REF pin edge at ss. A pair crossing 1 ps from its flop's flip point
resolves in about 50 ps at ss and 125 C, and each halving of that distance adds about 6 ps, so
0.7 ns is never reached in practice.

The lines park when `run` falls. If `dco` is high at that moment a last falling edge enters both
lines, and it must reach a flop only after the flop has decided. Tap 0 is the first it reaches,
and tap i sees it i steps later. The slowest decision is that of a flop whose pair crosses very
close to its flip point. We measured it on one flop with ideal ramps (20 ps clock, 16 ps pair
edges), from the clock's mid point until sp and sn are 0.4 vdd apart, and the park edge on the
whole cell, from the clock net's mid point until tap 0's pair crosses:

| corner | REF pin to `run` low (ps) | park edge at tap 0 after the clock (ps) | decision, pair 1 ps from its flip (ps) | decision, pair 1 fs from its flip (ps) | margin at 1 fs (ps) |
|---|---|---|---|---|---|
| tt, 25 C | 134 | 131 | 13 | 43 | 88 |
| ss, 125 C | 240 | 242 | 20 | 70 | 172 |
| ff, -40 C | 75 | 70 | 9 | 30 | 40 |

Near the flip point each halving of the distance adds about 3 ps at ff and 6 ps at ss. The margin
at 1 fs covers some 28 more halvings at ss and 125 C and about ten at ff and -40 C, so the park
edge meets an undecided flop only when a pair crosses within about 0.001 fs of its flip point.
The delay spreads more over the corners than the flops do (the 5 fF follows cscale and the rvt
inverter slows more at ss), so the fast corner has the least margin.

REF must also stay low long enough for the lines to refill. After a full park `run` rises 162 ps
after the REF pin falls at ss and 125 C (65 ps at ff and -40 C), and the line reaches 598 ps back,
so REF needs at least 0.76 ns low before its next rising edge. The tdc bench gives it 1.0 ns and
the loop 2 ns.

The benches start their transients from the cell at rest (uic with .ic on every flop node and
tap), because the operating point of 72 SR latches and two long lines fails at ss and -40 C
(note: The TDC's operating point fails at ss and -40 C). A deck that includes the cell can use the same start
(benches/tdc_measure.py, rest_state). The parking nets are not in that state and start at 0 V,
which is their rest level except for `run`. Both of the NOR's inputs rest low, so `run` is high
within 6 ps of the start at every corner, before the mismatch bench's first DCO edge at 30 ps.

| bench | CPU per point | notes |
|---|---|---|
| tdc | 210 to 250 s at each of six corner-temperature points in the .ci/run of commit fbcdcb7 | 2861 time points (2 ps largest step, 5.2 ns; note: TDC bench time step) |
| tdc_mismatch | 520 to 610 s a corner in the same run | 16 seeds, 27 transistor runs |
