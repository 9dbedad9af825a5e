Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below is a failing case that was worked through by hand or with a
small loop model, the fix now in the plan, and the test or run that covers it. The status column says
whether that test has run in this tree, and what it showed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Count and fraction come from different flops. A DCO edge between the TDC's decision point and the
       retiming flop's makes the whole count one period off, once in 4 to 30 references.
     - breaks lock at fractional words
     - Retime REF on both DCO edges; per reference take the word whose edge the TDC places a quarter
       period or more from REF, then keep count or count +-1 nearest the predicted phase.
     - phase_sweep bench; the ten-reference transistor run at 5.15625 GHz
     - Partly met. The div bench (transistors, tt, ss, ff) judged 65 to 74 sampled words with REF a
       quarter period or more from the launching edges and found none wrong, and the ten-reference
       transistor run counts every cycle right at every corner (loop bench). The phase_sweep bench (`make
       phase-sweep`, 6.5 GHz, transistors, outside CI for its 47 to 63 CPU-minutes a run) read a largest
       jump of 0.893 TDC steps at tt, 0.884 at ss and 0.886 at ss with mismatch seed 1, with no miss or
       slip. At ff it fails: no word was placed (35.1 steps), because the first word's prediction from the
       loop bench's restart lag misses once the sample offset is folded, and the decode never retries its
       base; the same words with a restart lag of 0 to 32/64 are all placed (0.67 steps). Mismatch at tt
       and ff is not run. Listed in signoff/pending (note: Phase sweep: no word placed at ff, 6.5 GHz).
   * - R2
     - A lock window of +-2 counts of the 1/64-period word is +-6 ps, below one TDC step, so most wakes
       never hold it for eight references.
     - blocks relock and cold lock
     - Lock and relock windows are counted in TDC steps at the corner.
     - model relock at ss, 50 seeds; logic bench holding lock 10 us with ss noise
     - Built in the logic and the model. The model's relock ran at tt (164 ns, model). The logic bench holding lock for 10 us is not built.
   * - R3
     - A 260 ps line shows two like edges near 4.5 GHz at ff only for 38 to 52% of references.
     - breaks lock below N = 19 at ff
     - Average the period only over references with a like pair and flag a window with none; 72 taps.
     - tdc bench like-pair presence at 4.5 GHz on ff; logic bench at N = 18.3
     - Built in the logic (tdc_decode). The logic's own closed-loop bench at N = 18.3 with a 4 ps step passes in pytest (behavioural blocks). The tdc bench prints like_pair_pct at 4.5 GHz at every corner.
   * - R4
     - Gains that give an 8 MHz crossover give an 11 to 14 MHz closed-loop bandwidth.
     - blocks bandwidth and jitter
     - The bandwidth figure is the -3 dB point of the reference-to-output transfer; tracking gains
       Kp = 0.14, Ki = Kp/32.
     - model known-answer case; bandwidth row at every corner
     - Run. The model's known-answer test gives more than 10 MHz for the crossover gains; bandwidth_mhz is 7.75 MHz at tt (model).
   * - R5
     - Ideal bank capacitors scale by cscale, so a 2.7 GHz bottom band at tt becomes 5.4 GHz at ff.
     - blocks range_low at ff
     - Design the range against all six corner-temperature points with the bank's own corner factors.
     - dco bench range rows at six points
     - Run and met: the dco bench covers 4.5 to 6.5 GHz at all six points, with 7.3% and 8.2% of margin at the range ends (transistors).
   * - R6
     - A fixed switch-net parasitic breaks the binary weights; at 63 to 64 the step is 2 to 4.6 LSB.
     - blocks band_overlap
     - Size each bit's capacitor for its own switch net; fine span of two coarse steps or more.
     - band_overlap at six points with the worst transition
     - Run and met: the worst overlap is 1.35 coarse steps, at transition 15 on ss at -40 C (transistors).
   * - R7
     - The fine range has no spare for standby drift at the range ends.
     - blocks relock at the range ends
     - Fine span of two coarse steps or more, search at mid fine, nearest-centre comparison, rail flag.
     - dco bench fine spare at both ends; model relock near N = 18.0 at ff and N = 26 at ss
     - Run: the fine spare is 1.25 to 1.99% at 4.5 GHz and 1.66 to 2.65% at 6.5 GHz over the six points (transistors). The model's relock runs from rails and the worst held code.
   * - R8
     - A 56-stage buffer line can't meet both the step at ss and the range at ff.
     - blocks tdc_step or tdc_range
     - Tap every inverter of an slvt buffer line, 72 taps.
     - tdc bench at six points; a ten-stage slice at the extremes first
     - Run: the tdc bench at six points; see the TDC document for its figures (transistors).
   * - R9
     - The cancellation lag was unstated, and a two-reference slip passes the f_ref/2 row while the
       jitter is 17 ps.
     - blocks jitter, hidden from cancellation and g_T
     - Correct the word read at REF n with P through y[n-2]; sign-data correlation estimator.
     - model cases with the lag off by one and two; logic unit bench; the closed-loop run
     - Run. A lag off by one fails the logic's unit bench and the model's cancellation row (both in pytest). The settling run closes the loop with cancellation on.
   * - R10
     - The jitter budget assumed a one-pole loop; through the real loop it is 4.0 to 5.4 ps.
     - costs jitter margin
     - R4's loop and a fine step of 2.5 MHz or less, or a first-order dither of the fine code.
     - jitter row at ss with each term
     - Partly run. The model bench prints the jitter terms at every corner (residue 1.35, TDC 0.80 and fine
       code 2.25 ps at ss, model), but the DCO's own noise has not been simulated, so there is no total. The
       fine step is 4.36 MHz on ss against the 2.5 MHz budgeted, and the fine-code dither is not built; both
       are listed as pending.
   * - R11
     - The closed-loop runs and CI overran their time.
     - blocks the lock rows by time-out
     - Settling runs of 110 ns or less with preset integral and acquisition gains, parallel jobs,
       short DCO bench, faults on block rows.
     - one timed CI run on 8 cores
     - Run once. A whole .ci/run of this tree in a fresh clone on 8 cores took 5,980 s of wall time: 5,383 s
       for the spec check, whose ss loop bench finished last, and 486 s for the planted fault's reruns after
       it. Its CPU figure printed 0 s because `times` ran in a subshell; .ci/run now calls it in its own
       shell. The settling runs are longer than the 110 ns that this fix planned: 98 ns at tt and 114 ns at
       ss, within bounds of 148 and 144 ns.
   * - R12
     - With tracking gains alone relock takes 244 to 300 ns.
     - costs the relock margin
     - Acquisition gains for the first 32 references after wake.
     - model relock, worst of 50 seeds per sign at every corner
     - Run. The model bench's relock row, the worst of 50 seeds for each sign of the error at N = 20.625, 25.3
       and 26, is 164, 140 and 280 ns at tt, ss and ff with the acquisition gains (model).

