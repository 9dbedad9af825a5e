# The phase base on the first word that can be placed

Seen: the phase sweep at ff and 6.5 GHz placed no word in 156 references (note: Phase sweep, no word placed
at ff, 6.5 GHz). The first word after the divider's restart was predicted from restart_lag, which was right at
tt but a period and more off at ff once the sampler offset folded. The word lay two edges from its prediction,
so it could not be placed, and every later word was judged against that coasted prediction.

Cause: phase_decode set its first-word flag on a word it could not place, and the prediction ran on from it
with no placed word under it. A restart lag had to be right to within about half a period at every corner and
frequency for the decode to start at all.

Fix: the first word that can be placed sets the base from the candidate nearest its prediction anywhere in the
ROM's window, since the base absorbs whole periods. A word that can't be placed never sets it. If the nearest
candidate was the wrong one, later words that show the same alias are still placed, and the first two in a row
that show offsets but none within an edge of the prediction place a new base. The ss settling run's words in
tb_phase_decode, seen in a frame a period earlier and started from a prediction 1.75 periods off, are now all
placed with their true phase, where the old decode refused five of the ten. With the first word refused, the base goes
on the next. With a first base two periods off, a new base comes on the second word after it, and every word
from there is placed (Icarus). The four traced closed loops of test_rtl_core_unchanged.py are unchanged. The
reset trace changed, because the rotating words of that bench now place a base where they did not before.
The phase sweep has not been run again on transistors with this decode.
