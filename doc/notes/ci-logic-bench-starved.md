# The logic bench starved past its wall-clock limit in CI

Seen: the project's CI run of commit 8a2ad52 stopped at its 7,200 s. Its spec check took 6,689 s and failed
logic_bench and logic_reset with "the command of bench logic had not finished after 15 minutes". The fault
reruns and the tests had not finished when the run was stopped.

Cause: the logic bench needs about 5 CPU-minutes, but it runs at the default priority, while the loop bench
(its settling and transistor runs) and the flow bench raise theirs to nice -5. With the three corners' loop
runs and the flow's four threads on 8 cores, it got a fraction of a core, and its 15-minute limit was a
limit by wall time. The whole run was over its time as well: the sign-off's benches took about 750
CPU-minutes, the flow 151 of them.

Fix: the logic bench's limit is 45 minutes, and the scripts' and tests' own time-outs in seconds are gone,
so only signoff's minutes bound a run. The loop filter forms one product a gain path (the Logic flow
document, The loop filter with one product a gain path), which took the flow from 151 to 88.3 CPU-minutes.
The .ci/run of commit 0134028 took 5,020 s and 592 CPU-minutes, and the logic bench finished in it
(4.7 CPU-minutes). The priorities stay as they are: the loop's settling runs are the longest jobs of the
sign-off, and the wall time still rests on the loop's CPU (ci-time).