Second review
-------------

A second reading of the plan and the specification gave four more cases. Nothing was simulated for them
at the time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A cold start closes the loop with the divider wherever the band search left it, and p can change
       while the divider latches it, dividing by 16 or 23.
     - breaks cold lock
     - Every closing of the loop restarts the divider on a REF edge with the modulator and P cleared.
     - logic bench started from random divider phases
     - Not built. The rule is in the sequencer, which already restarts the divider on start and wake; the
       band search and the logic bench are not built and are listed as pending.
   * - S2
     - Near an integer word (N = 25 + 2^-20) the g_T estimate is 0/0, and a gain of 1.94 is kept.
     - loses lock later
     - Accept an estimate only when the sum of abs(q) exceeds a minimum; otherwise keep code 16, flag it
       and retry once the modulator is active.
     - model known-answer case
     - Fixed in the model, whose test passes. The logic's estimator is not built yet.
   * - S3
     - The fine bank has no room for the loop's own correction during relock at ff.
     - costs relock
     - Size the fine span for search error, drift and the acquisition correction; clamp the integral;
       relock from the worst held code with rails.
     - dco bench fine span; model relock
     - Fixed. The fine span is 7.2 coarse steps at ff near 5.15625 GHz (transistors), the integral is
       clamped in the logic and the model, and the model's relock runs with rails.
   * - S4
     - At 5/8 the undithered modulator repeats every 16 references with nothing at f_ref/2, so the
       cancellation row compares noise with noise.
     - hides the cancellation row
     - Dither the modulator and fail the bench unless the level with cancellation off stands well above
       the floor.
     - model bench
     - Fixed in the model bench, which dithers and fails below 15 dB of headroom (25.9 dB at tt, model).
       A 14-bit dither gave only 9.2 dB, so akeclk_top's dither is 20 bits. The model's modulator now
       replays the logic's LFSR, and a test checks its outputs against rtl/mash.sv word for word over
       600 references, so the row is measured on the logic's own modulator; the model on the tt fits
       of the .ci/run of commit c2a91f3 gave 18.4 dB with it (18.8 dB with the earlier random dither).

