# The frequency step in the settling run

Seen: one settling run a corner was to carry the phase step and, once lock had held, the REF frequency step
(design review X8). In the model with tt-like fits (6 ps TDC step, 3.7 MHz a fine code), the settling run
holds lock from about reference 25, and the logic runs its acquisition gains for 32 references after the
loop closes, so a step taken after held lock lands on the tracking gains. There a response one reference
late read 13.6 to 17.9% against the model's over twelve references for REF 0.1 to 0.5% slower, and 7.9 to
14.5% over windows of 16 to 32 references: the comparison could not fail a late response. At 0.5% the
tracking loop's peak was also 22 TDC steps, about 0.64 period, past what the decode places without doubt.
(The model in the bench's own test module, the step at references 24 to 38; not run on transistors.)

Cause: the tracking loop's integral is a thirty-second of its proportional gain, so its answer to a frequency
step is a slow rise and a plateau with no shape in the window (note: Step runs: gains, step size and the
model's start). The step runs had avoided this by starting in lock on the acquisition gains.

Fix: the frequency step comes in the settling run at reference 16, the edge after the phase step's window
(rows 5 to 16), REF 0.5% slower from there. The step is first seen on row 18, and its window (rows 17 to 28)
lies inside the acquisition gains. Over the eleven start phases of the model with tt-like fits a response one
reference late reads 20.1 to 33.5% (the step runs' frequency step read 20.6%), and the model's peak is about
12 TDC steps. The lock is judged after both steps: the logic's engine raises the run's end only once the
lock flag has been held and row 28 is logged, and the model then holds lock from references 39 to 52 over
its starts (bound 58), against 24 to 32 before. The phase-step figure is the settling run's own comparison
over rows 5 to 16 (the remainder of its base word and the 60 ps step at reference 4), which read 16.13,
4.59 and 10.97% at tt, ss and ff in the .ci/run of commit 0134028.

Result: in the .ci/run of commit e431907 the settling runs locked at references 41, 44 and 51 at tt, ss and ff
(the model for the same start 40, 41 and 45) and read 16.13, 4.59 and 10.97% for the phase step and 7.31,
11.15 and 5.40% for the frequency step. The loop's CPU fell from 339 to 283 minutes, but the ff run, 55
references, became the sign-off's longest job (87 minutes) and CI's wall time rose from 5,020 to 6,257 s.
With REF kept 0.5% slower the tracking loop leaves a lock error of one to two TDC steps for many references
at ff, which is what delays its lock flag. In the model with tt-like fits, returning REF to its frequency
after row 28 held no lock within 64 references from any start, so that was not taken further.
