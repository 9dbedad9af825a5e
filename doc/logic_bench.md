# Logic bench

The logic bench (benches/logic_bench.py, bench `logic`) runs the whole logic, `akeclk_top`, in Icarus under
cocotb and closes its loops around the model's blocks. The DCO, the divider and its sampler, and the TDC are
Python (model/edges.py), edge for edge as rtl/tb/model_dco.sv and rtl/tb/model_divider.sv build them, with the
DCO's period taken from the fitted period model and the TDC's step and offset from the same fits as the model
bench. Each case drives the logic through its register port only, as firmware would, and reads its pins and
RESULT register. Every start is the datasheet's firmware sequence: write FREQUENCY, set START (with the
reset value of DECODE, so the logic measures the period and the sampler offset itself) and wait for the locked
pin. The bench also runs the core's own reset test (rtl/tb/tb_core_reset.sv), which fails on any
unknown output of akeclk_core after reset.

## Block parameters

The bench runs no transistors. It reads tests/cases/logic_fits_tt.toml, which benches/freeze_fits.py made from
the DCO and TDC runs of a tt loop bench run (`signoff sim signoff/akeclk.toml loop --corner tt`). The file's
first line names that run. The ff cases read tests/cases/logic_fits_ff.toml and the ss cases
tests/cases/logic_fits_ss.toml, made the same way from ff and ss runs.
At tt the DCO covers about 2.5 to 9.3 GHz, and the TDC step is 5.88 ps. To refresh the file after a change to
the DCO or TDC, run the loop bench at tt and then

    build/venv/bin/python3 benches/freeze_fits.py

The TDC's offset (offset_s) is the delay after REF at which model/edges.py samples the DCO with tap 0. It is
not the TDC fit's own t0, which each file keeps as t0_fit_s (-11.4 ps at tt, -9.2 ps at ff). The freeze sets
offset_s so that the bench's sampler, which decides 10 ps after REF, lands where the logic's offset finder
placed the transistor sampler in the Phase sweep document: 3 taps before tap 0 at tt and at ff, and 2 at ss.
That gives -27.6 ps at tt, -22.6 ps at ff and -27.2 ps at ss. With the TDC fit's t0 the bench's sampler sat 0 to
2 taps after tap 0, and an offset that small reads the same at every period, so no case could show a decode
that refolds it (note: The sampler offset kept signed after the calibration). To make a file again from its
own fits with the present rule, run

    build/venv/bin/python3 benches/freeze_fits.py --fits tests/cases/logic_fits_tt.toml

The sampler decides 10 ps after REF reaches the TDC's flops, and CKR resolves one edge late when the DCO edge
falls within 8 ps of that time. These are the loop bench's and the Verilog models' values. The bench does not
write the decode words. It computes the sampler offset from the fits as the loop bench does and prints it
beside the offset the logic found, without judging it, except in the saved-codes cases below.

## How a reference is stepped

Each REF period is 4 ns. At the rising edge the Python side runs the DCO and divider up to the edge with the
codes and `p` that the logic wrote at the last falling edge, then applies `div_rst_n`, `dco_en` and `tdc_en`.
At REF + 1.5 ns it drives the 72-bit TDC word and `div_r`, `div_f` (the sampler's third edge at 2.5 GHz has
passed by then). Register writes are set up with the words and sampled by the logic on the falling edge, where
the codes and `p` are read back. Icarus takes about 20 ms a reference on this logic, so every case is bounded by
a count of references.

## Cases and pass rules

Every case runs on its own simulation with a fixed seed. The model's own cold start (model/loop.py, same blocks
and word) gives the coarse code, the fine-gain word and the g_T code that the logic must agree with. The model
replays the logic's start-up from the same counts, so its lock reference (from the START write to the
reference on which the locked pin is seen) must also lie within 5% of the logic's. The wake case prints the
model's relock for the same word and drift beside its own, over the model's wake errors and ten seeds, but does
not judge it.

