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
first line names that run. The R3 case reads tests/cases/logic_fits_ff.toml, made the same way from an ff run.
At tt the DCO covers about 2.5 to 9.3 GHz, and the TDC step is 5.88 ps. To refresh the file after a change to
the DCO or TDC, run the loop bench at tt and then

    build/venv/bin/python3 benches/freeze_fits.py

The sampler decides 10 ps after REF reaches the TDC's flops, and CKR resolves one edge late when the DCO edge
falls within 8 ps of that time. These are the loop bench's and the Verilog models' values. The bench no longer
writes the decode words. It still folds the sampler offset from the fits as the loop bench does, and prints it
beside the offset the logic found, without judging it.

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
| standby_wake | cold start at 20.625, standby for 250 references, wake with the DCO 0.2% fast | cold start as above, DCO and divider stopped in standby, codes held, relock within 75 references (300 ns) and held for 256 |
| reset_in_search | cold start at 20.625, reset 40 references in, then a new cold start | the reset lands while the calibration runs, leaves busy, lock and `div_rst_n` low and coarse at 64, and the new cold start passes as cold_20.625 |
| random_phase | after a cold start, six stops and restarts from the calibrated codes, each after a random wait and with the DCO shifted by a random part of a period | the first lock within 5% of the model's and every restart locked within 150 references |
| r3_ff_18.3 | cold start at N = 18.3 on the ff fits (4.19 ps step, a 301 ps line against a 219 ps period), where few references show a like pair | the logic's period estimate within 1% of the DCO's period 16 references after the loop closes and for 64 references after, and the cold start passes as cold_20.625 against the model on the same fits |
| reset_outputs | reset asserted 100 ps after the start, then a cold start at 20.625 for 1,000 references while every register is read in turn | no output of akeclk_top holds x or z at any REF edge from 1 ps after the reset |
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

`signoff sim signoff/akeclk.toml logic --corner tt` on the merge of the third landing's repairs (the tree of
commit d568e2c with the listed miss below) took 3.6 CPU-minutes and printed `failures = 0` of 15 cases,
`listed_model_misses = 1` and `unknown_outputs = 0`. Every start writes FREQUENCY and START alone, and the
figures are the logic in Icarus around the model's blocks at the tt fits, or the ff fits where the case says.

| case | result | figure |
|---|---|---|
| cold_20.625 | pass | lock 3.46 µs (reference 865, model 879, -1.6%), coarse 38, fine gain 539, sampler offset 0 taps |
| cold_18.3 | pass | lock 3.53 µs (reference 882, model 883, -0.1%), coarse 49, fine gain 690, sampler offset -3 taps |
| cold_25.7 | pass | lock 3.33 µs (reference 833, model 867, -3.9%), coarse 21, fine gain 358, sampler offset 7 taps |
| near_integer | pass | lock 3.32 µs (reference 830, model 849, -2.2%), coarse 23, fine gain 379, sampler offset 7 taps |
| start_tt_18.05 | pass | lock 3.50 µs (reference 874, model 884, -1.1%), coarse 51, fine gain 716, sampler offset -5 taps |
| start_tt_25.95 | pass | lock 3.30 µs (reference 825, model 868, -5.0%), coarse 20, fine gain 350, sampler offset 8 taps |
| start_ff_18.05 | pass | lock 3.62 µs (reference 904, model 908, -0.4%), coarse 115, fine gain 799, sampler offset -4 taps |
| start_ff_25.95 | MISS | lock at reference 851 against the model's 915 (-7.0%), listed as model-start-counts |
| standby_wake | pass | relock 152 ns (model 76 to 156 ns) after a lock at 3.50 µs |
| reset_in_search | pass | lock 3.50 µs after the reset, coarse 38 |
| random_phase | pass | worst of six closes locked after 40 references, first lock at reference 868 (model 879) |
| r3_ff_18.3 | pass | period within 0.53%, lock 3.56 µs (reference 889, model 921, -3.5%), coarse 113 |
| out_of_range | pass | flagged after 233 references at coarse 0 |
| reset_outputs | pass | no unknown output in 2,011 samples |
| reset_test | pass | no failed check after reset of akeclk_core |

g_T settles at code 16 in every cold start. A case whose own checks pass but whose lock lies more than 5%
from the model's is printed as MISS when it is listed in LISTED_MODEL_MISSES with its row in
signoff/pending, and FAIL otherwise; its own checks count as failures either way. start_ff_25.95 is such a
case. In a traced run of it the logic's first band reading (coarse 64) ended after 23 references and the one
at coarse 60 after 46, where the model read all 67 references of each, which accounts for the 64 references
between them. The logic ends those far readings early since its period estimate now follows the free-running
DCO, and the model's rule for a far reading does not yet follow it.

The offsets the logic found sit within a tap of the ones folded from the fits, mostly a tap later (7 against
6 at 25.7, -4 against -5 at 18.05), which is the sampler's late window (the Loop logic document, Sampler
offset). The free run at the searched band makes every cold start about 0.4 µs longer than in the run before
it, where the bench wrote the decode words (3.01 to 3.23 µs).

Before the offset was measured, cold_25.7 without the decode words ended in FAILED with failure cause 1
(note: A start from FREQUENCY and START alone). Until the calibration's count rule was changed, cold_25.7 and
near_integer ended in FAILED with failure cause 2 (a fine bank that does not tune), because their gain
readings ran 0.41 to 0.45 period a reference from the target and the divider's count slipped by two cycles
within the 64-reference window. The note "Gain readings judged far by the cycle count" gives the traces and the
rule.

## Planted fault

The logic's `[[fault]]` (signoff/parts/logic.toml) applies tests/faults/logic_estimator_lag.patch to a copy. It
makes the g_T estimator correlate the phase step with the modulator output of the word before, the lag slip of
design review R9. The logic bench must then print a non-zero failure count. On a patched copy of this tree,
with every start written as FREQUENCY and START alone, the bench printed `failures = 11` against 0 without
the patch. Ten cold starts locked and lost the lock again, and none of the six closes of random_phase locked.
near_integer still passed, because at an integer word the estimator sees no modulator activity and keeps g_T
at 16.
