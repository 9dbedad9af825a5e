# Noise rows in the configuration the product does not run

Seen: the model bench printed jitter_residue_ps = 1.31 ps at tt from an undithered modulator and
jitter_residue_dithered_ps = 2.70 ps beside it, while the cancellation row forced a 20-bit dither, and the logic
resets with dither_en = 1 (the design review, W3). The width was written twice, in model/figures.py and
model/loop.py, and the model's Settings() defaulted to no dither.

Cause: the dither was added to the cancellation run only, to give the modulator noise at f_ref/2, and the
jitter terms kept the earlier configuration.

Fix: Settings() is the logic's reset configuration (dither on at model.loop.DITHER_BITS, cancellation on, g_T
from the estimator), every row uses it, and tests/test_model_reset.py fails when the reset values in
rtl/config_regs.sv or akeclk_top's DITHER_BITS differ from it. The relock and cold lock run dithered too,
which showed that the width also decides the relock (note: Dither width and relock). At the chosen 18 bits the
residue at tt is 2.43 ps.
