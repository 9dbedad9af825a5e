# The model does not lock from a half-period start at tt and ff

Seen: the loop bench sizes its settling run from the model with the corner's fits, over start phases of
-0.5 to +0.5 period. At tt (5.88 ps TDC step, 3.68 MHz/LSB) the model declares lock at references 23 to 30
from -0.4 to +0.4 period, and at ff (4.19 ps, 3.28 MHz/LSB) at 23 to 32. From -0.5 and +0.5 it holds no
lock within 40 references at either corner. At ss (8.64 ps, 4.37 MHz/LSB) it locks from every start, by
reference 29 at the latest.

Cause, not yet confirmed: the lock window is +-2 TDC steps, +-0.061 period at tt and +-0.043 at ff, while
the phase still wanders by about 0.05 period under the acquisition gains as the fine code moves by 2 to 3
LSB a reference. In the model with the tt step and fine gain, a half-period start overshoots by about 0.3 period,
and the loop is then in that wander when the acquisition gains end.

Fix: open. The bench leaves those starts out of the run's bound and prints how many there are, so a run
that starts there ends unlocked and fails. The candidates are the fine-code dither (pending row
fine-dither), which takes the wander out at its source, and a handover to the tracking gains once the error
first falls inside the wide window. Either one moves relock and bandwidth in the model, so it comes with the
model bench's rows.
