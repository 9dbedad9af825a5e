# Dither width and relock

Seen: with akeclk_top's dither and the model's at 19 bits instead of 20, the model bench at tt printed a relock
of 388 ns (N = 20.625, -200 ps, +0.2% drift, seed 21), against 172 ns at 20 bits. On the frozen tt fits the
worst relock at N = 20.625 was 95 references at 19 bits, against 45 at 20, 37 at 18 and 40 undithered, and
nearly every seed and wake error took 90 references or more. tb_core_loop at 19 bits relocked in 52 references
at tt, against 36 at 20 bits.

Cause: the divider restart at wake reseeds the LFSR, so every relock at a word sees the same first dither
words. At 19 bits those words hold the lock error at -0.06 to -0.09 periods for some 60 references after the
base, just outside the +-2 step window (0.061 periods at tt), so the detector's eight references in a row come
late. The cancellation and residue figures at 19 bits were as good as at 18 and better than at 20, so the
sweep of those two rows alone would have chosen it.

Fix: the dither stays at 20 bits, chosen with cancellation, residue and relock in view (the Loop model document,
Noise configuration). The relock words cover only N = 20.625, 25.3 and 26.0, so a word whose first dither
words behave like these at 20 bits is not excluded by this run.
