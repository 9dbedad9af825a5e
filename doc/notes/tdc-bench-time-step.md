# TDC bench time step

The TDC bench took 340 to 400 CPU-seconds a run at a 1 ps maximum step, and with two temperatures at each
corner it runs six times in the sign-off and six more when the planted TDC fault is checked. Those runs
come before the loop bench in signoff's order, so they also set when the settling runs start.

We reran the bench at a 2 ps maximum step on the header and netlist of each corner and temperature from
the .ci/run of commit 5cc04cd and compared it with that run's own figures.

| corner, temperature | step 1 ps / 2 ps (ps) | range 1 ps / 2 ps (ps) | CPU 1 ps / 2 ps (s) |
|---|---|---|---|
| tt, -40 C | 5.331 / 5.427 | 378.5 / 385.3 | 395 / 179 |
| tt, 125 C | 6.408 / 6.468 | 455.0 / 459.2 | 378 / 188 |
| ss, -40 C | 7.050 / 7.183 | 500.5 / 510.0 | 349 / 201 |
| ss, 125 C | 8.610 / 8.614 | 611.3 / 611.6 | 341 / 158 |
| ff, -40 C | 4.143 / 4.180 | 294.2 / 296.8 | 373 / 190 |
| ff, 125 C | 4.969 / 4.969 | 352.8 / 352.8 | 361 / 182 |

The coarser step reads up to 1.9% more on the step and 1.9% more on the range. The binding figures keep
their margins: the step at ss is 8.6 ps against 14, and the range at ff and -40 C is 297 ps against 260.
The bench now runs at 2 ps. The mismatch bench keeps its 1 ps runs, because it places single flop offsets
against each other.

A larger step is not open to us. The model's TDC fit at a 4 ps maximum step stopped with 'Timestep too
small' 38 ps after a REF edge, where the sense-amplifier flops regenerate, as the loop decks do.
