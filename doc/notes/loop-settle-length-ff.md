# Settling run length at ff

Seen: the project's CI run of commit e2da85b (the code of e431907) did not finish within its 7,200 s. Our own
.ci/run of e431907 had taken 6,257 s, and the ff settling run, 55 references and 87 minutes of wall time from
its start, set that time. Its lock flag came at reference 51, six references after the model for the same
start, because with REF 0.5% slower the tracking loop left ff's lock error at the edge of its +-2 step window
from reference 36 to 50.

We ran the model of the settling run with the fits of the three loop benches of the run of commit e2da85b
over the eleven starts, for other places, sizes and signs of the frequency step, and read the latest lock
and, for each window, the least that a response one reference late reads against the model:

| frequency step | latest lock tt / ss / ff | late response, phase window (least) | late response, frequency window (least) |
|---|---|---|---|
| REF 0.5% slower from reference 16 (before) | 42 / 41 / 51 | 36.2 / 38.1 / 35.5% | 18.4 / 20.8 / 19.0% |
| REF 0.5% faster from reference 16 | 39 / 39 / 43 | 36.2 / 38.1 / 35.5% | 14.0 / 14.8 / 14.6% (0.6%) |
| REF 0.5% slower from reference 14 | 45 / 38 / 50 | 38.8 / 40.4 / 38.2% | 23.1 / 23.6 / 22.7% |
| REF 0.5% slower from reference 13 | 45 / 37 / 45 | 40.5 / 42.1 / 39.9% | 23.8 / 23.9 / 23.7% |
| REF 0.5% slower from reference 12 | 45 / 37 / 45 | 41.4 / 43.2 / 41.1% | 22.2 / 21.4 / 22.1% |
| REF 0.5% slower from reference 4, phase step at 14 | 40 / 40 / 40 | 32.3 / 34.9 / 32.2% | 18.5 / 20.0 / 17.7% |
| REF 0.2% slower from reference 16 | 42 / 37 / 42 | | |

A faster REF or a frequency step first shortens the run but lets a late response through below 20%, and a
smaller step leaves a response near the words' quantization. Longer or shorter acquisition (16 to 64
references) and the model's fine-code dither did not move the latest lock below 40 at ff, and with 16 or 24
references of acquisition gains the model held no lock after the frequency step at all, because the tracking
integral absorbs the 0.5% too slowly.

Fix: the phase window is nine rows (5 to 13, the step's peak and first zero crossing) and the frequency step
comes at reference 13, its window rows 14 to 25. Both comparisons now fail a late response by a wider
margin, and the model's latest lock at ff falls from 51 to 45. The lock error left at row 14 is larger than at
row 17 (2.5 TDC steps in the tt-like case of the bench's tests, where it was under one), so more of the phase
step's tail shares the frequency window. The model is compared over the same rows from the same start, so the
figure still reads the run against the model.

Also in this change: KLU, a margin of six references on the bound and a shorter TDC fit (note: The settling
run's cost is set by its devices and the 3 ps step).