Review of the first loop
------------------------

The first closed loop was reviewed in the same way once its runs were in. Its cases came from the loop
bench's own logs, copies of its decks and the model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - The settling run ran 18 references, while the model with the same fits and start first declares
       lock at reference 20 to 21 at tt, so the run could not show lock at any corner.
     - blocks lock_typical and lock_corners
     - The bench runs the model for the same start over the whole range of start phases before the run,
       prints its references, and bounds the run at the latest declaration plus the hold and a margin. The
       deck stops once the logic's flag has been held, so a run costs what its own start needs.
     - unit tests of the length rule and the stop; the tt loop bench
     - Run. The unit tests pass. In a .ci/run of this tree the tt settling run was bounded at 36 references
       (the model's latest of 23 to 30 over the starts, none from +-0.5 period), raised the logic's flag
       at reference 21 (model for the same start 17) and ended itself at 24; ss raised it at 25 (model 29)
       in a bound of 35. lock_typical was met there, and in the .ci/run of commit a902df8 (tt at 25). It
       failed in the .ci/runs of commits 5cc04cd and fbcdcb7, where the tt run placed a word one period
       off at reference 21 and ended unlocked at its bound: the co-simulation had lost one change of a
       divider word that the sampler latched right, and the decode moved the stale word. In closed loop
       the decode now doubts a move right after a placed word (note: A word one edge off at tt at
       reference 21). In the .ci/run of commit c2a91f3 the tt run refused that word, locked at reference
       26 (model for the same start 24) and ended itself at 30 of its bound of 36; ss locked at 31 (30)
       and ff at 17 (15), and lock_typical and lock_corners were met.
   * - V2
     - At ff both loop runs stop at the first REF edge with 'Timestep too small', and the ten transistor
       references at tt stopped the same way at 42.2 ns in a CI run.
     - blocks the lock rows
     - The stops came from the ten sampler outputs, the only nets in the decks with no load, switching
       inside one step at the adc_bridge. Both loop decks now load them with the logic's input pins and
       wires (1 fF, as the div bench does), at every corner. chgtol=3e-16, trtol 7 and the 3 ps step stay.
     - the loop bench at tt, ss and ff
     - Run at ff. Cut copies of both ff decks ran past the first REF edge with the load, where no chgtol or
       trtol setting took both through. The settling run then stopped at 6.03 ns, just after the second REF
       edge, and the transistor run at 22.09 ns. That stop is ngspice failing to recover from a rejected
       step while a dac_bridge output ramps, at the flops' decision after REF, and a PWL source with a
       corner every picosecond from 15 to 50 ps after each REF rising edge now keeps the steps short there
       (about 7% more time points, the same words at tt). In a `signoff sim` of the loop bench at ff with
       it, the logic raised its lock flag at reference 17 (model 15) and held it to the run's end, and the
       ten transistor references counted every cycle right and moved the code up by 8 after the REF step
       (note: Loop runs stop where a sampler output crosses the logic's threshold).
   * - V3
     - The status cells of R10 to R12 repeated R1's and said nothing of jitter.
     - misleads the reader
     - Each status written from the run that covers it.
     - this table
     - Done.
   * - V4
     - In a fresh clone `make test` and `make lock-typical` stopped on missing Python packages.
     - blocks the README's commands
     - Both targets build build/venv from requirements.txt and put it first on PATH for signoff's benches;
       .ci/run calls `make test`. cocotb, which nothing imports, left requirements.txt.
     - the README's commands in a fresh clone
     - Run. In a fresh clone `make lock-typical` built build/venv and started the loop bench's fits, and
       .ci/run built the environment with `make build` and ran `make test`.
   * - V5
     - The routed logic misses setup by 3.5 ns at the slow corner and 0.8 ns at the fast one.
     - blocks the slack rows, and its fix moves the loop's latency
     - Register the configuration and pipeline the decode-to-code path, carrying the latency into the
       model and the gains.
     - flow bench slack rows; model bench; the tt lock
     - Run, with no latency added. akeclk_top holds the configuration in falling-edge flops (register
       block), and the flow now routes akeclk_top on SLVT cells with the register port constrained as the
       datasheet will state it. In a `signoff sim` of the flow bench (the RTL of commit 14ff930) the worst
       slack was +33.5 ps at the slow corner and +16.7 ps at the fast one, both hold paths (setup +219 and
       +703 ps), with no routing violation. The model and the gains are unchanged.
   * - V6
     - The settling run costs about 1.8 CPU-minutes a reference, and the longer runs will not fit CI's two
       hours unless each is budgeted; the bench's own 60-minute kill turned a slow run into a failed row.
     - blocks CI
     - Each loop run is bounded by a count of references and printed with its CPU budget and the CPU it
       took, the 60-minute kill is gone and signoff's `minutes` is the only wall-clock limit, trtol is kept
       at 7, and .ci/run prints its wall and CPU time.
     - one timed CI run
     - Partly run. The tt settling run took 59.5 CPU-minutes over 25 references and the transistor run
       30.4 (budgets 89.4 for the whole bound and 31.4), and the whole .ci/run took 5,980 s on 8 cores (R11).
       A .ci/run of commit a902df8 took 5,913 s of wall time and 40,145 CPU-seconds, with the tt and ss
       settling runs at 67.9 and 63.9 CPU-minutes. The bench helpers no longer kill a run by seconds
       (note: The model bench at ff was killed by its own time-out). No simulator setting lowers the time points: a 6 or 10 ps maximum step still stops at the first REF
       edge with the sampler loads, and reltol=2e-3 saves 3%. The TDC's lines now park from shortly after
       REF rises until it falls, which saves 45% of its power but only 8% of the settling run's CPU,
       because the 3 ps maximum step, not the lines' edges, sets the time points. A 20 ns cut of the tt
       settling deck with the parked lines and the breakpoints stopped with 'Timestep too small' 108 ps
       after the first REF edge at a 6 ps maximum step and at 37 ps at 10 ps, with the engine reporting
       time reversals each time, since d_cosim can't take back a rejected step (note: TDC lines parked
       while REF is high). The total CPU is still far above what 2 cores could run in two
       hours, and the frequency-step runs wait for a cheaper settling run. The .ci/run of commit 5cc04cd, the
       first with the whole ff loop, the routed akeclk_top and the model fault's reruns, took 8,688 s of wall
       time and 56,568 CPU-seconds on 8 cores, over CI's two hours, and the div bench at tt was starved past
       its 75 minutes beside the loop and flow benches' raised priority. For the .ci/run of commit fbcdcb7
       the TDC bench runs at a 2 ps step (note: TDC bench time step), the model bench measures the DCO and
       the TDC side by side, the closed loops around behavioural blocks run once in the tests instead of
       twice, and the tests run at low priority. The loop benches started 6 to 8 minutes into the sign-off
       instead of 11 to 19, the spec check took 6,477 s and the fault reruns 762 s, and the whole run took
       7,327 s of wall time and 50,452 CPU-seconds on 8 cores, still over two hours. The ss settling run
       (80.9 CPU-minutes over 35 references) and the flow (job 23 of 26 in signoff's order, mostly detailed
       routing) now end together and set the wall time. Neither a larger time step, a behavioural DCO
       outside the co-simulation, KLU nor a looser reltol lowers the settling run's cost, and no acquisition
       gain shortens its lock at all three corners (note: The settling run's cost is set by its devices and
       the 3 ps step). What is left is the flow's size (the loop filter's six wide products) and a
       better-damped acquisition response. The .ci/run of commit c2a91f3, on another machine, took 3,271 s
       of wall time and 19,776 CPU-seconds on 8 cores; its settling runs took 16 to 18 CPU-microseconds a
       device and time point against about 44 in the run of commit fbcdcb7 (tt 27.9 CPU-minutes over 30
       references, ss 30.6 over 35, ff 21.1 over 21), so the saving is the machine's, not the design's.
       The frequency-step comparison now runs in two step runs a corner of 18 references each, started in
       lock from the settling run's own start (the Closed loop document, Step runs against the model). In
       the .ci/run of commit 47a148f they took 23.6 to 27.2 CPU-minutes each, and the whole run took 4,880 s
       of wall time and 34,327 CPU-seconds on 8 cores, inside two hours on this machine but about 4.8 hours
       of CPU for a machine with 2 cores. The CPU total stays listed (ci-time).

