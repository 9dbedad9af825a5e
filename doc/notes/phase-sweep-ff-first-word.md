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

Fix: the decode now places its base on the first word after a restart that it can place at all, taking
whole periods from the nearest offset that the word shows, and a word that can't be placed never becomes
the anchor (the Loop logic document, Phase decode). The restart lag then only chooses between candidates,
so the fold of the offset no longer matters. The bench also stopped computing the decode's settings from
the TDC fit: it runs the logic with DECODE at its reset value, the period measured from the words and the
offset from the logic's own finder (the Phase sweep document, Decode). Words from ideal blocks at each
corner's step and t0, decoded in Icarus with DECODE at reset, place no word at tt, ss or ff with the old RTL,
and every word with no slip with the new base. The transistor sweep has not been decoded this way yet.
