# Gain readings centred on the target

Seen: cold starts from FREQUENCY and START alone ended in FAILED, divider held and no lock, at ordinary words
near the top of the range. The logic bench's cold start (akeclk_top in Icarus around the model's blocks) on
ss fits frozen from a loop bench run at ss failed at N = 24.5, 25.0, 25.1, 25.6, 25.7 and 25.8 of the 14 words
from 24.5 to 25.8 in steps of 0.1, with failure cause 2 (a gain reading not near) or 4 (its words not placed).
On the tt fits N = 24.75 failed with cause 4 at 6 of 16 seeds. N = 25 at ss is the reference spur's 6.25 GHz.
The model's own start on the same blocks locked at every one of these words.

Cause: after the band search the calibrator read the open-loop DCO at fine 16 and fine 48 of the kept band,
16 codes either side of mid fine, and it needs each reading near (under 0.6 period a reference) with all of
its words placed. The kept band's mid-fine frequency can lie up to about half a coarse step from the target,
about 0.3 period a reference at ss, and 16 fine codes add 0.39 to 0.43 there. One reading then lay beyond the
window. The decode also loses the words of a reading near half a period a reference, because it predicts the
first word after the base with no drift: at tt and N = 24.75, band 23 at fine 16 ran 0.51 fast and ended
broken. From the fits, fine 16 or 48 lay beyond 0.6 period a reference at 61 of the 801 words from 18 to 26
in steps of 0.01 at ss, and beyond 0.5 at 206 words at ss and 17 at tt. The model took a far reading's slope
from its few words and never failed a start on a gain reading, so its cold start passed where the logic's
failed. The logic bench ran cold starts only on the tt and ff fits, at words outside these windows.

Fix, in rtl/calibrator.sv and the same rule in model/loop.py: the gain readings are taken 16 fine codes apart
and centred on the target as the kept band's fine-32 reading places it. The centre moves one code for each
1/32 period a reference of that reading's drift, which is more than the largest fine step at any corner, so
the centre stops short of the target and never passes it. The divide for the fine-gain word takes the 16-code
span. Computed from the fits at every 0.01 from 18 to 26, with the band an ideal search keeps, neither reading
now lies more than 0.24, 0.27 and 0.20 period a reference from the target at tt, ss and ff
(tests/test_logic_bench.py checks 0.3). The model now gives every
reading the calibrator's verdict, near, broken or far, with its slope taken against the target as the logic's
cancelled phase is, and ends the start flagged where the logic ends it in FAILED.

Runs, each through the logic bench's cold start from FREQUENCY and START alone, DECODE at its reset value:
- The logic bench cases start_ss_25, start_ss_25.6, start_ss_25.7 and start_tt_24.75 failed on the logic of
  commit 2e5b964 (causes 2, 2, 4 and 4) and pass on this tree.
- `make start-sweep` (161 words from 18 to 26 in steps of 0.05 at each of the tt, ss and ff fits, a seed a
  word): on this tree every one of the 483 starts locked and held, with the model locking at each. With the
  rtl/ of commit 2e5b964 and the rest of this tree, 16 of the 483 ended in FAILED: 15 on the ss fits (22.95,
  23.45, 23.95, 24.45, 24.5, 25 to 25.15 and 25.55 to 25.8) and N = 24.75 on the tt fits, none on the ff fits.
