# Model brought to the logic's timing

Seen: the loop model was written before rtl/ was finished and differed from it in five ways that shape a
relock or a step response:

| | model before | logic |
|---|---|---|
| code latency | 0.5 reference | 1.5 references (codes written on the falling edge one reference after the capture) |
| restart | the whole wake error slewed, from the first word | release word skipped, next word sets a whole-period base and is not filtered |
| lock | first of eight words inside +-2 steps | declared on the eighth word inside +-2 steps, dropped after four outside +-8 |
| error limit | +-8 periods ahead of the filter | none; only the integral and code clamps |
| period estimate | moving mean of 16 spacings | block mean of 16 samples in 1/16 tap, interpolated reciprocal |

Cause: the note "Which latency the planned gains assume" took the code register to be clocked on the capturing edge. The logic
moved to one path of a whole reference (note: Decode-to-code path at the slow corner), and the base word and lock hysteresis
came with the finished decode and detector.

Fix: the model follows the logic in all five. The tracking Kp for 8 MHz at 1.5 references is 0.1186 (7/4, 0.1172),
Ki = Kp/32 (7/9). The acquisition gains were searched again over 1.25 to 2.5 times Kp and Ki at Kp_acq/8 and
Kp_acq/16, with the tt blocks of the last run and typed blocks at 4.2, 6 and 8.6 ps steps, 20 to 30 seeds each.
Only Ki = Kp_acq/8 meets 300 ns at tt. Twice the tracking Kp with Ki at an eighth of it (7/3, 7/6) is among the
best at every step: 164 ns (tt, 50 seeds), 176 ns (4.2 ps), 160 ns (6 ps), 136 ns (8.6 ps). The pair of 1.5 Kp and
Kp_acq/16 (4/3, 4/7) relocks in 344 ns at tt, at N = 26. There the integral must take up 0.2% of drift through a
5.7 MHz fine step, and until it has, the fine code toggles between two values and holds the phase at the edge of
the +-2 step window.

Because the base removes whole periods, +-200 ps (1.03 periods at 5.15625 GHz) is now nearly free, so the relock
cases add the largest remainder an error within +-200 ps can leave, +-0.49 periods. In the Icarus comparison of
tests/test_model_theta.py (akeclk_core around the behavioural blocks of rtl/tb) the model's theta matches the
logic best at a latency of 1.5: 2.9% against 4.7 to 5.0% at 0.5 or 1.0 with N = 20.625, and 6.0% against 8.2
to 11.4% at N = 20.

What moved, model figures at tt (signoff sim ... model --corner tt, transistor fits of cells/dco.sp and
cells/tdc.sp, before and after the change, same blocks: 5.88 ps step, fine-gain word 536):

| figure | before | after |
|---|---|---|
| bandwidth_mhz | 7.92 | 7.75 |
| relock_ns | 164 | 164 (140 at +-200 ps alone) |
| cold_lock_us | 1.10 | 1.10 |
| cancellation_db | 18.7 | 18.7 |
| cancellation_headroom_db | 29.5 | 25.9 |
| jitter_fine_ps | 1.62 | 1.91 |
| jitter_residue_ps | 1.52 | 1.31 |

The relock figure now counts to the declaring word, seven references later than before; the same runs counted
to the first word of the eight give 28 ns less. The ss and ff columns of the Loop model document are waiting for a rerun.
