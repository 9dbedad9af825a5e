# A word one edge off at tt at reference 21

Seen: in the .ci/runs of commits 5cc04cd and fbcdcb7 the tt settling run raised `word_slip` at reference 21,
long after the REF step, with a lock error of 1072/1024 period and the fine code thrown from 34 to 18. The
loop pulled back, but not inside the bound of 36 references, so lock_typical and lock_corners failed at tt.
The two runs logged the same words, flags and codes on every reference. In the .ci/run of commit a902df8 tt
locked at reference 25 with no slip. ss and ff placed every word in all three runs.

Not the cause: the sample offset. The first of the two runs took the sampler's decision time from the div
bench, which put tt's sample offset at 30 taps; the second took the fixed 10 ps, which gives 0 taps. With a
33-tap period at tt both place the decision at the same point of the DCO period, and the decode made the same
choice on every word.

Not the cause either: the TDC's parking. Two copies of the deck cut at reference 23 showed that with the TDC
cell as it was before its lines parked the run slips the same way, and that without the breakpoints after
each REF edge the run differs by picoseconds from reference 10 on and places the word at reference 21.

Cause, from a copy of the commit fbcdcb7 tree whose engine logged the decode's inputs and choices on every
reference (`signoff sim` of the loop bench at tt, the settling run cut at 24 references), and a rerun of its
deck to 78.6 ns that saved the sampler's nodes:
- Rows 17 to 22 (the phase word in 1/64 period): the prediction was right to within 1/64 on every row up
  to 19. Row 20 read 27 against a prediction of -38, one period off; row 21 read -15, on the track of rows
  17 to 19 (-38 + 24 = -14). So row 20's word alone was wrong.
- Row 20's div_r was 00011: c1 = 1, the state one DCO edge before the one that the TDC placed 0.58 period
  ahead of REF (offset 1 instead of 2 from the boundary).
- On the nodes, the sampler did its part: REF reached it at 78.085 ns, its first flop took REF on the DCO
  edge at 78.179 ns, the window closed at 78.472 ns, and c1 had fallen at 78.402 ns. div_r0 fell to 0 at
  78.440 ns and stayed there. The logic read it as 1 for that reference.
- The lost change came 2 ps before the engine's next DCO output. ngspice's d_cosim code model (its source,
  cfunc.mod, was read; nothing in it was traced in this run) throws away the inputs that it has queued in a
  time step when an output of the co-simulator cuts that step ('in an alternate future'), and it records an
  input's new value when it queues the change. A change lost that way fits what the run shows, once in a few
  thousand changes; the mechanism was not shown step by step. The engine's read-back resends the outputs
  that d_cosim drops; it has no view of an input that never arrives.

So the stale word came from the co-simulation, not from the sampler, and any change of the deck that moves
a time point by a picosecond moves it or hides it. A sampled word can also be wrong on silicon (a metastable
first flop), so the decode should not let one wrong word throw the loop a period.

Fix (the decode, rtl/phase_decode.sv): in closed loop a placed word predicts the next one to a small part of
a period, so a word that needs a move right after a placed word is doubted. It is counted as a miss and
coasts, and the next word, predicted from the coasted phase, may move. A real jump of more than half a
period costs one reference. While the band search and the gain readings run the DCO open loop the moves are
taken at once, as before. rtl/tb/tb_phase_decode.sv replays rows 0 to 22 of that run: rows 3 to 19 as
logged, row 20 refused and coasting at -38, row 21 placed at -15 with no move, and, with row 21's words made
one edge stale as well, the move taken on row 21. The decode before the fix fails those three checks. Of the
committed core traces only the reset bench's changed (4 lines), as it feeds the decode arbitrary words.

The sampler's timing was not changed.

Result: in the .ci/run of commit c2a91f3 the tt settling run read the same stale word, refused it (the miss
flag at reference 21, phase -38 as predicted), placed the next at -15, raised the lock flag at reference 26
(model for the same start 24) and held it to its end at 30. `signoff sim` of the loop bench at tt on the same
tree gave the same log. ss and ff logged the same lock references as before (31 and 17).
