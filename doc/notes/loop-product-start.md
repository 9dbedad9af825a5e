# The loop runs started as the product starts

Seen: the loop bench drove akeclk_core with period_preset, sample_offset and restart_lag computed from the
corner's TDC fit, so no closed-loop run on transistors or in co-simulation had started as the product starts
(design review X2), and its transistor run was at N = 20.625 with a REF step in its middle rather than at
N = 25 started in lock, where the reference spur and the analog power are to be read (design review X8).

Cause: the first closed loops were built on the core alone, before the register block and the start-up
control existed, and their presets were never replaced. A start from FREQUENCY and START with calibrate set
runs the band search and gain calibration, about 800 references, which no transistor run can afford.

Fix: both runs' engines are akeclk_top. From the first REF falling edge the engine writes FREQUENCY, CODES
(the fit's codes for the run's frequency, or the loaded DCO's for the transistor run), CANCEL (the fit's
fine gain, g_T 16) and then CONTROL with START, calibrate and g_T estimation clear, one write a reference.
DECODE and the GAINS registers are not written; the bench refuses settings whose gains differ from GAINS'
reset values. With DECODE at its reset value the logic drops the period samples of three references while
the codes reach the DCO, makes its first estimate from four like pairs, takes the sampler offset and
restart_lag at their reset values and releases the divider on the tenth REF rising edge after the CONTROL
write, reference 13. The REF steps are placed from that edge (the settling run's phase step at 16 and its
frequency step from 25; the transistor run's step at 26, after ten references from its base word at
16). After the run the bench reads the edge on which the logic released the divider and fails the run if it
is not 13, or if any write was refused. The model for the same start takes the period that the logic
measured (logged on every reference) in place of the fit's. The transistor run is at 6.25 GHz, N = 25, its
codes from the fit corrected once from the loaded DCO, and it prints the largest lock error over its ten
references after the base word.

Result: in `signoff sim signoff/akeclk.toml loop --corner tt` of commit 276ac88 the settling run's logic released
the divider on reference 13 with a measured period of 520/16 taps against the fit's 527.3/16 (5.885 ps
step), the four samples' own quantization; the transistor run's fit codes for 6.25 GHz, (23, 28), read
-0.088% loaded and the corrected (23, 27) +0.001%. The cost is twelve more references a run: the settling
run's bound at tt is 66 references against 54, and the transistor run has 29 references of every block on
transistors against 11, a budget of 78.5 CPU-minutes against 28.9.

In the same run the settling run locked at reference 54 (the model for the same start, -0.299 period, at 49,
and at 49 to 57 over the eleven starts), held lock to its end at reference 58 of a bound of 66, and read
3.3% against the model for the phase step and 5.58% for the frequency step; it took 67.3 CPU-minutes over
100,041 time points on a machine shared with a .ci/run. The transistor run counted all 16 divider cycles
right, moved the fine code up by 5 after the REF step, held a largest lock error of 2.12 TDC steps over its
ten references after the base word (the base word's remainder of 5/64 period, taken to 1/32 period or less from
reference 20) and took 43.0 CPU-minutes over 45,596 time points. The settling and transistor runs counted 58 and 30 REF edges on
every side, with no time reversal and no dropped input.

Not yet: the start writes CODES and CANCEL's fine gain from the corner's fits with calibrate clear, which
firmware could do only with figures it does not have; a start from FREQUENCY and START alone runs the
calibration first, about 800 references, and no loop run makes it yet (pending loop-start-from-fits).
