# The decode missed and moved a word during acquisition at ss

Seen: in the ss settling run of a whole .ci/run (TDC and sampler as transistors, 8.64 ps step), the logic's
sticky decode flags rose during acquisition: `count_miss` by reference 8, a word that the whole-period
decode could not place, so the loop coasted on its prediction for that reference, and `count_slip` by
reference 11, a word whose sample was moved one place from the predicted one. The loop still declared lock
at reference 25 and held it. The tt settling run and the transistor runs at tt and ss raised neither flag.

Cause: not found yet. Both flags are sticky, so the log shows the first reference only, not how many words
were affected. The run logs no per-word flag. At ss the logged phase reached -1.09 period at reference 5
(theta of -70/64) after the REF step, more than at tt, so the words before the flags were read furthest from
their prediction.

Fix: open. The phase_sweep bench of R1 (pending) sweeps REF over two DCO periods with the sampler as
transistors and will show whether a placement is lost at ss; the loop bench's reference log should carry
the per-word flags as well as the sticky ones.
