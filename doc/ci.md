# Continuous integration

.ci/run builds the environment and the logic, runs `signoff run` on every configuration and runs the tests
beside it at low priority. At the end it prints its wall time and the CPU of every process it waited for.
CI must finish within 120 minutes on a machine with 2 cores, so the whole run has 240 CPU-minutes.

## CI budget

Every bench prints `cpu_min` (the CPU of the bench and every process it waited for) beside `budget_cpu_min`,
its budget for one run at one corner, from benches/cpu_budget.py. The loop bench prints a budget and the CPU
for each of its runs instead. signoff runs the dco and tdc benches at -40 and 125 C at every corner, and
reruns a bench at every corner for each of its planted faults, so the runs column counts those too.

| item | runs in CI | budget a run (CPU-min) | budget in CI (CPU-min) | measured a run (CPU-min) | measured in CI (CPU-min) |
|---|---|---|---|---|---|
| build (venv, RTL, synthesis) | 1 | 2 | 2 | 0.5 without the venv | 0.5 |
| tests | 1 | 8 | 8 | 7.4 | 7.4 |
| flow | 1 | 25 | 25 | 156 | 156 |
| logic, and its fault | 2 | 7 | 14 | 6.8 | 13.6 |
| loop | 3 | 25 | 75 | 102 to 129 | 346 |
| div | 3 | 7 | 21 | 11.9 | 36 |
| dco | 6 | 2 | 12 | 2.1 to 2.2 | 13 |
| tdc, and its fault | 12 | 1.5 | 18 | 1.4 to 1.5 | 17 |
| tdc_mismatch | 3 | 4 | 12 | 3.9 | 12 |
| model, and its fault | 6 | 2.5 | 15 | 5.9 to 6.5 | 37 |
| outbuf | 3 | 0.2 | 0.6 | | |
| spur (not built) | | | 15 | | |
| frequency step (in the loop's settling run since commit 97867ee) | | | 2 | | |
| phase sweep (out of CI) | | | 10 | 44 to 75 | |
| jitter (not built) | | | 10 | | |
| total | | | 240 | | about 600 |

The measured column is from `signoff sim signoff/akeclk.toml BENCH --corner tt` of this tree on the
schematic, one bench or two at a time on a shared 8-core machine, for dco, div, tdc, tdc_mismatch, model and
logic, multiplied by the runs in CI. The loop's figure is a corner's settling and transistor runs
in the .ci/run of commit e6a6952 (below), and the flow's is from the Logic flow
document. The phase sweep's is one run of `make phase-sweep` (the Phase sweep document, CPU). The tests'
figures are `python3 -m pytest -q --durations=25 tests`, before on an idle machine and after beside
two benches. outbuf was not timed.

The budget is missed by the loop and the flow, which between them take 474 of about 590 CPU-minutes, and by
the div, dco and model benches. The open row ci-time in signoff/pending says so.

The .ci/run of commit 9d9a5e5, in a fresh clone with an empty HOME on 8 cores, took 4,432 s of wall time
and 30,091 CPU-seconds (502 CPU-minutes). Its table of bench runs gave the loop 91, 90 and 95 CPU-minutes at
ff, ss and tt (276 in all), the flow 82, the div bench 38, the model 15, the dco, tdc and tdc_mismatch benches
13, 10 and 14, the logic 3.6 and the fault reruns 24. The loop's printed budgets are about twice its runs' cost,
because they take 50 CPU-microseconds a device and time point where these runs took about 21.

The .ci/run of commit b4d1585, in a fresh clone with an empty HOME on 8 cores, took 6,690 s of wall time and
47,660 CPU-seconds (794 CPU-minutes), and ended SIGNOFF OPEN with 550 tests passed and one expected failure.
Its table of bench runs gave the loop 137, 138 and 143 CPU-minutes at ff, ss and tt (419 in all), the flow
151, the div bench 48, the model 22, the dco, tdc and tdc_mismatch benches 26, 17 and 22 and the logic 5.
A `make lock-typical` in another fresh clone with an empty HOME ran beside it at the lowest scheduling share.
It built its environment, fitted the blocks and printed the model's start. Its settling run then reached only
reference 9 before the bench's 115-minute limit, so it gave no row; that run says nothing of the loop, whose
tt runs in the .ci/run met their rows.

The project's CI run of commit 8a2ad52 (the code of b4d1585) did not finish within its 7,200 s. Its spec
check took 6,689 s and failed logic_bench and logic_reset, because the logic bench had not finished after
its 15-minute wall-clock limit: it runs at the default priority beside the loop and flow benches, which raise
theirs, and it takes about 5 CPU-minutes. The fault reruns and the tests had not finished when the run was
stopped.

Two changes followed, and neither eases a row:
- The loop filter forms one product a gain path instead of six (the Logic flow document, The loop filter
  with one product a gain path): 23,696 routed cells against 27,794, and the flow bench's CPU fell from 151
  to 88.3 minutes between the two .ci/runs.
- The logic bench's wall-clock limit is 45 minutes, and the scripts' and tests' own time-outs in seconds are
  gone, so that only signoff's minutes bound a run.

A third was tried and not kept: a 6 ps largest step in the loop decks, which stops at the first REF edge
(note: XSPICE devices tighten the loop decks' step control).

The .ci/run of commit 0134028, in a fresh clone with an empty HOME on 8 cores, took 5,020 s of wall time and
35,537 CPU-seconds (592 CPU-minutes). It ended SIGNOFF OPEN, with 22 of 26 spec items met (only the pending
ref_spur, power, relock and jitter rows failed) and 3 of 3 faults caught, and 550 tests passed with one
expected failure. Its spec check took 4,509 s and its fault reruns 444 s. The tests ran at low priority
beside the sign-off for 4,057 s.

| bench | .ci/run of commit b4d1585 (CPU-min) | .ci/run of commit 0134028 (CPU-min) | .ci/run of commit e431907 (CPU-min) |
|---|---|---|---|
| loop, ff / ss / tt | 137 / 138 / 143 | 112.2 / 110.3 / 116.8 | 109.4 / 86.1 / 87.3 |
| flow | 151 | 88.3 | 99.2 |
| div | 48 | 35.8 | 42.9 |
| model | 22 | 18.4 | 17.7 |
| dco, tdc, tdc_mismatch | 26, 17, 22 | 15.2, 11.9, 17.1 | 17.3, 13.2, 16.7 |
| logic | 5 | 4.7 | 5.1 |
| fault reruns | | 30.8 | 28.6 |
| all benches | 750 | 561.5 | 523.5 |

Only the flow's drop comes from a change in this tree. The other benches simulate the same circuits and logic behaviour, so their lower
figures come from the machine: this run had nothing beside it, while a `make lock-typical` ran beside the
earlier one. The loop's runs at tt were the settling run 44.8, the two step runs 25.4 and 25.3, the
transistor run 20.3 and the loaded DCO's start 1.0 CPU-minutes.
After that run, alone on the machine, `make lock-typical` in another fresh clone of commit 0134028 with an
empty HOME took 47.8 minutes of wall time and 119.5 CPU-minutes and met the loop's four rows at tt.

Commit 97867ee made one settling run a corner carry both steps that the model is compared on, and removed
the two step runs (the Closed loop document, The two steps against the model). The .ci/run of commit
e431907, in a fresh clone with an empty HOME on 8 cores with nothing beside it, took 6,257 s of wall time
and 33,397 CPU-seconds (557 CPU-minutes). It ended SIGNOFF OPEN with 22 of 26 spec items met (only the
pending ref_spur, power, relock and jitter rows failed) and 3 of 3 faults caught, and 537 tests passed with
one expected failure. The spec check took 5,748 s, the fault reruns 405 s and the tests, beside them at low
priority, 3,017 s. The loop's CPU fell from 339 to 283 minutes: each corner's settling run took 64.9 (tt and
ss) and 82.4 (ff) CPU-minutes over 45, 48 and 55 references, against about 95 for the settling and two step
runs before. The wall time rose by 1,237 s, because one run now carries all the references of a corner: the
ff settling run, 55 references to a lock held at reference 51 after the frequency step, was the sign-off's
longest job, and the loop bench at ff took 91 minutes of its 115 (the settling run 87). The flow and div benches read higher
than in the run of commit 0134028 with the same circuits and logic; they shared the machine with the loop
runs for longer.

## Where the loop runs' CPU goes

The tt settling deck that the loop bench of commit 850c825 writes (`--runs settle --settle-refs 16`, alone on
an 8-core machine) took 17 references in 18.1 CPU-minutes over 28,411 time points, about 1,670 points a
reference and 21 us a device and point over 1,816 devices. A profile put 85% of its CPU in the BSIM-CMG
model's evaluation, every device at every point. The 3 ps largest step alone forces 333 points a
nanosecond.

We split each reference at its REF rising edge r into the edge (r - 0.25 ns to r + 0.35 ns), REF high (to
r + 2 ns, the lines parked) and REF low (to r + 3.75 ns, the lines running), and measured points and CPU over
references 3 to 5 of the tt settling deck (13.75 to 25.75 ns, before the divider's release) and 14 to 16 of
the tt transistor deck (the same parts from 57.75 ns), with `rusage` at each boundary on copies of the decks.

| deck, references 3 to 5 or 14 to 16 | edge | REF high | REF low | total | a reference |
|---|---|---|---|---|---|
| settling, commit a7ac201: points | 1,128 | 1,826 | 1,949 | 4,903 | 1,634 |
| settling, commit a7ac201: CPU (s) | 47.3 | 85.8 | 120.8 | 253.9 | 84.6 |
| transistor, commit a7ac201: points | 1,075 | 1,683 | 1,806 | 4,564 | 1,521 |
| transistor, commit a7ac201: CPU (s) | 72.4 | 99.7 | 94.6 | 266.7 | 88.9 |
| settling, this tree (output buffer out): points | 1,115 | 1,787 | 1,908 | 4,810 | 1,603 |

The lead before the settling stretch (0 to 13.75 ns) took 244 CPU-seconds over 5,553 points, and the
transistor deck's lead 1,085 over 21,800. The CPU figures of the first four rows come from runs beside a few
others, and the last row's CPU is left out because it ran with the machine loaded twice over.

Each lever, measured on the same references of the tt settling deck (points, then CPU where the machine
allowed it):

| lever | points | CPU (s) | kept |
|---|---|---|---|
| none (commit a7ac201) | 4,903 | 253.9 | |
| gear from an operating point, 3 ps | 5,204 | 181.9 | no: at ff it took 2% more points and 7% more CPU than trap, side by side |
| gear, 6 ps | 3,848 | 162.7 | no: stops at ff |
| gear, 6 ps, no pace, no output buffer | 2,624 | 120.6 | no: its whole runs stopped at tt (70.1 ns) and ff (6.1 ns) |
| gear, 6 ps, pace and breakpoints after each REF fall, no output buffer | 3,289 | 176.3 | no: stops at ff (17.1 ns) |
| gear, 10 ps, breakpoints every 5 ps after each fall | 3,959 | 172 | no: stops at ff |
| the TDC's en tied low (both lines parked), 3 ps | | 56 against 75 a reference, on the deck of commit 850c825 | not built: at 6 ps with gear it stopped 63 ps in; a window before REF is a product change |
| output buffer out, trap, 3 ps | 4,810 | | yes, 1.9% |

The note "The settling run's step and integration method" gives every stop and why none of the larger steps
was kept. At a 3 ps step the step alone sets 83% of the kept deck's points, so no lever at that step can
bring the settling run to a third of its CPU a reference.

The flow's detailed routing took 58.2 of the flow's 84 CPU-minutes in an ORFS run of this tree on 3 threads
(note: Detailed routing passes). Its first three passes reroute the whole block whatever the count, and the
block is clean after five, so only fewer violations per pass can save. A global-route layer adjustment of 0.5
on the signal layers, applied at global routing from the same CTS result, left 4,220 violations after the
first pass against 4,850 and saved 10.3 CPU-minutes (18%) with the same rows, but it is not kept until the
whole flow has run with it from the floorplan.

## Tests

Every test still runs in CI. The two tests that compare a behavioural block with its transistors used to
refit the block at tt, as the dco and loop benches do. They now read a recorded fit from tests/cases, which
the test file itself writes with `--write`, and one fresh transistor run checks that the record still fits
the cell. Changing a cell then fails the test until its record is written again.

| test | before (s) | after (s) | change |
|---|---|---|---|
| test_div_cosim.py | 184 | 63 | recorded delay fit, one run of the fit's deck with `xtrtol=7` |
| test_dco_behav.py, the transistor comparison | 56 | 3.7 | recorded tt fit, one transient at (100, 50) |
| test_rtl_top.py, band search sign swapped | 38.7 | 1.9 | tb_top ends at the first failed check (END_AT_FAILURE) |
| whole suite | 660 | 446 | |

The four traced loops of test_rtl_core_unchanged.py (29 to 51 s each) and the cold starts of test_rtl_top.py
(6 to 44 s each) are now the slowest. They are RTL runs that no bench makes, and each compares every
reference, so they were left as they are. test_rtl_core.py still runs tb_core_reset as the logic bench
does (3.4 s).

The .ci/run of commit a25a0a0, in a fresh clone with an empty HOME on 8 cores, took 4,614 s of wall time and
29,195 CPU-seconds (487 CPU-minutes). Its spec check took 4,202 s and its fault reruns 332 s, and the tests
(537 passed, one expected failure) ran beside the sign-off for 2,809 s. Its table of bench runs gave the loop
227 CPU-minutes (settling runs 58.1, 49.3 and 57.7 at tt, ss and ff), the flow 92.8, the div bench 37.9,
the dco, tdc and tdc_mismatch benches 18.6, 14.2 and 17.7, the model 16.7, the logic 4.9 and the fault reruns
25.1. The ff settling run started 10 minutes into the run and locked at reference 38 against 51 before (note:
Settling run length at ff). Its verdict was SIGNOFF FAIL for one reason only: the relock row, pending until
then, was met at every corner, so its pending row had to go. The other failures were the pending ref_spur,
power and jitter rows.

The .ci/run of commit e6a6952, in a fresh clone with an empty HOME on 8 cores, took 5,990 s of wall time and
35,060 CPU-seconds (584 CPU-minutes), and ended SIGNOFF OPEN with 23 of 26 spec items met (only the pending
ref_spur, power and jitter rows failed) and 3 of 3 faults caught; 542 tests passed with one expected failure.
A `signoff sim` of the loop bench at tt shared the machine for its first 50 minutes. Its spec check took
5,519 s and its fault reruns 400 s, and the tests ran beside the sign-off for 4,072 s. It is the first with
both loop runs started through the registers with DECODE at its reset value and the transistor run at
N = 25 (note: The loop runs started as the product starts). Its table of bench runs:

| bench | CPU-minutes | against the .ci/run of commit a25a0a0 |
|---|---|---|
| loop | 345.5: ff 129.1, ss 102.4, tt 114.0 | 226.8 |
| loop settling runs | 71.6, 59.9 and 68.4 at ff, ss and tt over 54, 54 and 58 references | 57.7, 49.3 and 58.1 over 42, 41 and 46 |
| loop transistor runs | 55.2, 41.8 and 44.1 over 30 references | 18 to 22 over 11 |
| flow | 82.9 | 92.8 |
| div | 34.1 | 37.9 |
| dco, tdc, tdc_mismatch | 16.2, 12.6, 16.9 | 18.6, 14.2, 17.7 |
| model | 15.4 | 16.7 |
| logic | 3.5 | 4.9 |
| fault reruns | 29.5 | 25.1 |
| all benches | 556.6 | 454.7 |

The product's start adds the twelve references before the divider's release to every loop run, and the
transistor run at N = 25 carries ten references after its base word and three for its REF step; the
transistor runs went from about 60 to 141 CPU-minutes and the settling runs from 165 to 200. The ff settling
run was again the longest job. The budget of 240 CPU-minutes is missed by more than before (ci-time).

The .ci/run of commit 2c86a02, in a fresh clone with an empty HOME on 8 cores with nothing else running, took
6,274 s of wall time and 40,009 CPU-seconds (667 CPU-minutes), and ended SIGNOFF OPEN with 23 of 26 spec items
met (only the pending ref_spur, power and jitter rows failed) and 3 of 3 faults caught; 578 tests passed with
one expected failure. Its spec check took 5,617 s and its fault reruns 553 s, and the tests ran beside the
sign-off for 4,090 s. The loop runs took the same time points and gave the same rows as in the .ci/run of
commit 38210ae, but every bench took more CPU on the same circuits: the tt settling run 75.0 CPU-minutes over
97,697 points, 25.5 CPU-microseconds a device and time point against 19.9, and the dco bench 3.4 to 3.8
CPU-minutes a run against 2.1 to 2.2. The model bench's 128 cancellation starts add about 45 CPU-seconds a
corner and the logic bench's four new cases about a CPU-minute.

| bench | CPU-minutes |
|---|---|
| loop | 379.7: ff 140.9, ss 113.8, tt 125.0 |
| loop settling runs | 75.1, 67.3 and 75.0 at ff, ss and tt over 54, 54 and 58 references |
| loop transistor runs | 63.4, 45.6 and 48.2 over 30 references |
| flow | 92.1 |
| div | 36.3 |
| dco, tdc, tdc_mismatch | 21.7, 15.7, 18.8 |
| model | 18.7 |
| logic | 6.1 |
| fault reruns | 43.6 |
| all benches | 632.7 |
