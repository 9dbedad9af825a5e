# The settling run's cost is set by its devices and the 3 ps step

Seen: the settling run costs about 150 CPU-seconds a reference at every corner (tt 92.9, ss 88.1 and ff 60.6
CPU-minutes in the .ci/run of commit 5cc04cd), and the ss run, which locks at reference 31, is the longest
job of the sign-off. Together with the flow it keeps the .ci/run above two hours on 8 cores.

What the time goes into, from a 4 ns cut of the tt settling deck with `rusage all`: 1,716 time points,
3.5 Newton iterations a point, and 88% of the time in loading the 1,816 devices (about 10 us a device and
iteration), so the matrix solver is not the cost. Over references 10 to 30 of the CI run there were 1,855
time points a reference, and 1,070 of them sat at the 3 ps maximum step. The TDC's 72 sense-amplifier flops
(19 devices each) and its two lines are 1,692 of the devices.

What we tried, each on copies of that run's decks:

| change | result |
|---|---|
| KLU in place of the default sparse solver | 3.5% less CPU over 14 ns |
| reltol=2e-3 | same 3.5 iterations a point over 22 ns at tt and ss, words unchanged |
| 4.5 ps maximum step | 11% less CPU at tt, but the ff deck stopped in its first 50 ps |
| 10 ps maximum step, behavioural DCO moved out of the engine into ngspice (XSPICE d_osc from the fitted period, the divider as transistors) | stopped with 'Timestep too small' at 33 ps |
| the same with breakpoints through the first 1.3 ns | stopped 1.65 ns in, after the oscillator started |
| 6 ps maximum step, breakpoints every picosecond for 200 ps after each REF rise and 100 ps after each fall | ran, but 10,576 time points and 781 CPU-seconds over 14 ns against 6,148 and 448 at 3 ps |
| the model's TDC fit (no XSPICE device) at a 4 ps maximum step | stopped 38 ps after a REF edge, where the sense-amplifier flops regenerate |
| acquisition gains from 0.19 to 0.31 with the integral 3 to 5 shifts lower (model, every start) | the latest lock moved between 25 and 43 references with no setting better at all three corners |

So the step limit comes from the flops' regeneration and the uic start on the kit's BSIM-CMG models, not
from d_cosim alone, and a larger step either stops the run or costs more points in rejected steps. The lock
time comes from the acquisition response, which overshoots by about 60% (ss: -16.5 TDC steps at reference 6,
+10.5 at 15, inside the +-2 step window from 23), and the detector's eight references in the window.

Fix in this round: none to the settling run itself. The runs around it were made cheaper so that it starts
earlier and the machine is less loaded while it runs (note: TDC bench time step). The ways left are a
better-damped acquisition response that stays fast at every corner, or fewer devices in the TDC's flops.

## KLU and the bound's margin

KLU was tried again on the ff settling deck of the .ci/run of commit e2da85b: over its first 14 ns, run
side by side with Sparse on the same machine, it took 382 against 404 CPU-seconds, with the same 6,113 time
points and the same reference log. The loop decks now use it (`.option klu`). That is about 4 minutes of the
ff settling run's 87, which still sets the sign-off's wall time.

In the .ci/run of commit e431907 the ss settling run locked three references after the model's latest start
and had held lock for exactly four references when it reached its bound, so the bound's margin is now six
references. The run still ends itself on held lock, so the margin costs nothing where the loop locks.

The TDC fit that the loop and model benches make before their runs now reads each word 0.7 ns after REF
instead of 1.8 ns, and stops 0.8 ns after the last REF edge instead of 2 ns. On the saved fits of that run's
loop benches the words were the same and the step and offset moved by under 0.1 fs and 8 fs at tt, ss and
ff. The run is 7.8 ns instead of 9 ns, and it sits before the settling run and in the fault reruns.

Tried on the same ff deck and not kept: a 4 ps largest step (with the engine's delay at 5 ps) stopped with
'Timestep too small' at 2.115 ns, just after the first REF edge, as 4.5 ps had. trtol raised from 7 to 10 and
to 14 saved 12% over the first 14 ns, but over 84 ns (21 references, the three runs side by side with KLU)
they took 1,907 and 1,892 CPU-seconds against 1,976 at 7, 3.5 and 4.2%, which does not pay for looser step
control than the block benches have.