| case | what is run | passes when |
|---|---|---|
| cold_20.625 | cold start at N = 20.625 (5.15625 GHz) | locked within 2,500 references (10 µs) and held for 256 more, no failure, lost-lock or refused-write flag, coarse within one code, fine-gain word within 10%, g_T within 3 codes and lock reference within 5% of the model's |
| cold_18.3 | cold start at N = 18.3 | as cold_20.625 |
| cold_25.7 | cold start at N = 25.7 | as cold_20.625 |
| near_integer | cold start at N = 25 + 2^-20 | as cold_20.625 |
| start_tt_18.05, start_tt_25.95 | cold start near the two ends of the range | as cold_20.625 |
| start_ff_18.05, start_ff_25.95 | the same on the ff fits | as cold_20.625 against the model on the same fits |
| start_ss_25, start_ss_25.6, start_ss_25.7 | cold start at N = 25 (6.25 GHz), 25.6 and 25.7 on the ss fits, where a gain reading at fine 16 or 48 lay 0.5 period a reference or more from the target | as cold_20.625 against the model on the same fits |
| start_tt_24.75 | cold start at N = 24.75, at a seed where the reading at fine 16 ran 0.51 period a reference fast | as cold_20.625 |
| standby_wake | cold start at 20.625, standby for 250 references, wake with the DCO 0.2% fast | cold start as above, DCO and divider stopped in standby, codes held, relock within 75 references (300 ns) and held for 256 |
| reset_in_search | cold start at 20.625, reset 40 references in, then a new cold start | the reset lands while the calibration runs, leaves busy, lock and `div_rst_n` low and coarse at 64, and the new cold start passes as cold_20.625 |
| random_phase | after a cold start, six stops and restarts from the calibrated codes, each after a random wait and with the DCO shifted by a random part of a period | the first lock within 5% of the model's and every restart locked within 150 references |
| r3_ff_18.3 | cold start at N = 18.3 on the ff fits (4.19 ps step, a 301 ps line against a 219 ps period), where few references show a like pair | the logic's period estimate within 1% of the DCO's period 16 references after the loop closes and for 64 references after, and the cold start passes as cold_20.625 against the model on the same fits |
| reset_outputs | reset asserted 100 ps after the start, then a cold start at 20.625 for 1,000 references while every register is read in turn | no output of akeclk_top holds x or z at any REF edge from 1 ps after the reset |
| saved_codes_tt, saved_codes_ff | N = 26: a calibrated start gives the codes that firmware saves, STOP, a calibrated start at N = 18.05 finds the sampler offset, STOP, then FREQUENCY, CODES, CANCEL and START with calibrate and estimate_gt clear; on the tt and the ff fits | the start on saved codes locked within 2,500 references and held for 256, no failure, lost-lock or refused-write flag, and the decode's offset at lock and after equal to the one the 18.05 calibration found |
| lost_20.625, lost_2_20.625, lost_3_20.625 | cold start at 20.625 held for 256 references, then one, two or three REF pulses lost (the DCO and divider run on, the logic sees no edge) | locked pin low and `lock_lost` within 8 references of the fault, lock again through the start-up's RELOCK state only, held for 256 |
| extra_20.625 | the same with one REF pulse added 2.5 ns into a period, its words driven as for a normal pulse | as lost_20.625 |
| lost_25.7, lost_ff_18.3 | one pulse lost at N = 25.7, and at N = 18.3 on the ff fits | as lost_20.625 |
| slip_20.625 | the divider's count stepped once between two boundaries, its phase untouched | as lost_20.625 |
| out_of_range | every DCO frequency scaled by 0.6 (top near 5.6 GHz), target N = 26 | calibration ends within 2,500 references with `cal_failed` set 8 references later, no lock, the DCO running at its fastest band (the best code) and the codes still for 100 references (loop open) |

