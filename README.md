# akeclk

akeclk is a fractional-N all-digital PLL that clocks the transmitter of a serial-link PHY on an ASAP7 SoC. It
makes 4.5 to 6.5 GHz from a 250 MHz reference at 0.7 V +-5 % and -40 to 125 C. The fractional spurs of its
MASH 1-1 modulator are suppressed by digital FIR-embedded noise filtering: the modulator's accumulated
quantization error is shaped by an eight-tap moving average, scaled by a 5-bit gain g_T and subtracted from the
normalised TDC phase ahead of the proportional-integral loop filter. It is a pre-layout design on the kit's
predictive FinFET models.

```
              +------------------- logic (SystemVerilog, clocked by REF) -------------------+
 REF -------->| tdc_decode -> phase_decode -> (-) g_T (P - MA8 P) -> loop_filter -> codes  |
 250 MHz      | mash (MASH 1-1) -> p[3:0]      lock_detect      sequencer                 |
              +----^-------------------^---------------------------------|----------|-----+
                   | q[71:0]           | div_r, div_f                    | codes    | p, div_rst_n
   REF --+---------+                   |                                 v          v
         |    +---------+        +----------+        +-------------+      +-----------------+
         +--->|   tdc   |<-------| sampler  |<-------| dco (ring,  |----->| div: 4 x 2/3    |
         +--->| 72 taps |        | CKR r/f  |        |  7b coarse, |      | (TSPC 1st cell) |
              +---------+        +----------+        |  64 fine)   |      +-----------------+
                                                     +-------------+----> outbuf -> serializer clock
```

The analog blocks are hand-sized SPICE cells in cells/ (one block a file), the logic is in rtl/, the sampled
z-domain loop model is in model/, and the benches that measure each block and the closed loop are in benches/.
doc/ holds a section for each block, the design review (doc/design_review.rst) and one note for each design
failure met on the way (doc/notes/).

## Results

Each figure names the run that made it and says what it comes from. "Transistors" means the block's SPICE
netlist simulated in ngspice 45 with the kit's BSIM-CMG models, wire loads and passive spread (schematic,
there is no layout). "Model" means model/loop.py with block parameters measured on transistors at that
corner.

