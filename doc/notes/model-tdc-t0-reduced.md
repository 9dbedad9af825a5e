# TDC t0 reduced into one period

Seen: the fits that the logic bench reads held the TDC's t0 as 182.6 ps at tt and 184.7 ps at ff, while the
transistor TDC samples tap 0 about 10 ps after REF (t0 near -10 ps, the TDC document). model/edges.py applies
t0 as a delay, so away from 5.15625 GHz its taps sat up to a period off the transistors'. With DECODE at its
reset value the logic's offset finder put the sampler's decision 7 taps after tap 0 at N = 25.7 and 8 at
N = 25.95 on the tt fits, and -3 to -5 taps at the low end, where transistors put it near 0 at every word.
The loop model had a second fault: its TDC added t0 where the interface subtracts it, so even at 5.15625 GHz
its taps sat about 2|t0| (4 taps at tt) from the transistor word.

Cause: model/blocks.py fitted t0 from words taken against a clean running clock at one frequency. Such words
fix t0 only to within whole periods, and the fit returned t0 modulo the period. The value is right as a
phase at the fit's own frequency and wrong as a delay at every other.

Fix: the TDC deck holds the DCO low until 0.6 periods before the first REF edge, so the first word shows the
clock's first rising edge with nothing older behind it. The fit predicts the words for each candidate t0 a
period apart and keeps the one that matches. The line must reach half a period past that first edge, which
holds down to the 4.15 ps step at ff and -40 C. The loop model samples tap 0 at t_REF - t0 and takes the
newest edge on the line, taking back its whole period in the phase, as the logic's decode does. Both frozen
fits files hold the signed value, the stored one less one 5.15625 GHz period (-11.4 ps at tt, -9.2 ps at ff).
The model bench's fresh fit at ff read -10.0 ps from the deck's own data.

With t0 signed the logic bench's finder settles 0 to 2 taps after tap 0 at every word on both fits files.
Two cold starts then lock more than 5% before the model (cold_18.3, start_tt_25.95), because the logic's band
search takes a different path with the decision near tap 0 (the Logic bench document, Results). They are
listed with start_ff_25.95 until the model's start follows the logic's far readings. At ff the model bench's
floor check near f_ref/2 fails: the margin of modulator noise over the floor is 14.6 dB against the bench's
15 dB, and t0 1 ps either way gives 17.6 to 17.7 dB, so that check rests on the exact TDC grid at one word
and seed.
