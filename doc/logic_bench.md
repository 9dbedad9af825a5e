# Logic bench

The logic bench (benches/logic_bench.py, bench `logic`) runs the whole logic, `akeclk_top`, in Icarus under
cocotb and closes its loops around the model's blocks. The DCO, the divider and its sampler, and the TDC are
Python (model/edges.py), edge for edge as rtl/tb/model_dco.sv and rtl/tb/model_divider.sv build them, with the
DCO's period taken from the fitted period model and the TDC's step and offset from the same fits as the model
bench. Each case drives the logic through its register port only, as firmware would, and reads its pins and
RESULT register. The bench also runs the core's own reset test (rtl/tb/tb_core_reset.sv), which fails on any
unknown output of akeclk_core after reset.

## Block parameters

The bench runs no transistors. It reads tests/cases/logic_fits_tt.toml, which benches/freeze_fits.py made from
the DCO and TDC runs of a tt loop bench run (`signoff sim signoff/akeclk.toml loop --corner tt`). The file's
first line names that run. The R3 case reads tests/cases/logic_fits_ff.toml, made the same way from an ff run.
At tt the DCO covers about 2.5 to 9.3 GHz, and the TDC step is 5.88 ps. To refresh the file after a change to
the DCO or TDC, run the loop bench at tt and then

    build/venv/bin/python3 benches/freeze_fits.py

The sampler decides 10 ps after REF reaches the TDC's flops, and CKR resolves one edge late when the DCO edge
falls within 8 ps of that time. These are the loop bench's and the Verilog models' values. The decode words
(period preset, restart lag and sampler offset) are folded from them as the loop bench does.

## How a reference is stepped

Each REF period is 4 ns. At the rising edge the Python side runs the DCO and divider up to the edge with the
codes and `p` that the logic wrote at the last falling edge, then applies `div_rst_n`, `dco_en` and `tdc_en`.
At REF + 1.5 ns it drives the 72-bit TDC word and `div_r`, `div_f` (the sampler's third edge at 2.5 GHz has
passed by then). Register writes are set up with the words and sampled by the logic on the falling edge, where
the codes and `p` are read back. Icarus takes about 20 ms a reference on this logic, so every case is bounded by
a count of references.

## Cases and pass rules

Every case runs on its own simulation with a fixed seed. The model's own cold start (model/loop.py, same blocks
and word) gives the coarse code, the fine-gain word and the g_T code that the logic must agree with.

| case | what is run | passes when |
|---|---|---|
| cold_20.625 | cold start at N = 20.625 (5.15625 GHz) | locked within 2,500 references (10 µs) and held for 256 more, no failure, lost-lock or refused-write flag, coarse within one code, fine-gain word within 10% and g_T within 3 codes of the model's |
| cold_18.3 | cold start at N = 18.3 | as cold_20.625 |
| cold_25.7 | cold start at N = 25.7 | as cold_20.625 |
| near_integer | cold start at N = 25 + 2^-20 | as cold_20.625 |
| standby_wake | cold start at 20.625, standby for 250 references, wake with the DCO 0.2% fast | cold start as above, DCO and divider stopped in standby, codes held, relock within 75 references (300 ns) and held for 256 |
| reset_in_search | cold start at 20.625, reset 40 references in, then a new cold start | the reset lands while the calibration runs, leaves busy, lock and `div_rst_n` low and coarse at 64, and the new cold start passes as cold_20.625 |
| random_phase | after a cold start, six stops and restarts from the calibrated codes, each after a random wait and with the DCO shifted by a random part of a period | every restart locks within 150 references |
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

`signoff sim signoff/akeclk.toml logic`, run on commit a291e92 with akeclk_top's dither at 18 bits, took 68 s
and printed `failures = 0` of 11 cases and `unknown_outputs = 0`.

| case | result | figure |
|---|---|---|
| cold_20.625 | pass | lock 3.07 µs, coarse 38, fine gain 542, g_T 16 |
| cold_18.3 | pass | lock 3.13 µs, coarse 49, fine gain 683, g_T 16 |
| cold_25.7 | pass | lock 3.00 µs, coarse 21, fine gain 356, g_T 16 |
| near_integer | pass | lock 2.99 µs, coarse 23, fine gain 379, g_T 16 |
| standby_wake | pass | relock 152 ns after a lock at 3.11 µs |
| reset_in_search | pass | lock 3.12 µs after the reset, coarse 38 |
| random_phase | pass | worst of six closes locked after 39 references |
| r3_ff_18.3 | pass | period within 0.53%, lock 3.24 µs, coarse 113 |
| out_of_range | pass | flagged after 134 references at coarse 0 |
| reset_outputs | pass | no unknown output in 2,013 samples |
| reset_test | pass | no failed check after reset of akeclk_core |

The model's fine-gain words for the four cold starts are 536, 679, 360 and 375, so the logic's are within 1.6%
of them. In r3_ff_18.3 the bands 112 and 113 both read 0.048 period a reference from the target, and the
logic keeps the one that its own readings put nearer.

No case misses. Until the calibration's count rule was changed, cold_25.7 and near_integer ended in FAILED with
failure cause 2 (a fine bank that does not tune), because their gain readings ran 0.41 to 0.45 period a
reference from the target and the divider's count slipped by two cycles within the 64-reference window. The
note "Gain readings judged far by the cycle count" gives the traces and the rule. Mending them moved the band
chosen in r3_ff_18.3, and its period estimate then missed by a hair, which the note "Period estimate at the loop
close" explains. The cold starts now take one reading more, about 0.28 µs.

## Planted fault

The logic's `[[fault]]` (signoff/parts/logic.toml) applies tests/faults/logic_estimator_lag.patch to a copy. It
makes the g_T estimator correlate the phase step with the modulator output of the word before, the lag slip of
design review R9. The logic bench must then print a non-zero failure count. On a patched copy of this tree the
bench printed `failures = 7` against 0 without the patch. Six cold starts locked and lost the lock again, and
none of the six closes of random_phase locked. near_integer still passed, because at an integer word the
estimator sees no modulator activity and keeps g_T at 16.
