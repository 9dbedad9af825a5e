# Detailed routing time

In the first complete run on the real RTL (20,904 cells, `signoff sim` on four threads, machine shared with
other simulations) detailed routing took 33 of the flow's 54 minutes. Its first four passes over the block
used 20.0, 20.9, 14.8 and 8.5 CPU minutes and left 4,159, 873, 705 and 12 violations, which three short
passes on the remaining tiles cleared. The CPU time was only about 2.3 times the wall time, so the four
threads did not run all the time.

A run with the placement spread out (35% utilisation and 0.45 target density instead of 45% and 0.60)
started from 3,867 violations and reached 660 after the second pass, but each pass still took about
20 CPU minutes, so we stopped it and kept the denser floorplan, whose die is smaller.

The time follows the cell count. In a plain hierarchical `yosys synth` of the same RTL the loop filter is
12,066 of the 24,927 generic cells. It forms six wide products each reference (the three error terms times
the proportional and the integral gain), so that module is where a shorter flow would come from.

Later: the loop filter forms one product a gain path (the error summed first), 6,757 generic cells against
12,348 for the module, and the routed block has 23,696 cells against 27,794. Its `signoff sim` flow run took
94.4 CPU-minutes, 63.4 of them in detailed routing (the Logic flow document, The loop filter with one product
a gain path).