Review of the third landing
---------------------------

The landings that brought the whole logic, the lock at every corner and the model's step comparison were
reviewed by reading the netlists, the RTL, the model and the loop bench's reference logs, by one whole .ci/run
in a fresh clone, by model runs at both ends of the range and by logic bench cases written around the frozen
tt and ff fits. The status column gives the runs that answered it: single benches under `signoff sim` on the
merge (commits f6ca5b7 to bb4b701), and the .ci/run of commit 9d9a5e5 in a fresh clone with an empty HOME
(rc 0, SIGNOFF OPEN with 22 of 26 items met, 3 of 3 faults caught, 500 tests passed).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - The model's cold start locks at reference 274 (1.10 us) at every corner, word and seed, because its
       readings last 16 references, while the logic's calibrator reads over 64-reference windows and the
       logic bench's cold starts lock at references 725 to 824.
     - the cold_lock figure is the model's, not the logic's
     - The model replays the logic's start from one table of counts (LOGIC_COUNTS), which a test compares
       with the parameters in rtl/, including the calibrator's new free run.
     - logic bench, model against logic for every cold case, failed past 5%; tests/test_model_loop.py
     - Partly met. 14 of 15 cold cases lie within 5% (-0.1% to -5.0%). start_ff_25.95 reads -7.0%, because
       the logic ends two far band readings early and the model does not; it is printed as MISS and listed
       (model-start-counts). The model's cold lock is 3.98, 3.72 and 4.11 us at tt, ss and ff.
   * - W2
     - The model's worst relock at ff lies near both ends of the range (264 ns at N = 18 + 2^-10, 276 ns at
       25.9), where the bench did not wake, and the locked pin rises after the deciding word.
     - the relock margin was smaller than shown
     - Wakes at N = 18 + 2^-10, 20.625, 25.3, 25.9 and 26 at every corner with both drift signs, the figure
       taken at the locked pin with the deciding word printed beside it.
     - model bench at tt, ss and ff
     - Not met at ff. In the reset configuration the relock is 180, 180 and 364 ns at tt, ss and ff; ff
       misses 300 ns at N = 18 + 2^-10, where nothing dithers the fine code. Acquisition gains and length
       were swept and the model's fine-code dither tried, neither enough (akeclk:spec:relock,
       relock-range-ends).
   * - W3
     - The jitter terms were printed undithered while the product resets with the dither on, and the
       cancellation row was measured dithered.
     - a row's figure for another configuration
     - One reset configuration in the model, read from rtl/ by a test. The dither is 18 bits, since 19 and 20
       bits slowed the relock past 300 ns at tt and ff in the model.
     - model bench; tests/test_model_reset.py
     - Met. The dithered residue is 2.45, 2.52 and 2.45 ps at tt, ss and ff, and the cancellation 15.1, 14.1
       and 15.8 dB. The jitter total still waits for the DCO's noise.
   * - W4
     - rtl/tb/tb_core_loop.sv closed the loop on gains other than the register defaults, and two documents
       quoted figures of those gains and of a model without the search.
     - misleads a reader
     - The testbench on the register defaults and the top's dither, its traces remade with their generator,
       the Loop logic and Loop model documents from their runs.
     - tests/test_rtl_core_unchanged.py
     - Met.
   * - W5
     - At tt, N = 25.7, FREQUENCY and START with DECODE at its reset value ended with cal_failed, cause 2,
       because the period preset and the sampler offset came from the TDC step at the corner.
     - a product start fails unless firmware knows the corner
     - The period estimate follows the free-running DCO when period_preset is 0 (its reset value), and the
       calibrator's free run at the searched band finds the sampler offset from the sampler's own words. A
       decode that can't place its words ends with cause 4.
     - logic bench, every case started from FREQUENCY and START alone, with starts near 18 and 26 on the tt
       and ff fits; tb_offset_finder; tb_top with a sampler that tells nothing
     - Met in the logic bench, 15 cases with no failure. The phase sweep decodes with DECODE at its reset
       value since commit 97867ee, and the loop bench's runs start through akeclk_top with DECODE at its
       reset value since commit 276ac88 (note: The loop runs started as the product starts).
   * - W6
     - The tt settling run lost the REF edge at 114.07 ns, with 583 time reversals in the Icarus shim.
     - a figure could come from a run whose logic missed a clock
     - REF edges are counted on v(ref), on ngspice's event node and in the logic, and a difference fails the
       run's lock and agreement figures. The cause was d_cosim cutting a step shorter than its 1 ps output
       delay and dropping the input it held; the delay is now 4 ps, longer than the 3 ps largest step.
     - loop bench at every corner; a recorded run with the edge lost in tests/cases, which the bench fails
     - Met. In the .ci/run of commit 9d9a5e5 every settling, step and transistor run at tt, ss and ff
       counted the same REF edges on every side, with no time reversal and no dropped input, and the
       settling runs' own comparison with the model fell from 22.3% to 8.9% at tt.
   * - W7
     - tdc_mismatch printed the flop model's error and judged nothing.
     - the DNL row could hide an error
     - The bench fails when the error could move a bin's DNL by more than 0.05 LSB, a tenth of the limit.
     - tdc_mismatch at every corner; tests/test_tdc_mismatch.py
     - Met. 0.010, 0.012 and 0.020 LSB at tt, ss and ff.
   * - W8
     - The ff transistor run ran at 5.127 GHz against 5.15625 GHz.
     - weakens "started in lock"
     - The start codes come from short runs of the DCO with its real load, and the run prints its start
       frequency error.
     - loop bench transistor runs
     - Met. In the .ci/run of commit 9d9a5e5 the runs held -0.032%, -0.026% and -0.022% on their first
       references at tt, ss and ff. The 5.127 GHz was the median over a run that also removes half a period
       of start phase and the REF step, so the start is in lock in frequency, not in phase (the Closed loop
       document).
   * - W9
     - The whole CI took 21,891 CPU-seconds, about three hours on 2 cores.
     - blocks landing on a smaller machine
     - A CPU budget of 240 CPU-minutes split by bench, printed by each bench beside its CPU and by .ci/run per
       run. The two tests that refitted blocks read recorded fits checked by one transistor run, and the div
       bench stops at the first speed step that counts right.
     - .ci/run's CPU table; the Continuous integration document
     - Not met. The test suite went from 660 to 446 s alone. The .ci/run of commit 9d9a5e5 took 30,091
       CPU-seconds (502 CPU-minutes), of which the loop bench took 276 and the flow 82 (ci-time).
   * - W10
     - `make lock-typical` printed nothing for 49 minutes and ended with make's Error 1, although the loop
       had locked.
     - a new user takes the IP for broken
     - The command follows the bench's log and the settling run's reference log as they grow, ends with the
       bench's plain verdict line, and the README says what signoff's exit status means.
     - the README command in a fresh clone; tests/test_follow_loop.py
     - Met. In a fresh clone of commit 06ab925 with an empty HOME the command printed the bench's lines and
       each of the settling run's 34 references as they came, met the loop's four rows at tt, ended with the
       bench's verdict line and exited 0.

