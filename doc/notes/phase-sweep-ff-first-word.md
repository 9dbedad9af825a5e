# Phase sweep: no word placed at ff, 6.5 GHz

Seen: the phase_sweep bench at ff (6.5 GHz, N = 18, frac 0) decoded 156 references and placed none of them.
Every word coasted on the first word's prediction, 79 references read more than half a period off the rest,
and the largest jump was 35.1 TDC steps (one period) at reference 83, where REF crossed a DCO edge while the
phase word stood still. The TDC and sampler words themselves were clean (no bad or unstable word).

Not the cause: the choice between div_r and div_f. The same recorded words, decoded again in Icarus with
restart_lag 0, 16, 24 or 32 sixty-fourths instead of 38, are placed on every reference with no slip, and the
largest jump is then 0.67 steps, the words' own quantization.

Cause: the first word after the restart is predicted from restart_lag and must land within about half a
period of the word to be placed. The bench sets restart_lag by the loop bench's rule, which takes 1.6 periods
(seen at 5.15625 GHz), moves it by a whole period when it folds the sample offset into -32 to 31 taps, and then
keeps only the fraction (38). At ff the offset is 36 taps before folding (t0 plus the 10 ps sampler skew), so
it is folded to 0 and the decode's frame moves by a period, but the lag's fraction does not change. At tt
(26 taps, no fold) the same lag works. The tt words decoded with the offset set to 0 by hand also miss every
word. When the first word can't be placed, seen_first is still set and each later word is judged against the
coasted first prediction, so the decode never recovers.

Not fixed. Either the rule that sets restart_lag must follow the fold (or be measured at the corner and
frequency), or the decode must retry the base when the first word can't be placed. Both are outside this
bench: the rule lives in the loop bench and the retry would be an RTL change. Until then a start at the top
of the range at ff with the loop bench's settings places no word.
