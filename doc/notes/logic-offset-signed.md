# The sampler offset kept signed after the calibration

Seen: in the logic bench, a calibrated start at N = 18.05 found the sampler 3 taps before tap 0 on the new tt
fits (below). After STOP, a start at N = 26 on saved CODES and CANCEL with calibrate clear decoded with an offset of
+9 taps, 12 taps late. On the ff fits the calibration found -2 and the decode at 26 used +15. Both starts
still locked, because the bench's sampler has no uncertain region apart from its 8 ps late window. With the
transistors' periods the fold puts the decision 11 taps late at tt against a margin of 7, and 16 late at ff
against 8 (Design review, Review of the fifth landing, Y2), so the decode slips a count or jumps half a period
at some REF phases.

Cause: `offset_finder` keeps its estimate as taps after tap 0 modulo the live period, and it refolded the
estimate and its output against the period estimate at every reference, also after tracking had ended. The
-3 taps found at 18.05 is stored as 34.7 taps of a 37.7-tap period. The start on preset codes measures the
period again at the new codes (26.2 taps at tt), and 34.7 less one period is 8.5, which goes out as +9.
The old fits couldn't show this. Their sampler landed 0 to 2 taps after tap 0, and an offset that small
reads the same at every period.

Fix: the finder latches its folded offset one reference after tracking ends, as a signed tap count, and puts
that out until tracking starts again. While tracking (every calibration reading) it puts out the live value as
before. A reset still clears it to 0. No register changes.

The bench's fits now place the sampler where transistors do. benches/freeze_fits.py moves the frozen TDC
offset_s so that the bench's sampler, 10 ps after REF, decides -3 taps from tap 0 at tt and ff, and keeps the
TDC fit's own t0 as t0_fit_s. Both fits files were made again with `benches/freeze_fits.py --fits` on
themselves.

The case is saved_codes_tt and saved_codes_ff in the logic bench: a calibrated start at 26 gives the saved
codes, a calibrated start at 18.05 finds the offset, then STOP and a start at 26 on the saved codes with
calibrate and estimate_gt clear must lock within 2,500 references, hold for 256 and decode with the offset
that the 18.05 calibration found.

| run (`signoff sim signoff/akeclk.toml logic --corner tt` on a copy of commit a7ac201 with these changes) | saved_codes_tt | saved_codes_ff |
|---|---|---|
| new fits, finder before the fix | FAIL, decode +9 against -3 | FAIL, decode +15 against -2 |
| new fits, finder with the latch | pass, decode -3, lock 21 references after START | pass, decode -2, lock 21 references after START |

Every other case gave the same figures with and without the latch. The new fits moved the bench's other
results: cold_18.3 now locks within 0.1% of the model (it was a listed miss at -6.2%), and r3_ff_18.3 keeps
band 113 where the model keeps 112 and locks at reference 859 against the model's 926 (-7.2%). It was band
112 against the model's 113 on the old fits, and it is now listed with model-start-counts.

rtl/tb/tb_offset_finder.sv also checks the latch: the offset found at the ff period (-6 taps) must stay when
tracking has ended and the period moves to the tt one, where a refold reads +19. The finder before the fix
fails that check, and the one with the latch passes it (Icarus, tests/test_rtl_units.py).
