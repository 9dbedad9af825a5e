# A word one edge off at tt after the sample offset moved

Seen: in the .ci/run of commit 5cc04cd the tt settling run raised `word_slip` at reference 21, long after the
REF step, with a lock error of 1072/1024 period and the fine code thrown from 34 to 18. The loop pulled back,
but the lock flag came about a dozen references later than in the run of commit a902df8 (reference 25). The
ss and ff runs of the same .ci/run placed every word, and ss resent eight dropped outputs with no miss.

Cause, not yet confirmed: the sample offset now comes from the div bench's decision time of the sampler
(-4.1 ps at tt) in place of a fixed +10 ps. At tt that moved the offset from 32.8 taps, which the bench
folds by one period to -0.2, to 30.4 taps, which it leaves unfolded, one tap from the +31 edge of the range
the logic takes. Every run without a slip had its offset within about three taps of tap 0 (tt 0, ff 0 and
-3) or at 20 to 22 (ss). Nothing else in the tt engine changed besides the resend of dropped outputs, which
counted none at tt.

Fix: the bench takes the fixed 10 ps again, which gives the offsets that every earlier run had (tt 0,
ss 22, ff 0 taps), and keeps the resend of dropped outputs. This was not rerun before the next .ci/run. The
div bench's decision times stay the better figure, so the next step is to fold the offset to within half a
period of tap 0 (tt -2.6, ss -2.5, ff -3 taps with those times), away from the edges of the logic's range at
every corner, and to rerun the three settling runs.

In the same .ci/run the tt settling run reached its bound of 36 references without the lock flag (the model
gave lock at 15 to 30 over its starts, one start unlocked), so lock_typical failed there. Its phase step
comparison, over the twelve references before the slip, read 23.7%. ss locked at reference 31 and read 10.0%,
and ff locked at 17 and read 17.0%.
