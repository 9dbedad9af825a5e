# Model start shorter than the logic's

Seen: the model bench's cold start locked at reference 274 (1.10 us) at every corner, word and seed, while the
logic bench's cold starts at the tt and ff fits locked at references 748 to 808 (2.99 to 3.23 us) for N = 18.3
to 26 (design review W1). The cold_lock row printed the model's figure, not the logic's.

Cause: the model read each frequency over 16 references with its slope over 14 words, and re-used a reading
that the search had already taken. The calibrator holds the divider for four references before each reading,
reads for up to 67 (a 64-reference window after two for the Gray count), re-reads the last searched code and
its neighbour, spends 24 references on the division and the preset, and takes one more reading at the closing
codes to refill the period estimate. A far reading ends once the divider's count is two cycles out, which the
model did not do at all.

Fix: model/loop.py keeps the logic's counts in one table (`LOGIC_COUNTS`, keyed by module and parameter) and
replays the calibrator's sequence from it, far readings ending as the logic's do, two references after the
count runs out. tests/test_model_loop.py reads the same parameters from rtl/ and fails on any difference. In the
logic bench of this tree every cold start now lies within 2.7% of the model's for the same word and blocks
(cold_20.625 at reference 779 against the model's 770, r3_ff_18.3 at 808 against 830), and a case fails past 5%.
The model's far readings end within about two references of the logic's (11, 29 and 22 references against 12,
27 and 24 at N = 20.625 on the tt fits), and its loop close comes one reference before the logic's.

## After the measured start

Seen: once the logic measured its own period and sampler offset (a free run of 96 references at the searched
band, FIND_REFS), the model without that stage lay 12% behind every cold start. With the free run added to the
model, 14 of the 15 cold starts lie within 5%, but start_ff_25.95 locks at reference 851 against the model's
915 (-7.0%) and start_tt_25.95 at -5.0%.

Cause: in a traced run of start_ff_25.95 the logic's first band reading (coarse 64, 5% from the target) ended
after 23 references and the one at coarse 60 after 46, where the model read all 67 of each. The logic's
period estimate now follows the free-running DCO from reset, so its phase words at a far band differ from the
model's, which still decodes with the target's period, and the count runs out of the near-slope rule sooner.

Fix: not made yet. The bench prints the case as MISS with its row (model-start-counts) in signoff/pending, and
its own checks still count as failures. The model's far reading must take the period estimate the logic
holds at that point.
