# Planted model fault: a fine bank at a third of its fins was not caught

Seen: the first slip planted under the model rows drew every fine varactor of the DCO at 4 fins instead of 12.
The model bench on a patched copy at tt printed relock_ns = 160 and bandwidth_mhz = 7.78, both inside their
limits, so the fault would not have been caught. The fine-gain word went from 536 to 1382, so the fine step
fell to 0.39 of its clean value.

Cause: the gain calibration reads the fine step and scales Kp and Ki through the fine-gain word, so the
bandwidth holds for any step whose word fits in 12 bits. A smaller fine bank moves relock only once its range
can no longer carry the 0.2% drift from a neighbour band. That edge comes first at ss, where the fine range
spans 2.8 coarse steps against 4.1 at tt and 7.2 at ff, and there the bench stops with "no relock" and prints
no figure, which signoff counts as an error, not a catch. The loop model with the fine step scaled to exactly
a third put tt at 392 ns, but on transistors the step fell less than that and tt stayed at 160 ns. The model
on DCO fits of the patched cell gave no relock at ss and 200 ns at ff.

A step too small for the 12-bit word (under about 0.5 MHz) stops the cold lock the same way, so that is no
catch either.

Fix: the planted slip is now the fine varactors drawn as slvt instead of rvt
(tests/faults/dco_fine_slvt.patch). The top of the range stays put and the fine step grows by about half,
which the calibration again absorbs. At ff the larger step against the 4.2 ps TDC step takes the slowest
relock to 332 ns (280 ns clean), while tt (236 ns) and ss (156 ns) pass and no corner stops early. With the
bench's ff figures the model has only 3 of its 1,600 relock cases over 300 ns, so a change to the lock
detector, the gains or the TDC step can lose the catch. Check the fault again after any such change.

Later attempt, not adopted: every fine varactor drawn at 36 fins instead of 12 (signoff sim runs of the model
bench at each corner on a patched copy of commit c2a91f3). The fine-gain word fell from 536 to 271 at tt, so
the step about doubled. tt relocked in 280 ns and passed; ff took 344 ns and was caught; at ss the heavier
bank pulled the range down so far that the cold lock failed at N = 25.3 and 26.0, and the bench stopped with
an error and no figure. That slip is caught at one corner only, like the slvt one, so the slvt patch stays.

A third attempt, not adopted: every fine varactor's source and drain tied to its code line instead of the
inverted code (signoff sim runs of the model bench at each corner on a patched copy of commit c2a91f3). The
gain calibration read the fine step as 1.4e-4 (tt), -7.0e-5 (ss) and 3.5e-5 (ff) of the period a code, about
a fortieth of the clean step or the wrong sign, and model/loop.py stopped with CalibrationError at every
corner, so the bench printed no figure. signoff counts a crash as no catch. The slip fails at every corner,
but the bench reports a calibration that can't succeed as an error, where the logic ends it in a flagged
state. Printing that state as a figure of a model row (for example a cold lock that never comes) is the open
step; no such change was made here.

Fix, after the three attempts: model/loop.py now ends a start whose gain calibration can't succeed as the
logic does, flagged with the loop open and the DCO at the searched band and mid fine code, and the model
bench prints a start that never locks as a cold lock of the start's whole length, 3,000 references (12 us),
a lower bound past the 10 us limit, with the rows that need a locked loop left unprinted. The slip of the
third attempt is the planted fault (tests/faults/dco_fine_polarity.patch, row cold_lock): in signoff sim runs
of the model bench on patched copies, all 15 starts ended flagged and cold_lock read 12 us at tt, ss and ff.
It replaces the slvt patch, which only ff caught. The fault check of the .ci/run of commit 446fde9 caught it
by cold_lock at tt, ss and ff (12 us each).
