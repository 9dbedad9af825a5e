# Lock kept after a lost REF pulse

Seen: the logic bench's new fault cases drop one, two or three REF pulses while the loop is locked, add one
late in a period, or step the divider's count once between two boundaries. On the logic of commit a7ac201
(the cases, the model and the fits of this tree around it, `signoff sim signoff/akeclk.toml logic`) all seven
failed:

| case | logic of commit a7ac201 | this tree |
|---|---|---|
| lost_20.625 (one pulse lost) | lock_lost 299 references after the fault | locked low after 6, lock_lost after 8, relock after 26 |
| lost_2_20.625 (two lost) | no lock_lost in 1,529 references, locked pin high, DCO at N = 20.6070 | low after 6, lock_lost after 8, relock after 26 |
| lost_3_20.625 (three lost) | no lock_lost in 1,533 references, locked pin high, DCO at N = 20.6217 | low after 6, lock_lost after 8, relock after 26 |
| extra_20.625 (one pulse added) | lock_lost 15 references after the fault | low after 3, lock_lost after 5, relock after 35 |
| lost_25.7 | no lock_lost in 1,490 references, locked pin high, DCO at N = 25.7341 | low after 6, lock_lost after 8, relock after 27 |
| lost_ff_18.3 (ff fits) | lock_lost 160 references after the fault | low after 6, lock_lost after 8, relock after 59 |
| slip_20.625 (divider count stepped once) | lock_lost 46 references after the fault | low after 6, lock_lost after 8, relock after 21 |

In this tree every case relocks through RELOCK and holds lock for 256 references. In the two-pulse and
25.7 cases the old logic kept the locked pin high with the DCO 0.09% and 0.13% off its word, so the pin
promised a clock that the loop was not placing.

Cause: after a lost pulse the divider runs one cycle ahead of the decode's count. Every word then shows a
count that fits neither the cycle expected nor the one before, so the decode can't place it and coasts on the
step of P. The lock detector only looked at placed words, so a coasting loop kept its lock for as long as it
coasted, and with no placed word the loop filter held its codes wherever they were.

Fix, in rtl/phase_decode.sv, rtl/lock_detect.sv and rtl/akeclk_core.sv, and the same rules in model/loop.py:
- A word that can't be placed counts against lock as a word outside the wide window, and a word that moves
  the count of whole periods drops lock at once.
- After three words that can't be placed, the next one realigns the decode's count: a count that fits
  neither cycle is taken up from the word, and one that fits a cycle is read on the other side of the
  boundary. The next placed word sets a new base, and the three after it must land where predicted.
- After three such realignments with no lock between them the core restarts the divider for one reference,
  with the loop's integral held. Several lost pulses can leave the boundary beyond the offsets that the
  divider ROM lists, where no reading of the count places a word. The bench reads count_slip as a sticky
  flag and counts neither realignments nor restarts, so whether any case above reached the restart is not
  known, and the restart has no test of its own yet. The phase sweep's test of a decision half a period off
  (tests/test_phase_sweep.py) reaches it three times in 156 references. Its harness wrote records only while
  the divider ran, so the records had gaps and the sweep's reader refused them. A reference in which the
  divider restarts is now recorded as a word not placed.

The traced reset test (tests/cases/rtl_core_trace_reset.txt) changed from reference 24 on and was written
again with its generator. Its fixed TDC pattern never matches the divider's count, so the realignment now
acts there.

The bench took 5.7 CPU-minutes for its 24 cases, against 6.1 with the old logic (`cpu_min` of the two runs
above).
