# The decode missed and moved words during acquisition at ss

Seen: in the ss settling run of a whole .ci/run (TDC and sampler as transistors, 8.64 ps step), the logic's
sticky decode flags rose during acquisition: `count_miss` by reference 8 and `count_slip` by reference 11.
The loop still declared lock at reference 25 and held it. The tt settling run and the transistor runs at tt
and ss raised neither flag.

The reference log now carries the per-word flags (`word_miss`, `word_slip`) and the lock detector's error.
A settling run at ss with the 60 ps REF step (a `signoff sim` of the loop bench in a copy of the tree, with
the transistor run left out and the sampler outputs not yet loaded) missed the words of rows 7, 8 and 9 and
moved the word of row 10. The logic coasted on its prediction for those three references, holding a lock
error of -0.734 period while the model for the same start moved through -0.641, -0.484 and -0.219. The run
still declared lock at reference 26 (model 30), but the phase step comparison read 42.4%.

Cause: the sampler's g0 input stayed high for three divider cycles while the behavioural divider's own g0
was low. The co-simulation never passed that fall to ngspice, so the decode was right to refuse the words.

## What the words showed

A row of the reference log reports the word read two REF edges before it, so rows 7 to 10 are the words of
REF 5 to 8. We cut the CI run's ss settling deck to 12 references and had the engine also log the raw TDC
and sampler words, the decode's choice and its prediction, and its own DCO and divider edges. The cut run
gave the CI run's reference log line for line. We then took the engine's divider state after the DCO edges
on which the transistor sampler's CKR flops actually fired (read from the sampler's first-flop outputs in
the same run). Every sampled word matches that state except those of REF 5, 6 and 7, and there only g0
differs (bits g2 g1 g0 c2 c1):

| REF | div_r sampled | engine state | div_f sampled | engine state | decode |
|---|---|---|---|---|---|
| 4 | 11111 | 11111 | 11111 | 11111 | placed |
| 5 | 11111 | 11011 | 11100 | 11000 | miss, 11 with the last cycle's count fits only offset -4, five edges from the prediction |
| 6 | 10100 | 10000 | 10100 | 10000 | miss, 101 is no count value |
| 7 | 00111 | 00011 | 00100 | 00000 | miss, count 001 is the next cycle's |
| 8 | 00100 | 00100 | 00100 | 00100 | placed, one edge from the coasted prediction (slip) |

The engine's g0 fell on the boundary edge before REF 5, at 22.2539 ns, and it next rises on the count
000 to 001 three cycles later. That is why exactly three words were lost. A second cut run to 23 ns shows
the XSPICE node d_g0 with no event after 18.18 ns and the analog g0 at 0.665 V from 22.2 to 23 ns, while
the engine's g0 was 0 from 22.254 ns.

The fall came 0.10 ps before the engine's DCO fall (22.2540 ns). In ngspice's d_cosim code model an output
change that arrives more than the model's delay (1 ps here) before the end of a step is held and sent at
the next call. If the engine makes a second change within that call, the model sends its outputs a second
time, and that pass marks the first bit unchanged, because the model's own record already holds the new
level. The change is lost and the engine, which never steps back, does not send that level again. We read
this from the code model and did not trace it inside ngspice, but it fits what the run shows: two engine
outputs 0.10 ps apart, and the first one lost.

## What held

The decode's own choices held at ss. At every reference it used the word whose CKR decision lay 34 ps
(0.18 period) or more from the nearest DCO edge of that polarity, while the other word's edge came as close
as 1.6 ps (REF 9) and 1.7 ps (REF 5). The decision points are the div bench's at ss: REF may come 5.5 ps
after a rising edge and still be taken on it, and it must lead a falling edge by 3.1 ps.

The bench's sample offset (tdc_offset plus a fixed 10 ps sampler skew, 22 taps) puts the decision 17 ps
(2 taps) later than the div bench's CKR_r figure. That cost margin at REF 8, where the decode took div_f at
34 ps rather than div_r at 72 ps. With 20 taps the smallest margin over the run becomes 50 ps (0.26 period),
and the replay places the same words.

The prediction was not at fault either. Fed the engine's own words, the decode put every word on the
predicted offset, with no miss and no slip.

## Fix

The logic stays as it is. It refused words that the divider could not have shown at those references and
coasted, as designed, and tb_phase_decode now replays this run's words in both forms to keep that.

The settling deck must not lose a divider or DCO output. We propose that its engine read each of those
nodes back through the adc_bridge and compare it with its own output once the node should have followed
(half the DCO ramp plus 20 ps, 35 ps at ss). A node that did not follow is sent again (the old level for
1 ps, then the new one) and counted in the reference log as `dropped`, and the bench prints the count. A
level the engine leaves unknown is not counted, because the bridge then holds the node low, and neither is
a level that has changed again before the read-back.

With that read-back in the 12-reference cut, the same g0 fall was dropped again and re-sent 35 ps late. The
words of REF 5 to 8 were then the engine's own, rows 7 to 10 had no miss and no slip, and their phase words
(-34, 1, -23 and 15) are those of the replay. The run re-sent eight outputs in all, so drops are not rare.
The first is a false count at start-up, where the DCO rose 30 ps after its first level, which the check for
a changed level now leaves out.

| bit | re-sent at (ns) |
|---|---|
| dco | 0.035 (start-up), 46.543 |
| g0 | 22.289 (the fall at 22.254) |
| c2 | 22.472, 36.194, 36.976, 37.758, 39.322 |

A dropped c2 heals at its next change, about two DCO periods on, and harms only a word sampled in between. A
dropped DCO edge removes a whole pulse from the TDC and the sampler, and with the read-back it comes 35 ps
late instead. Every settling run so far may hold such drops unseen, including the tt run's, so the count
should be printed with each run's figures.

The sample offset should also be taken from the div bench's CKR_r decision at the corner (-5.5 ps at ss,
-4.1 ps at tt, -4.2 ps at ff) rather than a fixed 10 ps. Both changes belong to the loop bench.

## Runs

Cut runs of the CI run's ss settling deck (ngspice, `set num_threads=1`, the deck's own options), and the
decode replayed in Icarus on the logged words:

| run | span | time points | CPU (s) | result |
|---|---|---|---|---|
| ss settling deck cut to 12 references, engine logging its words and edges | 52.4 ns | 21,488 | 1,389 | reference log identical to the CI run's, misses at rows 7 to 9, slip at row 10 |
| the same cut to 23 ns, saving g0 to g2, the sampler's latch nodes and the XSPICE events | 23 ns | 9,283 | 572 | d_g0 last event at 18.18 ns, analog g0 high to 23 ns |
| decode replay, logged words, sample offset 22 or 20 | 13 words | | | misses at rows 7 to 9, slip at row 10, theta as the run logged it |
| decode replay, the engine's own words at REF 5 to 7, offset 22 or 20 | 13 words | | | no miss and no slip at rows 7 to 10 |
| the 23 ns cut with a 25 ps read-back and re-send in the engine | 24.1 ns | 9,796 | 571 | d_g0 fell at 22.2809 ns after the re-send, words of REF 5 as the engine's |
| the 12-reference cut with the 35 ps read-back and re-send | 52.4 ns | 21,595 | 1,394 | no miss or slip at rows 7 to 10, phase words as the replay's, eight outputs re-sent |