Review of the fourth landing
----------------------------

The landings of the third review's repairs were reviewed by reading the cells, the logic, the model and the
notes, by model runs on the frozen tt and ff fits with the model bench's own wake cases, by logic bench cases
written for the review, and by one whole .ci/run in a fresh clone. X1 and X3 to X7 concern the wake, the
dithers and the model's start, and are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - X2
     - The decode never recovers from a first word that it can't place. In the phase sweep at ff and
       6.5 GHz no word was placed, because the first word's prediction from the restart lag missed and the
       decode then anchored on its own coasted prediction. The logic bench could not show it, since its TDC
       applied a t0 reduced into one 5.15625 GHz period as a literal delay (182.6 ps at tt where the
       transistors give about -10 ps), which puts the sampler's decision 8 taps late at 6.5 GHz.
     - a product start can fail on transistors at a corner and frequency
     - The base goes on the first word after a restart that can be placed, from the nearest offset that the
       sampled state shows, and two words in a row far from the prediction place a new base. The fits, the
       model's TDC and the logic bench's TDC keep t0 signed, and the model samples tap 0 at t_REF - t0. A
       start on preset codes measures the period at those codes before the divider is released.
     - rtl/tb/tb_phase_decode.sv (the old decode fails three of its four new starts); t0 at 5.15625 and
       6.5 GHz in tests/test_model_blocks.py, test_model_edges.py and test_model_loop.py; the phase sweep
       with DECODE at its reset value; the loop bench through akeclk_top
     - Met. The unit cases pass. On transistors with DECODE at its reset value (`signoff sim
       sweeps/phase_sweep.toml` in a fresh clone of commit 97867ee) the phase sweep places every word from
       the first with no slip and meets one TDC step at tt 0.893, ss 0.884 and ff 0.669, and with mismatch
       seed 1 at tt 0.891 and ff 0.671; on ideal-block words in Icarus ff read 1.024. With t0 signed the logic bench's
       offset finder reads 0 to 2 taps at every word (1 at 6.5 GHz at tt). Since commit 276ac88 both runs
       of the loop bench start through akeclk_top: FREQUENCY, CODES, CANCEL and CONTROL with START are
       written and DECODE keeps its reset value, and the logic measures the period and releases the
       divider on reference 13, which the bench checks. In `signoff sim signoff/akeclk.toml loop --corner
       tt` of that commit the settling run locked at reference 54 (model 49) with the phase step at 3.3%
       and the frequency step at 5.58% against the model, and the transistor run at N = 25 counted 16 of
       16 cycles right and moved the code up by 5 (note: The loop runs started as the product starts). In
       the .ci/run of commit e6a6952 every corner released on reference 13 and locked, at 54, 50 and 50 at
       tt, ss and ff (model 49, 49 and 57), with the phase step at 3.3, 14.6 and 5.97% and the frequency
       step at 5.58, 12.74 and 9.38%, and every transistor run counted 16 of 16 cycles right.
   * - X8
     - The .ci/run of commit 9d9a5e5 took 4,432 s of wall time and 502 CPU-minutes, against the
       specification's aim of 30 minutes and 240 CPU-minutes; the loop bench took 276, the flow 82 and the div
       bench 38.
     - no room for the last rows; a smaller machine can't land
     - One loop run a corner carrying the settling and both steps, the transistor run at N = 25 serving the
       spur and the power, a smaller logic, a shorter div bench.
     - .ci/run's table of bench CPU; the Continuous integration document
     - Partly met. The div bench's time points fell by a third at tt and ss (81,172 against 122,741 at tt,
       every row unchanged). The one-run loop bench and the loop filter with one product a path were built
       but are not in this tree. The one-run bench, started through the registers with DECODE at its reset
       value, holds the divider for 12 references while the period is measured at the preset codes, and
       its runs under `signoff sim` at tt, ss and ff cost about 225 CPU-minutes a corner on a loaded machine
       against 91 to 95 for the four runs of this tree, and stopped at the bench's 115-minute limit before
       their frequency step. The loop filter now forms one product a gain path (-e times Ki for the integral,
       -e times Kp added to it for the code), the same integers as before: 6,757 generic cells against
       12,348 in a yosys synth of the module alone, and in `signoff sim signoff/akeclk.toml flow` of this
       tree 23,696 placed cells against 27,794 in the .ci/run of commit b4d1585, 94.4 CPU-minutes against
       151, with no violation and slack +33.51 / +15.56 ps (hold; setup +170.11 / +655.12). The two flow
       figures come from different runs and loads. The .ci/run of commit 0134028 took 5,020 s of wall time and
       592 CPU-minutes, the flow 88.3 and the loop 339 of them. Since commit 97867ee one settling run a
       corner carries the phase step and the frequency step (at reference 16, inside the acquisition gains,
       where a late response still reads over 20%), and the step runs are gone: the .ci/run of commit
       e431907 took 557 CPU-minutes, the loop 283 of them, with both comparisons met at every corner (phase
       16.13, 4.59 and 10.97%, frequency 7.31, 11.15 and 5.40% at tt, ss and ff). Its wall time rose to
       6,257 s, since the ff settling run (55 references, 87 minutes) is now the longest job. Still over
       the aim; the transistor run is not yet at N = 25 (ci-time, loop-decode-preset). With KLU, the
       frequency step at reference 13 (both comparisons now read a late response over 23%) and a shorter
       TDC fit, the .ci/run of commit a25a0a0 took 4,614 s and 487 CPU-minutes; the settling runs locked at
       42, 37 and 38 at tt, ss and ff (phase 17.23, 4.66 and 9.51%, frequency 8.64, 13.79 and 7.79%). Since
       commit 276ac88 the transistor run is at 6.25 GHz, N = 25, in lock in frequency, ten references after its base
       word and then a REF step, and both runs start through the registers with DECODE at its reset value,
       which adds twelve references to each: at tt the transistor run took 43.0 CPU-minutes against 21.4 in the
       .ci/run of commit e431907, and the settling run 67.3 over 58 references (`signoff sim` of that
       commit beside a .ci/run). The .ci/run of commit e6a6952 took 5,990 s and 584 CPU-minutes, the loop
       345.5 of them (ci-time).

