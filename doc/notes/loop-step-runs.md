# Step runs: gains, step size and the model's start

Seen: the first cut of the step runs put both steps in one run started in lock on the tracking gains, a 75 ps
phase step at reference 5 and REF 0.2% slower from reference 17. In the model with tt-like fits (6 ps TDC step,
3.7 MHz a fine code) the frequency step's response was a slow rise to about 0.2 period over its twelve
references, and the same response one reference late read only 17.5% against it, so the comparison could not
fail a late response. At 0.2% the acquisition gains gave a peak of three TDC steps, about the words' own
quantization.

Cause: the tracking loop's integral is a thirty-second of its proportional gain, so its answer to a frequency
step is a ramp and a plateau with no shape in twelve references. The acquisition gains ring (a peak, a zero
crossing and an overshoot in twelve references), and a shifted copy of a ringing response is far from it.

Fix: two runs, each started in lock with one step at reference 5 and the acquisition gains of the settling run,
which the logic runs for 32 references after every closing of the loop. The frequency step is 0.5% (about
seven fine codes at tt, a peak near eight TDC steps). A response one reference late now reads over 20% for
both steps (tests/test_loop_bench.py), and the tt run read 9.1% and 10.6% in a `signoff sim` of the loop
bench.

Seen also: with tt-like fits and no TDC offset the model started at the logged remainder logs its base word one
1/64-period word higher than the start, so the model and the logic differ by half a TDC step at the start.
Started half a TDC step apart, two runs of the model differ by 7 to 12% over the window, as the words fall
differently on the TDC's steps.

Fix: the model's start is searched within two words of the logged remainder, and the middle of the starts that
the model's own TDC reads back as the logged word is taken (`same_start` in benches/loop_bench.py). On the
real tt, ss and ff fits the search moved the start by 0.003 to 0.024 period, and the figures moved by up to
four points either way. That spread is the comparison's floor from the words' quantization.

Seen at ss: the settling run's remainder was -0.453 period, so the first word after it is taken out needs its
count moved and is doubted by the decode. It coasts, the loop makes no update on it, and the next word is
placed within one TDC step of the lock point, before the step arrives. The bench counts such words in
`{phase,frequency}_step_words_coasted`.
