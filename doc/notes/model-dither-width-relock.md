# Dither width and relock

Seen: with the model in the logic's reset configuration (20-bit dither on), the model bench at ff printed a
relock of 400 ns (N = 20.625, a remainder of +95 ps, -0.2% drift), against 300 ns allowed. With the dither at
19 bits in akeclk_top and the model, the tt run printed 388 ns (N = 20.625, -200 ps, +0.2% drift). On the
frozen fits the worst relock at N = 20.625 was 95 references at tt with 19 bits and 107 at ff with 20 bits,
against 37 and 40 with 18 bits and 40 and 48 undithered, and at tt with 19 bits nearly every seed and wake
error took 90 references or more. tb_core_loop at tt relocked in 52 references with 19 bits, 36 with 20 and
31 with 18.

Cause: the divider restart at wake reseeds the LFSR, so every relock at a word sees the same first dither
words. At 19 bits at tt those words hold the lock error at -0.06 to -0.09 periods for some 60 references after
the base, just outside the +-2 step window (0.061 periods at tt), so the detector's eight references in a row
come late. The ff window is narrower still (4.2 ps steps). The cancellation and residue figures alone would
have chosen 19 bits.

Fix: the dither is 18 bits in akeclk_top, the model and tb_core_loop, chosen with cancellation, residue and
relock in view (the Loop model document, Noise configuration). The relock words cover only N = 20.625, 25.3
and 26.0, so a word whose first dither words behave like these at 18 bits is not excluded by these runs.