Review of the fifth landing
---------------------------

The landings of the decode and the product's start in the loop runs were reviewed by reading the logic, the
model, the benches and their documents, by model runs on the frozen fits over words the benches do not run,
by logic bench cases written for the review, and by one whole .ci/run in a fresh clone. X1 and X3 to X7 stay
with the fourth review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - Y1
     - The locked pin can't fall while the decode places no word. After one REF pulse lost in lock the
       divider's count runs a cycle ahead of the decode's, no word can be placed, the filter holds its codes
       and the lock detector, which only looked at placed words, keeps the pin high.
     - an SoC takes a drifting clock as locked
     - A word that can't be placed counts against lock as one outside the wide window, and a word that moves
       the count of whole periods drops lock at once. After three words that can't be placed the decode
       realigns its count from the sampled one, places a new base and checks the three words after it;
       after three realignments with no lock between them the core restarts the divider. model/loop.py
       follows the same lock rules and takes up the count after the same three words.
     - logic bench cases lost_20.625, lost_2_20.625, lost_3_20.625, extra_20.625, lost_25.7, lost_ff_18.3
       and slip_20.625; rtl/tb/tb_lock_detect.sv (missed words and slips);
       tests/test_model_loop.py (the model's pin falls and the loop locks again)
     - Met in the logic bench. On the logic of commit a7ac201 all seven cases failed: two lost pulses, three
       lost pulses and one lost at N = 25.7 left the pin high for about 1,500 references with the DCO up to
       0.13% off its word, and the others raised `lock_lost` 15 to 299 references after the fault. On this
       tree every case drops the pin within 3 to 6 references, raises `lock_lost` within 5 to 8 and locks
       again through RELOCK within 21 to 59, held for 256 (note: Lock kept after a lost REF pulse). The
       divider restart after three realignments is reached by no case that was checked for it, and no
       transistor run drops a pulse.
   * - Y2
     - A start on saved codes at another frequency decodes with a folded offset. The finder kept its
       estimate modulo the live period and refolded it every reference, so -3 taps found at N = 18.05 read
       +9 at N = 26 on the tt fits and +15 against -2 on the ff fits. The bench's fits put the sampler 0 to 2
       taps after tap 0, where a fold changes nothing.
     - the decode slips or jumps half a period at some REF phases
     - The finder latches its folded offset as a signed tap count one reference after tracking ends, and the
       decode keeps it until a calibration tracks again. The bench's fits place the sampler 3 taps before
       tap 0, where the logic's finder placed the transistor sampler at tt and ff.
     - logic bench cases saved_codes_tt and saved_codes_ff (calibrated start at 26 for the saved codes,
       calibrated start at 18.05, then a start on the saved codes at 26 with calibrate clear)
     - Met in the logic bench: both cases failed on the logic of commit a7ac201 and pass on this tree,
       decoding with -3 and -2 taps and locking 21 references after START (note: The sampler offset kept
       signed after the calibration). A later calibration starts its tracking from the latched offset
       refolded at its own period, and the offset can't be read back through the registers.
       rtl/tb/tb_offset_finder.sv now checks that the offset found at the ff period is kept at the tt
       period once tracking ends; the finder before the fix fails that check.
   * - Y3
     - CI can time out. The .ci/run of commit e6a6952 took 5,990 s of its 7,200 s and 584 CPU-minutes, the
       loop bench 346 of them, and the run of commit 8a2ad52 did not finish. The 3 ps largest step sets most
       of the settling run's time points, and a larger step stopped the run.
     - one more bench stops every landing
     - Find why the step collapses and let it grow away from REF, park the TDC lines away from REF, leave
       the output buffer out of the settling run, and route the logic in fewer passes.
     - the CPU table by part of the reference and each lever's points and CPU on the same references (the
       Continuous integration document, Where the loop runs' CPU goes); .ci/run's printed wall and CPU
     - Not met. Gear from an operating point passes the start that stopped trap, but at 6 ps every pattern
       of breakpoints only moved the stop, at tt once and at ff every time, and at 3 ps gear was no cheaper
       than trap at ff (note: The settling run's step and integration method). The output buffer is out
       of the settling run, 1.9% fewer points. At a 3 ps step the step alone sets 83% of the points, so
       the settling run stays near its old cost a reference until the collapse is understood; the TDC
       window before REF is not built. A global-route layer adjustment of 0.5 saved 18% of the flow's
       detailed routing with the same rows, applied at global routing only, and waits for a whole flow run
       before it is kept (note: Detailed routing passes). CI stays over 3,600 s (ci-time).

After the fifth review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - Z1
     - At ss near 6.3 GHz, fine 16 or 48 read over 0.5 period a reference; starts failed.
     - no lock
     - Readings 16 codes apart, centred from the kept band's reading.
     - start cases; make start-sweep
     - Met (note: Gain readings centred on the target).
