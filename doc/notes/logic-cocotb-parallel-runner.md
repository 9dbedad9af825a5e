# Parallel cases need their own cocotb runner

Seen: with two logic bench cases run at once from one `get_runner("icarus")`, most cases ended at once with no
result file and no sim.log, and one case's log held another's lines.

Cause: the runner keeps the test folder, log file and build state on itself, so the second `test()` call
overwrote what the first was using. A fresh runner can't run a test without its own `build()`.

Fix: each case builds the top in its own folder (about 2 s) with its own runner and then runs there. The
bench still builds once up front, so a top that does not compile fails every case at once.
