# Cancellation floor set by one start

Seen: once the model's TDC kept t0 signed, the model bench at ff stopped at the floor check near f_ref/2.
Modulator noise with cancellation off stood 14.6 to 14.7 dB above the run that subtracts all of g_T P (two
runs), against the bench's 15 dB, while the cancellation itself read 16.0 to 16.2 dB. On the same blocks a t0
1 ps either way gave 17.6 to 17.7 dB.

Cause: the floor is the fine code's quantization, and it is made of lines. With g_T P subtracted in full the
loop no longer answers the modulator, but the divider's edge still moves with P, so the TDC's taps quantize
the modulator's pattern. That quantization error has lines in the band (118.1, 114.4 and 116.2 MHz at ff),
and the loop hands them to the fine code, which toggles between two codes (34 and 35 at ff) and puts them on
the output phase. In spectra of 8192 points the twenty largest of the band's 410 bins hold 68 to 87% of its
power in the quantization error, the fine code and the output phase alike. Which lines appear depends on
where the loop locks against the tap grid, and the start sets that. Over 16 cold starts at ff the floor lay
between -80.3 and -85.5 dB while off held at -65.7 +-0.2 dB, so the headroom of one start alone lay anywhere
from 14.5 to 19.7 dB. Along one start the floor stays put: eight successive records of 8192 references were
within 1 dB of each other. A longer record can't help, and a t0 moved by 1 ps moves the lock point and picks
another start's lines.

The source was found by taking parts of the quantization out of the model, 16 starts of 4096 references each
(model, with the DCO fit and TDC step and t0 that the ff model bench measured on transistors with t0 signed):

| model | off (dB) | floor (dB) | headroom (dB) | one start alone (dB) |
|---|---|---|---|---|
| as built | -65.8 | -82.9 | 17.2 | 14.5 to 19.7 |
| TDC taps unquantized | -65.9 | -83.4 | 17.5 | 16.7 to 18.6 |
| fine code continuous | -66.1 | -101.6 | 35.4 | 30.1 to 52.6 |
| fine code continuous, TDC taps unquantized | -66.1 | -116.7 | 50.6 | 46.8 to 62.9 |

The fine code sets the floor's level, and the TDC's taps set its spread from start to start.

Fix: each of the three levels is the mean band power over 32 cold starts. The seed of each start moves the
DCO's start phase and the restart phase, and the dither's LFSR is moved on by 8191 steps a seed. Each start
records 4096 references (seven Welch segments of 1024), half the former single record. The count comes from
ss, where one start alone ranges widest (12.5 to 21.1 dB over 64 starts on the ss bench run's blocks): sets
of 16 drawn from those 64 scatter by 0.38 dB (one standard deviation) and sets of 32 by 0.26 dB, about a
headroom of 15.7 dB. At ff the figures are 0.27 and 0.18 dB about 17.6 dB. On the ff blocks with 32 starts
the headroom reads 17.5 dB at the fitted t0 (-10.0 ps), 17.0 dB at -9 ps and 17.3 dB at -11 ps. The 15 dB
margin and the 12 dB row are unchanged.

The model bench with 32 starts (`signoff sim signoff/akeclk.toml model --corner ss`) printed a headroom of
15.3 dB and a cancellation of 14.5 dB at ss, so the check passes there with 0.3 dB to spare. At ff it
printed 17.5 dB and 15.9 dB. With 16 starts
an ss run on the same tree had stopped at 14.9 dB, 1.9 standard deviations under the 64 starts' mean.
The fine code's quantization also holds the cancellation figure down: at ss and ff the band with cancellation
on sits only 0.8 to 1.6 dB above the floor, and with a continuous fine code the ff cancellation reads 19.6 dB
against 15.8 dB. Since the floor adds to the modulator's residue, the cancellation of the modulator's own
noise is at least the figure.

Seen again: once the gain readings were centred on the target (note: Gain readings centred on the target), the
model bench at ss stopped at the same check with 14.8 dB, the fine-gain word at N = 20.625 having moved from
458 to 462. The scatter of 32 starts was wider than the draws from 64 had shown. On the ss bench run's blocks,
four sets of 32 starts on the new model read 14.8, 15.9, 14.7 and 15.7 dB, and three sets on the old model
15.3, 15.9 and 15.8 dB. Sets of 128 read 15.3 and 15.6 dB on the new model and 15.6 and 15.5 dB on the old.

Fix: each level is now the mean over 128 starts. That costs about 45 CPU-seconds more a corner. The 15 dB
margin and the 12 dB row are unchanged.
