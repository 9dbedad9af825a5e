# Frequency readings alias in the phase decoder

Seen: the model reads the open-loop frequency as the slope of its phase over 14 references, and its phase has
no bound. Worked through the logic's decoder before the band search was written, the same reading goes wrong.
The decoder places whole periods by the divider's sampled state and keeps the candidate nearest its prediction,
and the candidates lie 2 (sometimes 4) periods apart. A DCO that gains 2 periods a reference on the divider
reads as one that gains nothing, and one that gains 1.5 reads as one that loses 0.5. With the divider at N_int,
as in the model's search, the slope at the target itself is alpha, up to one period a reference, and the first
trials of the search are several periods a reference off.

Cause: the decoder only tracks a phase that moves less than one period a reference from its prediction. It was
built for the closed loop, where that always holds.

Fix: each reading runs the modulator at the target word, so the phase moves by the frequency error alone, and
takes P out whole (the lock error with g_T held at 16). A reading counts as near only when its slope over eight
words is under 0.6 period a reference and the divider's cycle count over 64 references has not slipped by two
against the reference count. The count slips by at least R d / N - 1 cycles in R references at d periods a
reference, so every alias of 1 period a reference or more at N = 26 shows as a slip of two. Far readings take
their sign from the slip, which also ends them early. A reading lasts at most 72 references against the plan's
16, and the calibration about 780 references (3.1 us on the behavioural testbench at 20.625) against the 3 us
budget. Cold lock must still come within 10 us.
