# Acquisition gains too weak for relock

Seen: with the planned acquisition gains (1.5 times the tracking Kp, Ki at a sixteenth of it, 32 references)
the model relocked in up to 312 ns from a 6 ps TDC step and 376 ns from a 4 ps step, worst of 30 seeds over
N = 20.625, 25.3 and 26, +-200 ps and +-0.2% drift. These runs used block figures typed from the architecture
(tests/cases/model_typed.py) with no DCO noise, so they are model figures, not corner figures.

Cause: a wake with a phase error of one period and a 0.2% drift in the opposite sense first drives the
integral the wrong way, and at Ki = Kp/16 the integral has not recovered the 4 to 5 fine codes of the drift
when the loop drops to tracking gains at reference 32. The tracking zero (Kp/Ki = 32 references) then leaves a
phase error of two to three TDC steps for another 30 to 40 references, just outside the lock window.

Fix: acquisition gains of twice the tracking Kp with Ki at an eighth of it (52 degrees of phase margin and
2.5 dB of peaking, for 32 references only). The same runs relock in at most 132 ns (6 ps step), 228 ns (4 ps)
and 100 ns (11 ps). The gains are register values, so the logic needs no change beyond its settings.

The same choice holds at the logic's 1.5 references of latency, with relock counted to the declared lock: twice
the tracking Kp with Ki at an eighth of it relocks in 164 ns at tt, the planned pair in 344 ns
(note: Model brought to the logic's timing).
