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

Cause: not found. At row 7 the coasted phase was within 0.09 period of the model's, well inside the
decode's one-edge tolerance, so the prediction was not far off there. What the decode could not place was
the sampled divider word itself, which points at the choice between the rising- and falling-edge samples
near a quarter period from REF (R1), at the slow corner's sampler skew. The bench's sample offset assumes
the sampler decides 10 ps after the TDC's first flops at every corner.

Fix: open. The phase_sweep bench of R1 (pending) sweeps REF over two DCO periods with the sampler as
transistors and will show where a placement is lost at ss. A drift term in the prediction, which the band
search needs in open loop, is enabled only while the logic measures (doc/notes/logic-band-search-reading.md),
so it does not change the closed loop that these runs judge.
