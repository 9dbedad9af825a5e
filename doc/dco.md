# DCO

The oscillator (cells/dco.sp) is a three-stage inverter ring tuned by two capacitor banks. A 7-bit binary
coarse bank of switched capacitors picks the band and a 64-cell thermometer bank of MOS varactors tunes
inside it. Setting a bit adds capacitance, so all codes 0 give the top of the range and all codes 1 the
bottom. Every bank switch has its own inverter code driver, and a buffer drives `out` to the four next
stages (TDC, divider, sampler, serializer buffer).

## Circuit

| part | devices | size and reason |
|---|---|---|
| ring | 3 stages of lvt inverters, l = 40 nm | 70 fins a side; twice the minimum length against flicker |
| footers | one lvt nmos under each pull-down | 96 fins, light starving; stage 1's is gated by en |
| fixed load | nmos and pmos gate capacitance on each node, rvt, l = 40 nm | 210 fins a side; sets the top of the range and tracks the devices |
| coarse bank | bit k: a capacitor C_k on each node, rvt nmos switch to vss | C_k = 1.223, 2.316, 4.512, 8.878, 17.63, 35.10, 70.07 fF (times cscale); switches 3 to 170 fins, about 2.4 ps R*C |
| switch-net keepers | a resistor across each bank capacitor | 5 ns / C_k (71 kohm to 4.1 Mohm, times rscale) |
| fine bank | 64 rvt nmos varactors of 12 fins, cell i on node i mod 3 | source and drain driven by the inverted code bit |
| code drivers | one inverter per fine cell, two per coarse bit | 1 fin, coarse second stage 1 to 64 fins |
| taps and buffer | an lvt inverter of 4 fins on every node, 12 fins to out | the taps keep the nodes balanced; only the middle one drives out |

