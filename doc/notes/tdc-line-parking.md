# TDC lines parked while REF is high

Seen: both delay lines ran at the DCO rate all the time, although the word is only taken at the
REF rising edge. The idle lines were about 90 % of the cell's power, and the cell's 1,684 devices
are most of the loop's settling deck (1,808 devices, about 2.3 CPU-minutes a reference at tt).

Fix: the input gate's second input is now `run` instead of `en`. A weak rvt inverter (1 fin,
40 nm) on r2 charges a 5 fF node `pd`, and `run` is the NOR of `pd` and the inverted `en`. The
lines stop 134 ps after the REF pin rises at tt (75 ps at ff and -40 C, 240 ps at ss and 125 C)
and start again about 100 ps after it falls (162 ps at ss and 125 C). The gate adds 8 devices,
for 1,692 in the cell.

The delay is there because parking with `dco` high sends a last falling edge down both lines, and
it must reach tap 0 only after that flop has decided. On the whole cell the park edge crosses tap
0's pair 242 ps after the clock at ss and 125 C and 70 ps after it at ff and -40 C. A lone flop
whose pair crosses 1 fs from its flip point takes 70 ps and 30 ps to decide at those corners, so
the margins are 172 ps and 40 ps. The 5 fF follows cscale and the rvt inverter slows more than
the flops at ss, so the fast corner has the least margin.

We hung `pd` on r2 and built `run` as a NOR so that every new net rests where a uic start puts
it, at 0 V, except `run`, whose inputs both rest low. `run` is then high within 6 ps of the
start, before the mismatch bench's first DCO edge at 30 ps. A chain from the clock net would
have a node that rests high and would hold the lines parked for the first 100 ps or more. On r2
the extra gate is 2 fins beside the 128 fins of the spine drivers, so the clock barely moves.

## Power

The cell alone at tt and 25 C, 5.15625 GHz clock, REF at 250 MHz with half duty, one REF period
averaged (transistors, 2 ps largest step):

| cell | mean power (mW) | REF high half (mW) | REF low half (mW) |
|---|---|---|---|
| without parking | 0.198 | 0.190 | 0.166 |
| with parking | 0.109 | 0.041 | 0.138 |

The tdc bench's own power figure no longer means the idle line, because its REF is low for only
1.0 ns and its idle window starts 0.1 ns after REF falls, while the lines are still refilling.
At tt it reads 0.14, 0.14 and 0.16 mW (-40, 25 and 125 C) against 0.19, 0.20 and 0.22 mW
before.

## Cost in the loop's settling run

Cuts of the CI settling decks (transistor TDC and sampler, logic through d_cosim, chgtol 3e-16,
3 ps largest step), old and new cell with everything else equal:

| deck | cell | time points | Newton iterations | CPU (s) | reference.log |
|---|---|---|---|---|---|
| tt, 20 ns | without parking | 8308 | 34813 | 571 | as CI |
| tt, 20 ns | with parking | 8293 | 31866 | 520 | same words and errors |
| ss, 20 ns | without parking | 8024 | | 566 | as CI |
| ss, 20 ns | with parking | 8026 | | 484 | identical |
| ff, 10 ns | without parking | 2506 | | 199 | stopped at 6.03 ns |
| ff, 10 ns | with parking | 4247 | | 277 | ran to 10 ns |

The two tt runs in the table ran side by side, and a second side-by-side pair gave 555 and
517 s. The iteration count, which does not depend on the machine's load, fell by 8.5 %, and CPU
by 7 to 9 %. On the CI's 29-reference settling run at tt that is about 6 of its 67 CPU-minutes.
The ss pair, and a first tt pair (605 and 510 s), ran at different times on a shared machine, so
their 14 to 16 % includes the change in load.

The time points do not change, because the 3 ps cap sets the step whatever the lines do. Every
device is still evaluated at every iteration, so the saving is only the iterations that moving
line nodes used to cost, far less than the share of devices that stop switching. The one
difference in the tt reference.log is the time stamp of reference 4, 0.09 ps later, where the
REF edge fell between other time points.

At ff the old cell stopped with "Timestep too small" at 6.03 ns, 30 ps after a REF edge, as in
the CI run. With parking the same deck ran through 10 ns. The stop came before the lines park, so
the different history since the first REF edge may be what moved it, and a later edge may still
stop a longer run.

## Checks

The tdc bench at tt (`signoff sim signoff/akeclk.toml tdc --corner tt`, and `--at temp=25`) gave
the same step, range, t0, like-pair share and input loads as before, and a last q change within
2 ps. The mismatch bench at tt (`signoff sim signoff/akeclk.toml tdc_mismatch --corner tt`) gave
a worst DNL of 0.241 LSB against 0.231 before. The line and clock share is unchanged (0.132), and
the flops' share moved from 0.203 to 0.219 only because the 8 new devices come before the flops
in the netlist, so every flop draws different seeded offsets.

The time points are set by the 3 ps maximum step, not by the lines. A larger step does not run: the same 20 ns
tt cut with the parked lines and the breakpoints after each REF edge stopped with 'Timestep too small' at
2.1085 ns (108 ps after the first REF edge) with a 6 ps maximum step, and at 37 ps with 10 ps. Before each
stop the Icarus shim printed time reversals, where ngspice rejected a step that the engine had already run,
which d_cosim can't take back.
