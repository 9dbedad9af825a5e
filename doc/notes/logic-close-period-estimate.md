# Period estimate at the loop close

Seen: once the gain readings passed, the r3_ff_18.3 case of the logic bench missed its rule. The period
estimate was 1.0% off in the 80 references after the loop closed, against 1%, where it had been 0.60%. The
band search had kept band 112 instead of 113. Both read 0.048 period a reference from the target, so the choice
between them falls either way.

Cause: two things. The period estimate is a block mean of 16 like-pair spacings, and it is kept through the
calibration, so the loop closed on the block from the last gain reading at fine 48. At ff and N = 18.3 that
DCO runs 0.6% (band 112) to 1.1% (band 113) from the target, and with a pair in only about 60% of references
the next block comes some 25 references after the close. On top of that the core ran one reference at the
registers' coarse preset (64) between the calibration and the restart. The top's active codes take the results
one reference after the calibrator gives up the codes, and the core loads presets every reference while idle.
The spacing measured on that reference (39.5 taps against 52) went into the block. In the earlier run it
pulled a 1.1% estimate down to 0.6%, and with band 112 it pulled 0.6% to 1.0%.

Fix: the top now hands the results to the core on the reference that loads them, so the DCO stays at the
calibrated codes through the restart (tb_top checks the coarse code there). The calibration also ends with one
more reading at the calibrated codes, the coarse code and the integral preset rounded to a fine code, so the
block the loop closes on is measured there. In the R3 case the estimate at the close is now 0.07% off, and the
worst over the 80 references is 0.48%. The extra reading costs 69 references. Cold lock in the logic bench
went from between 2.7 and 2.9 us to between 3.0 and 3.2 us, against the 10 us limit and a little over the plan's 3 us budget.