The cell holds 269 transistors. Each C_k is sized so that C_k^2 / (C_k + Cp) is 2^k times 1.063 fF, where
Cp is its own switch net (0.15 fF of wire and the switch's drain), so the effective weights stay binary
(R6). The keeper holds an open switch net at the mean of its ring node. Without it the net pumps itself up
over many cycles and the frequency creeps (note: DCO: open coarse switch nets pumped themselves up).

With en low, stage 1 acts as a NAND: its footer is off and a pmos holds r1 high, so the ring rests at
r1 = 1, r2 = 0, r3 = 1 with no current and `out` low. When en rises the ring starts at once, and `out`
first rises about 108 ps after en crosses vdd/2 (tt).

| port | dir | function |
|---|---|---|
| en | in | high runs the ring; low stops it with out low |
| coarse0..coarse6 | in | binary band code, a set bit switches its capacitor in |
| fine0..fine63 | in | thermometer code, a set bit switches one varactor in |
| out | out | buffered ring output, drives four small input buffers and their route |

## Results

Every figure below is from the dco bench (benches/dco.py through `signoff sim ... dco --corner C --at
temp=T`), run on transistors, and each run makes 42 short transients. Frequencies, steps and power are
measured. Only the codes it measures are chosen with the fitted period model (model/dco_fit.py).
Band overlap is judged at every binary carry (0, 1, 3, 7, 15, 31, 63) and at the two transitions the model
ranks worst, each from three measured band edges. `out` is loaded by four 8-fin inverters, each driving
1 fF, and 2 fF of route.

| figure | tt 25 C | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| f_high (GHz) | 9.287 | 10.33 | 8.279 | 8.739 | 7.032 | 11.66 | 9.368 |
| f_low (GHz) | 2.533 | 2.782 | 2.317 | 1.814 | 1.528 | 4.171 | 3.442 |
| worst overlap (steps) | 2.63 at 3 | 2.64 at 3 | 2.71 at 15 | 1.35 at 15 | 1.45 at 15 | 5.07 at 3 | 5.00 at 15 |
| fine spare at 4.5 / 6.5 GHz (%) | 1.60 / 2.17 | 1.51 / 2.04 | 1.76 / 2.36 | 1.25 / 1.66 | 1.55 / 2.04 | 1.70 / 2.35 | 1.99 / 2.65 |
| coarse step at 5.15625 GHz (MHz) | 57.8 | 55.6 | 61.2 | 90.5 | 95.4 | 30.8 | 36.0 |
| fine span there (steps) | 4.12 | 3.95 | 4.19 | 2.53 | 2.79 | 7.18 | 7.08 |
| kdco there (MHz per fine LSB) | 3.88 | 3.61 | 4.18 | 3.74 | 4.36 | 3.63 | 4.15 |
| codes for 5.15625 GHz (coarse, fine) | 38, 37 | 47, 37 | 30, 28 | 23, 38 | 13, 22 | 91, 35 | 61, 31 |
| frequency there (GHz) | 5.1506 | 5.1539 | 5.1549 | 5.1539 | 5.1589 | 5.1550 | 5.1560 |
| codes for 6.25 GHz (coarse, fine) | 23, 28 | 30, 38 | 15, 36 | 13, 32 | 4, 21 | 62, 31 | 36, 34 |
| power at that code (mW) | 0.730 | 0.796 | 0.684 | 0.523 | 0.450 | 1.20 | 1.03 |
| out 10-90 % rise / fall (ps) | 14.6 / 12.1 | 13.1 / 10.7 | 17.1 / 14.0 | 16.2 / 12.6 | 21.7 / 16.3 | 10.9 / 9.6 | 13.6 / 12.3 |
| out duty cycle (%) | 50.8 | 51.1 | 50.8 | 50.9 | 50.4 | 51.3 | 51.1 |

The range (4.5 to 6.5 GHz) is covered at all six corner and temperature points with at least 7.3 % margin
at the bottom (ff, -40 C) and 8.2 % at the top (ss, 125 C). With the wire load doubled (wire_c = 0.3 fF, a
single transient at the end code, outside signoff) the top at ss/125 C falls to 6.840 GHz and the bottom at
ff/-40 C stays at 4.172 GHz. Power at 6.25 GHz on tt is 0.73 mW against a budget of 2 mW. The fine spare is
the room left to the nearer end of the fine range when the target sits half a coarse step from the centre
of the band the search picks, (span - step) / 2.

The fine code needs the first-order delta-sigma dither of R10. Its mean step at 5.15625 GHz is 4.4 MHz on
ss/125 C, above 2.5 MHz. A step that small would span only 1.7 coarse steps there, short of the two steps
that R7 needs. The span is 7.2 steps at ff/-40 C, above the preferred 4.5, because the varactors follow the
devices while the coarse capacitors follow cscale (note: DCO: fine span and fine step cannot all be met by the cell).

![DCO tuning](img/dco_tuning.png)

The figure shows the top (fine 0) and bottom (fine 64) of every band at tt/25 C, ss/125 C and ff/-40 C, from
the dco bench runs above. Dots are measured codes, lines the period model fitted to them, and the grey band
is 4.5 to 6.5 GHz. It is drawn by `benches/dco_plot.py` from the runs' work folders.

## Period model and behavioural view

model/dco_fit.py fits the period to about 16 transients at one corner (under 2 CPU-minutes):

    T = T0 + x (1 - a / T) + beta x^2,   x = sum of tau_k over set coarse bits + n * tau_f

n is the number of set fine bits. The a/T term is the share of the bank that short periods do not see,
because the switches hide part of their capacitors while the edges are fast. At tt/25 C the fit gives:

| T0 | tau_0..tau_6 | tau_f | a | beta | worst error |
|---|---|---|---|---|---|
| 107.67 ps | 2.280, 4.574, 9.337, 18.55, 37.23, 74.43, 148.20 ps | 0.1460 ps | 13.82 ps | -0.0711 /ns | 0.12 % on its runs |

A model fitted to all 42 codes of the tt/25 C bench run stays within 0.16 % of each. `fit_corner` also returns the 10-90 %
edges of `out` (15.6 ps rise, 13.2 ps fall at tt), the delay from en to the first rise of out, and the
measured fine gain at the band nearest a given frequency. The CLI prints them:

    python3 model/dco_fit.py --header $SIGNOFF_HEADER --netlist $SIGNOFF_NETLIST --work DIR --vvp

benches/behav/dco_behav.v is the same period model in Verilog for ngspice d_cosim under Icarus. Its one input
list is {en, coarse[6:0], fine[63:0]}, taken as three ports of 8, 32 and 32 bits because the ivlng interface
holds each port in one 32-bit word. The one output is {out}. `dco_fit.compile_behaviour` writes the fitted
parameters into it, and `dco_fit.cosim_lines` instances it with a dac_bridge whose ramps give the fitted
edges. At tt the behavioural oscillator matches the transistors within 0.08 % at (38, 37), (23, 28) and
(100, 50) (tests/test_dco_behav.py, marked slow). The test reads the tt fit and the three transistor periods
from tests/cases/dco_behav_tt.json, which `python3 tests/test_dco_behav.py --write` makes again, and runs one
fresh transistor transient at (100, 50) that must give the recorded period. If cells/dco.sp changes, that
check fails until the record is written again. The test took 3.7 s where refitting took 56 s.

## Using the cell in a deck

Any deck with the transistor DCO needs `.option rshunt=1e12` and the stop-state guess from
`dco_fit.nodesets(instance, coarse, fine, vdd)`. Without them the operating point fails at some codes
(note: DCO: operating point needs a guess and a shunt). The ngspice log then carries no "singular matrix" warning. The bench
loads `out` with four 8-fin input inverters and 2 fF of route; a heavier load slows its edges.