| figure | tt | ss | ff | limit | run, source |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz), -40 / 125 C | 2.78 / 2.32 | 1.81 / 1.53 | 4.17 / 3.44 | at most 4.5 | dco bench, transistors |
| DCO highest frequency (GHz), -40 / 125 C | 10.33 / 8.28 | 8.74 / 7.03 | 11.66 / 9.37 | at least 6.5 | dco bench, transistors |
| worst coarse-band overlap (steps), -40 / 125 C | 2.64 / 2.71 | 1.35 / 1.45 | 5.07 / 5.00 | at least 0.333 | dco bench, transistors |
| DCO fine gain at 5.15625 GHz (MHz/LSB), 25 / 125 / -40 C | 3.88 | 4.36 | 3.63 | | dco bench, transistors |
| TDC step (ps), -40 / 125 C | 5.43 / 6.47 | 7.18 / 8.61 | 4.18 / 4.97 | at most 14 | tdc bench at a 2 ps step in the .ci/run of commit fbcdcb7, transistors |
| TDC range (ps), -40 / 125 C | 385 / 459 | 510 / 612 | 297 / 353 | at least 260 | same tdc bench runs |
| TDC worst DNL over 16 mismatch seeds (LSB) | 0.241 | 0.283 | 0.222 | at most 0.5 | tdc_mismatch bench in the .ci/run of commit fbcdcb7 (lines parked while REF is high), transistors with a sensitivity model of each flop's offset |
| divider wrong counts, sampler word errors | 0, 0 | 0, 0 | 0, 0 | | div bench, transistors |
| settling run: lock declared at reference (model for the same start), held to the run's end | 54 (53), held 4 | 50 (49), held 4 | 50 (57), held 4 | lock | loop bench settling run in the .ci/run of commit 2c86a02; TDC, sampler and output buffer transistors, DCO and divider behavioural; started through akeclk_top from FREQUENCY, CODES, CANCEL and START with DECODE at its reset value, the divider released on reference 13 once the logic had measured the period; 60 ps REF step at reference 16 and REF 0.5 % slower from reference 25 |
| settling run: references run of the model's bound, CPU (min), REF edges on v(ref) / in the logic | 58 of 66, 75.0, 58 / 58 | 54 of 58, 67.3, 54 / 54 | 54 of 66, 75.1, 54 / 54 | every edge seen | same .ci/run; no time reversal and no dropped input in any run of the loop bench |
| phase step: lock error against the model's for the same start over rows 17 to 25 (the base word's remainder and the 60 ps step; RMS of the difference over the model's RMS) | 5.28 % | 14.6 % | 5.97 % | at most 20 % | same settling runs, against model/loop.py with the period the logic measured |
| frequency step (REF 0.5 % slower from reference 25): the same over rows 26 to 37 | 12.01 % | 12.74 % | 9.84 % | at most 20 % | same settling runs, against model/loop.py |
| transistor run at 6.25 GHz (N = 25): divider cycles counted right, start frequency error, largest lock error over the ten references after the base word (TDC steps) | 16 of 16, +0.002 %, 2.12 | 16 of 16, -0.003 %, 6.99 | 16 of 16, +0.018 %, 9.47 | every cycle | loop bench transistor run in the same .ci/run, every block transistors, started through akeclk_top like the settling run on the loaded DCO's measured codes; in lock in frequency from the start, the lock error being the base word's remainder as it decays (pending ref_spur) |
| transistor run: code move after a 60 ps REF step at reference 26 | +5 LSB (right sign) | +5 LSB (right sign) | +5 LSB (right sign) | positive | same |
| phase sweep at 6.5 GHz: largest decoded jump less the REF step (TDC steps), DECODE at its reset value | 0.893; 0.891 with mismatch seed 1 | 0.884 | 0.669; 0.671 with mismatch seed 1 | at most 1 (design review R1) | `signoff sim sweeps/phase_sweep.toml` (make phase-sweep) in a fresh clone of commit 97867ee, TDC, sampler and divider transistors, the logic's decode in Icarus with its own period and offset finder; every word placed from the first, no slip (the Phase sweep document) |
| relock after standby, to the locked pin (ns) | 188 (N = 25.3) | 156 (N = 20.625) | 284 (N = 25.3) | at most 300 | model bench, `signoff sim signoff/akeclk.toml model --corner C` on this tree, model in the reset configuration (18-bit dither) with DCO and TDC from transistors; five words from 18 + 2^-10 to 26, both drift signs (at ff 16 ns of margin: pending relock-range-ends) |
| cold lock, START write to the later of the locked pin and the g_T estimate (us) | 3.98 | 3.72 | 4.11 | at most 10 | same model bench runs; the model replays the logic's start from its counts and gives each reading the calibrator's verdict, and of the logic bench's cold starts on this tree all but two lie within 5% of it (start_tt_25.95 at -6.9% and start_ff_25.95 at -5.0% are listed) |
| modulator noise at f_ref/2, cancellation on against off (dB), mean over 128 starts | 15.2 | 14.8 | 16.2 | at least 12 | same model bench runs (t0 kept signed, each level the mean over 128 starts that move the DCO start and the dither's phase; the floor check at ss passes by 0.24 dB) |
| closed-loop bandwidth (MHz) | 8.01 | 7.98 | 8.02 | 6 to 10 | same model bench runs |
| jitter terms at 5.15625 GHz: residue / TDC / fine code (ps) | 2.51 / 0.58 / 1.89 | 2.50 / 0.80 / 2.25 | 2.51 / 0.46 / 1.69 | total at most 5 at ss | same model bench runs, reset configuration (dithered residue); no DCO noise term yet |
| DCO power at 6.25 GHz (mW) | 0.73 | 0.45 | 1.20 | | dco bench, transistors |
| logic after routing: worst slack slow / fast (ps) | 35.44 / 16.73 (hold; setup 92.92 / 686.30) | | | at least 0 | flow bench in the .ci/run of commit 2c86a02 (the loop filter with one product a gain path): akeclk_top on SLVT cells, 24,025 cells, no routing violation; OpenROAD on the kit's slow and fast Liberty. The .ci/run of commit e3a5285 missed setup at the slow corner by 545.63 ps on the paths to the codes (note: Setup at the slow corner on the paths to the codes) |
| logic: routing violations, cells, area, power | 0, 24,025, 2,712 um2, 2.87 mW | | | 0 | same flow bench run |
| logic bench: cases failed of those run | 0 of 28, two listed model misses | | | 0 | logic bench (`signoff sim signoff/akeclk.toml logic`) on this tree, akeclk_top under cocotb around the model's blocks at the tt, ss and ff fits with the sampler 2 or 3 taps before tap 0 as on transistors: cold starts from FREQUENCY and START alone, a start on saved codes at another frequency, and REF pulses lost or added and a divider slip in lock, each dropping the locked pin within 6 references and locking again |
| start sweep: cold starts without a held lock, of 161 words from 18 to 26 | 0 | 0 | 0 | | `make start-sweep` on this tree, the logic bench's cold start from FREQUENCY and START alone at every 0.05 on each corner's fits, the model locking at the same starts (the Logic bench document, Start sweep) |
| logic: unknown outputs after reset | 0 | | | 0 | logic bench, Icarus |

In the .ci/run of commit 2c86a02 both loop runs started as the product starts, through akeclk_top from
FREQUENCY, CODES, CANCEL and START with DECODE at its reset value, and the logic released the divider on
reference 13 after measuring the period at every corner. The closed loop reached and held lock at every
corner after both REF steps: tt at reference 54 (model 53), ss at 50 (model 49) and ff at 50 (model 57).
The model's agreement is judged on the settling run itself, each step over its own window: the phase step
within 14.6% and the frequency step within 12.74% at every corner. On transistors at 6.25 GHz (N = 25)
every corner counted all 16 divider cycles right and corrected a late REF edge with the right sign; the run
starts within 0.018% of the target frequency, but its base word leaves up to half a period of phase, so its
ten references are a phase transient and not yet steady lock (pending ref_spur). Every run of the loop bench
counted the same REF edges on v(ref), on ngspice's event node and in the logic, with no time reversal in the
engine and no dropped input. How the runs are started, bounded, ended and compared with the model is in the
Closed loop document.

The block figures at -40 and 125 C come from `signoff sim signoff/akeclk.toml dco --corner C --at temp=T`
runs; the loop and flow figures from the .ci/run of commit 2c86a02 in a fresh clone with an empty HOME (6,274 s
of wall time and 40,009 CPU-seconds on 8 cores, SIGNOFF OPEN with 23 of 26 items met and only the listed rows
failing, 3 of 3 faults caught, 578 tests passed and one expected failure). In a fresh clone of commit 97867ee with an empty HOME,
beside the phase sweep's runs (eight ngspice processes on the 8 cores), `make lock-typical` built its
environment, took 55.6 minutes of wall time, printed each of the settling run's references as it came, met
all four of the loop's rows at tt (phase step 16.13%, frequency step 7.31%) and exited 0.
The model rows are from `signoff sim signoff/akeclk.toml model --corner C` on this tree (5.9 to 6.5
CPU-minutes a corner on a loaded machine), in the reset configuration that the registers give: dither on at 18
bits, cancellation on and g_T from the estimator. The model's TDC keeps t0 signed (about -10 ps) and samples
tap 0 at t_REF - t0 as the transistor TDC does, and the cancellation is the mean over 128 starts, because one
start's floor near f_ref/2 is set by the fine code's own lines and moves by up to 10 dB from start to start
(note: Cancellation floor set by one start). The jitter row has no total yet because the DCO's own noise has
not been simulated. Relock at ff reads 284 ns at N = 25.3, 16 ns inside the row, and the stretch (200 ns) is
missed at ff; near an integer word the ff figure is a slow limit cycle of the fine code that a femtosecond of
the TDC fit moves (note: Relock at ff misses near an integer word).

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their
reasons in signoff/pending, which CI prints.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the design machine; the project needs it
and does not ship it. The configuration is signoff/akeclk.toml. It includes the specification's corners and
rows (signoff/akeclk.limits.toml, a locked copy) and one part file a block under signoff/parts/. Only a run
whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in
signoff/pending.

## Commands

The typical-corner closed loop, with its figures:

    make lock-typical

The tests:

    make test

Both set up build/venv from requirements.txt on first use and put it first on PATH, so they work in a fresh
clone. `make lock-typical` runs the loop bench under `signoff sim` at tt and shows its progress as it goes:
the bench's own lines (the block fits, the model's lock for the same start, each run's CPU budget), a line
when each run starts, and one line a reference of the settling run with its phase error in DCO periods and
its lock state. The fits take about 8 minutes, and then the settling run, which carries the phase step and
the frequency step, and the transistor run go in parallel. It ends with signoff's rows, each with whether it was met, and last the
bench's plain verdict: whether the loop locked, and where its figures are
(build/signoff/akeclk.sim.loop/spec/loop/tt/command.log).

The exit status is signoff's own. It is non-zero while any row that the bench runs is unmet, including rows
listed in signoff/pending, so make may end with an error although the loop locked. Read the lock from the
verdict line and the lock_typical row, and the open rows from signoff/pending.

`make signoff` runs the whole sign-off on every configuration in signoff/, and .ci/run does what CI does: it
builds the environment and the logic, runs the sign-off and the tests, and prints its wall time and the CPU
time of all its processes. Each bench prints its own CPU beside its share of CI's 240 CPU-minutes (the
Continuous integration document, CI budget).

`make phase-sweep` runs the phase sweep of the Phase sweep document at tt, ss and ff, nominal and with one
mismatch seed (PHASE_SWEEP_CORNERS and PHASE_SWEEP_BENCHES narrow it). It takes 44 to 75 CPU-minutes a run,
so it stays out of CI, and its figures are recorded in that document.

`make start-sweep` runs the logic bench's cold start from FREQUENCY and START alone at every word from 18 to
26 in steps of 0.05 on the tt, ss and ff fits (START_SWEEP_JOBS at a time, about 90 CPU-minutes), so it also
stays out of CI. Its result is recorded in the Logic bench document.

## Tools

ngspice 45 (with its d_cosim code model and Icarus Verilog 13 for the logic in the loop), Icarus Verilog,
Yosys with its built-in slang frontend, OpenROAD-flow-scripts for the logic's layout, KLayout, and the
ASAP7 kit in $PDK_ROOT. Python packages are in requirements.txt.
