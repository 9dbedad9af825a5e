# Setup at the slow corner on the cancellation path

In the .ci/run of commit e3a5285 the routed logic missed setup at the slow corner by 545.63 ps
(flow.slack_slow_ps), where the .ci/run of commit 9d9a5e5 had met it with 219 ps. The worst path is the same
one as before, from the cancellation history (`core.cancel.history[105]`) through MA8, the g_T product and the
loop filter's products to `core.filter.fine[22]`, mapped as ripple chains of FAx1 cells. The tree between the
two runs differs on that path only in its surroundings: the decode's new base search and the period restart
add about 2.6% of logic elsewhere, and placement and repair came out differently. The fast corner met with
17.81 ps and routing had no violation.

Fix, not yet timed: MA8 is now formed from a running sum of the seven older taps, updated as the history
shifts, so the eight-tap adder tree is no longer on the path (exact against the tree over 300,000 random
cycles, and the RTL unit and traced-loop tests unchanged). No flow run has been made of it. If the path
still misses, the next steps are the loop filter with one product a path or a register on the correction.
