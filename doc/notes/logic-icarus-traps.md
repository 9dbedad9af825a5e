# Icarus and SystemVerilog traps met in the logic

- A size cast keeps the sign: `set[4'(offset + 8'sd6)]` with `offset = 2` indexes bit -8, not 8, and reads x.
  The table lookup in phase_decode found no candidate whenever the centre offset was 2 or more until the index
  was taken through an unsigned variable. Yosys would read it the same way, so this was a design bug that the
  closed-loop bench caught.
- `ref`, `before`, `inside` and `within` are SystemVerilog keywords: the clock is `ref_clk`, and ngspice names
  the net `ref`.
- Icarus 13 does not take unpacked array parameters (`localparam logic [2:0] GRAY [6]`); the count values
  are a function.
- A `return` inside a loop of an automatic function that another module calls hierarchically crashed vvp
  (segmentation fault) in the behavioural DCO; the function now walks the whole loop and returns once.
- An async-reset flop does not see a reset that is low from time zero, because no edge occurs. The reset test
  starts with rst_n high and pulls it low at 100 ps, then checks every output from 101 ps on.
- `$isunknown` of a 115-bit concatenation of the top's outputs returned 1 while every word in it was known.
  tb_top tests the outputs word by word.
- A constant compare of a string parameter with a literal of another length aborts iverilog with an assertion
  in eval_tree.cc. tb_top copies its CASE parameter into a string variable and compares that.
- A queue of longint filled from a task inside fork ... join_any with disable fork crashed vvp in the estimator
  bench. Fixed arrays and a loop that stops on `done` run cleanly.
- Icarus 13 has no `ref` task arguments ("Reference ports not supported yet"), and a `case` on a string
  argument inside a task fails at run time with an operand width mismatch. tb_startup passes its inputs by
  number.
