# Gain readings judged far by the cycle count

Seen: the cold starts at N = 25.7 and at 25 + 2^-20 in the logic bench ended in FAILED with failure cause 2
(fine bank does not tune). In a traced run of cold_25.7 the reading at fine 48 ran 0.45 period a reference slow
of the target. Its slope over the first eight words read 0.456, which is right, and its words stayed placed for
14 references after the base, well past the eighth word. The divider's cycle count had slipped by two against
the reference count at reference 61 of the 64, though, so the reading was judged far and the calibration
stopped. At 25 + 2^-20 the fine-48 reading (0.42 period a reference slow) slipped by two at reference 63.

Cause: a reading counted as near only when its count had not slipped by two. A drift of d periods a reference
moves the count by 64 d / N cycles over the window, and the count can read one more than that depending on
where it starts, so any drift above about N / 64 (0.4 period a reference at N = 26) can slip two. The slope's
own limit is 0.6. The gain readings sit 16 codes either side of mid fine, about 0.35 period a reference at the
top of the range before the band's own offset is added, so they land in that gap. The slope was never the
problem. The eight words end about nine references after the base, which is 5.4 periods at the 0.6 limit and
still inside the six periods or so that the open-loop decode can place.

Fix: the count now has to agree with the slope rather than stand still. A count two cycles out ends the reading
unless the slope is in and under the near limit and the count has moved at most three cycles in the slope's own
direction. A near slope moves the count by at most 64 x 0.6 / 18 = 2.1 cycles, plus one for the start. The
decoder's candidates lie two (or four) periods apart, so an aliased slope is off by at least two periods a
reference and moves the count by at least 2 x 64 / 27 - 1.1 = 3.6 cycles, or against the slope's sign. Before
the slope is in (about twelve references) no DCO under the near limit can slip two cycles, so the far readings
of the band search still end as early as they did. The tb_top case with 7 MHz fine steps at N = 25.7 fails
with cause 2 on the old rule and passes on the new one.