The bench prints one line a case with its name, `pass` or `FAIL` and the figure it judged, then `cases`,
`failures` (the specification's logic_bench row) and `unknown_outputs` (the logic_reset row). The reset test of
akeclk_core is listed as the case reset_test, and `unknown_outputs` adds its count to the samples of the
reset_outputs case that showed an unknown output. When that case leaves no readable count the line is not
printed, so the reset row fails for want of its figure. A case that
stops on an unknown output or leaves no result is a failure, and so is a result file that can't be read.
With `LOGIC_TRACE=1` each case's log (sim.log in its folder) has one line a reference with the pins, the
start-up state, the phase and the DCO's frequency word.

## Results

`signoff sim signoff/akeclk.toml logic` on this tree took 6.8 CPU-minutes and printed `failures = 0` of 28
cases, `listed_model_misses = 2` and `unknown_outputs = 0`. The figures are the logic in Icarus around the
model's blocks at the tt fits, or the ff or ss fits where the case says.

| case | result | figure |
|---|---|---|
| cold_20.625 | pass | lock 3.49 µs (reference 873, model 871, +0.2%), coarse 38, fine gain 546, sampler offset -3 taps |
| cold_18.3 | pass | lock 3.53 µs (reference 882, model 883, -0.1%), coarse 49, fine gain 676, sampler offset -2 taps |
| cold_25.7 | pass | lock 3.31 µs (reference 828, model 848, -2.4%), coarse 21, fine gain 360, sampler offset -1 tap |
| near_integer | pass | lock 3.34 µs (reference 834, model 851, -2.0%), coarse 23, fine gain 372, sampler offset -1 tap |
| start_tt_18.05 | pass | lock 3.53 µs (reference 882, model 883, -0.1%), coarse 51, fine gain 697, sampler offset -2 taps |
| start_tt_25.95 | MISS | lock at reference 785 against the model's 843 (-6.9%) |
| start_ff_18.05 | pass | lock 3.62 µs (reference 904, model 908, -0.4%), coarse 115, fine gain 790, sampler offset -1 tap |
| start_ff_25.95 | MISS | lock at reference 847 against the model's 892 (-5.0%) |
| start_ss_25 | pass | lock 3.10 µs (reference 776, model 782, -0.8%), coarse 4, fine gain 320, sampler offset -2 taps |
| start_ss_25.6 | pass | lock 3.00 µs (reference 750, model 782, -4.1%), coarse 3, fine gain 312, sampler offset -1 tap |
| start_ss_25.7 | pass | lock 3.00 µs (reference 749, model 777, -3.6%), coarse 2, fine gain 303, sampler offset -1 tap |
| start_tt_24.75 | pass | lock 3.35 µs (reference 837, model 840, -0.4%), coarse 23, fine gain 381, sampler offset -3 taps |
| standby_wake | pass | relock 152 ns (model 72 to 152 ns) after a lock at 3.52 µs |
| reset_in_search | pass | lock 3.52 µs after the reset, coarse 38 |
| random_phase | pass | worst of six closes locked after 46 references, first lock at reference 871 (model 871) |
| r3_ff_18.3 | pass | period within 0.36%, lock at reference 884 (model 920, -3.9%), coarse 113 |
| saved_codes_tt | pass | lock on the saved codes 34 references after START, decode offset -3 taps as found |
| saved_codes_ff | pass | the same after 35, decode offset -2 taps as found |
| lost_20.625 | pass | locked low after 6 references, `lock_lost` after 8, relock after 58 |
| lost_2_20.625 | pass | low after 6, `lock_lost` after 8, relock after 26 |
| lost_3_20.625 | pass | low after 6, `lock_lost` after 8, relock after 32 |
| extra_20.625 | pass | low after 3, `lock_lost` after 5, relock after 77 |
| lost_25.7 | pass | low after 6, `lock_lost` after 8, relock after 24 |
| lost_ff_18.3 | pass | low after 6, `lock_lost` after 8, relock after 78 |
| slip_20.625 | pass | low after 6, `lock_lost` after 8, relock after 19 |
| out_of_range | pass | flagged after 233 references at coarse 0 |
| reset_outputs | pass | no unknown output in 2,011 samples |
| reset_test | pass | no failed check after reset of akeclk_core |

The sampler offset the logic finds sits 1 to 3 taps before tap 0 at every word on the three fits, as the
freeze placed the bench's sampler.

g_T settles at code 16 in every cold start. A case whose own checks pass but whose lock lies more than 5% from
the model's is printed as MISS when it is listed in LISTED_MODEL_MISSES with its row in signoff/pending, and FAIL
otherwise; its own checks count as failures either way. start_tt_25.95 and start_ff_25.95 are such cases, both
with the logic earlier than the model. In a traced run of start_tt_25.95 on earlier fits the logic's band
search took a different path once the sampler's decision moved near tap 0: from coarse 20 it went to 22, 21,
20, 21 and back to 20, where the model went to 18, 19 and 20, and its search ended 26 references sooner.
Readings next to the final band are marginal, and a far reading after them can end early in the logic and not
in the model, because the logic's period estimate follows the free-running DCO and the model's rule for a far
reading does not.

## Start sweep

`make start-sweep` (benches/start_sweep.py) runs the cold start of the cases above, FREQUENCY and START alone,
at every word from 18 to 26 in steps of 0.05 on the tt, ss and ff fits, one seed a word (1000 to 1160, the same
at each corner), so that the gain readings cross every band at each corner. Each start is judged by the cold
cases' rule, and a start that one of the logic and the model locks and the other does not is a miss. A lock
more than 5% from the model's is counted apart and not judged. The sweep takes about 90 CPU-minutes, so it
stays out of CI, and exits non-zero on any miss.

| fits | starts | logic unlocked | model disagrees | misses | lock over 5% from the model's | worst |
|---|---|---|---|---|---|---|
| tt | 161 | 0 | 0 | 0 | 7 | -6.2% |
| ss | 161 | 0 | 0 | 0 | 17 | -6.2% |
| ff | 161 | 0 | 0 | 0 | 4 | -5.5% |

That is `python3 benches/start_sweep.py --jobs 7` on the tree of commit 2c86a02, 798 s of wall time on 8
cores, its result files judged again by the cold cases' rule on this tree with the same counts. Every lock
more than 5% from the model's has the logic earlier than the model (pending model-start-counts).

## Planted fault

The logic's `[[fault]]` (signoff/parts/logic.toml) applies tests/faults/logic_estimator_lag.patch to a copy. It
makes the g_T estimator correlate the phase step with the modulator output of the word before, the lag slip of
design review R9. The logic bench must then print a non-zero failure count. On a patched copy of this tree,
with every start written as FREQUENCY and START alone, the bench printed `failures = 11` against 0 without
the patch. Ten cold starts locked and lost the lock again, and none of the six closes of random_phase locked.
near_integer still passed, because at an integer word the estimator sees no modulator activity and keeps g_T
at 16.
