# The model bench at ff was killed by its own time-out

Seen: in a whole .ci/run in a fresh clone, the model bench at ff stopped with
`subprocess.TimeoutExpired` on the TDC step run (`tdc_step.sp`) after 900 s, so relock, cold_lock,
cancellation and bandwidth had no figure at ff. The same run takes about 7 CPU-minutes. It was started 16
minutes into the sign-off, while the five loop runs and the flow ran at raised priority on the 8 cores, and
got a fraction of a core.

Cause: the ngspice helpers of the model and the TDC benches (model/blocks.py, model/dco_fit.py,
benches/tdc_measure.py) and the Icarus helper of the logic bench bounded each run by seconds. On a loaded
machine that turns a slow run into a failed row.

Fix: those helpers no longer set a time-out unless a test passes one, so every bench is bounded by signoff's
`minutes` alone. The model bench at ff was then run on its own through `signoff sim` (below).
