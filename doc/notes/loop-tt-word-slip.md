# A word one edge off at tt at reference 21

Seen: in the .ci/runs of commits 5cc04cd and fbcdcb7 the tt settling run raised `word_slip` at reference 21,
long after the REF step, with a lock error of 1072/1024 period and the fine code thrown from 34 to 18. The
loop pulled back, but not inside the bound of 36 references, so lock_typical and lock_corners failed at tt.
The two runs logged the same words, flags and codes on every reference. In the .ci/run of commit a902df8 tt
locked at reference 25 with no slip. ss and ff placed every word in all three runs.

Not the cause: the sample offset. The first of the two runs took the sampler's decision time from the div
bench, which put tt's sample offset at 30 taps; the second took the fixed 10 ps, which gives 0 taps. With a
33-tap period at tt both place the decision at the same point of the DCO period, and the decode made the same
choice on every word, so the note that blamed the offset was wrong and the fold it proposed would change
nothing at tt.

What changed in the tt settling run between commit a902df8 and commit 5cc04cd: the TDC's lines now park
while REF is high, the decks put breakpoints through the flops' decision after each REF edge, and the
engine resends outputs that d_cosim drops (it counted none at tt). The decode moves a word by one period when
the prediction (last phase, the step of P and the drift) lies nearer the neighbouring count, so a TDC
fraction or a drift estimate that is off by about half a period at one reference is enough.

Checks: the fbcdcb7 run itself, and two copies of its tt settling deck cut at reference 23, each with one change:

| copy | reference 21 | words before it |
|---|---|---|
| the run (parked lines, breakpoints) | slip, error 1072/1024 period | as logged |
| the TDC cell as it was before the lines parked, breakpoints kept | slip, the same word and error | the same as logged through 22 |
| the parked lines without the breakpoints | placed (theta -40, error 0), no slip through 23 | apart from reference 10 on (lock error 144/1024 against 16 at reference 18) |

So the parking is not the cause. The breakpoints change the run by picoseconds from reference 10 on, and
with them the word at reference 21 lands on the other side of the decode's choice. The decode therefore has
almost no margin on that word, and any small change of the deck can move the slip or hide it. The
breakpoints stay, because without them the ff decks stop at the flops' decision after a REF edge.

Fix: open. Next, the TDC words and the sampler's div_r and div_f around reference 21 are saved from the
deck that slips and compared with the decode's prediction (last phase, the step of P and the drift), to
find which of them is off by about half a period before the decode is changed.
