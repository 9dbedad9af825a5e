# A start from FREQUENCY and START alone

Seen: in the logic bench at the tt fits, a start at N = 25.7 with DECODE left at its reset value (period preset
512, sample offset 0, restart lag 16) ended in FAILED with cause 1. The band search reached bands 19 and 20,
but neither final reading came near the target: their phase words could not be placed, so the slope was never
taken. The same start with the word the benches computed from the fits (424, 6 and 38) locked.

Cause: the sampler decides about 33 taps after the TDC's tap 0 at tt (47 at ff), which is 6 taps past a whole
period at 25.7. With an offset of 0 the decode picked div_r for edges that sat on the sampler's decision and
read the wrong cycle. The benches had taken the offset from the TDC step in ps at the corner, which firmware
can't know.

Fix: the top measures the offset from its own words (offset_finder, the Loop logic document, Sampler offset),
and the period estimate follows the free-running DCO from reset, so a period preset of zero, the new reset
value, means measure. The restart lag resets to 38, the fraction of the divider's 1.6-period restart. The
calibration runs the DCO free for 96 references at the searched band before its final readings, and checks
the offset there. In `signoff sim signoff/akeclk.toml logic --corner tt` every start is written as FREQUENCY
and START alone, and all of them lock, 25.7 at 3.41 µs with 7 taps found against the fits' 6. A check that
fails, or phase words that can't be placed near the target, now end with cause 4 instead of 1 or 2.

A second failure showed once the offset was measured. In tb_top at 18.3 with a 4 ps TDC step and DECODE at its
reset value, the search kept band 40 instead of 41 (integral preset 3849 against 2304), though the start still
locked. The band 40 reading ran its whole window with the offset still settling, so no phase word was placed,
and a reading with neither slope nor trend counted as slow. It now takes the sign of the divider's count drift
over the window, and the same run keeps band 41 (integral 2312). The tb_top case measure_n18.3_ff keeps it.
