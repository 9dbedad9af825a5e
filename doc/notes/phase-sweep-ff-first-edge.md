# Phase sweep: the ff sampler run stopped at the first DCO edge

Seen: the first `make phase-sweep` at ff stopped its sampler and divider run at 0.119 ns, on the first DCO
edge, with "Timestep too small ... timestep = 4.8e-24: trouble with node dco". The two TDC runs of the same
bench finished. The same deck had run to its end at tt and ss.

Cause: the run took the loop decks' charge tolerance (3e-16 C) instead of the 1e-17 that the divider document
asks for in every deck that holds the divider. The divider's TSPC nodes carry a fraction of a femtofarad, and
the div bench saw its own first DCO edge at ff abort in the same way with the default tolerance.

Fix: the sampler run takes 1e-17 at ff, the div bench's setting, and keeps 3e-16 at tt and ss, where the
figures had already been made. The ff sampler run was then made again alone, and its words joined to the TDC
runs of the first attempt, which had finished and do not depend on the sampler run's tolerance.
