# Sampler: capture window too short, then too early

Seen (div bench, tt, transistors): the first sampler closed its latches with a pulse from a NAND of r2 and
r2 delayed by three inverters. The pulse peaked at 0.39 V for about 10 ps, the latch nodes only reached
0.19 V, and all five g words of the 6.25 GHz power case were wrong. With a window opened by CKR_r's first
flop and closed by r2 through two minimum inverters, the close came 60 ps after the second edge, before c2
and g had settled (55 to 93 ps), and 25 of 108 words were wrong over 4.5, 6.5 and 9.5 GHz.

Cause: the state is only stable from its slowest bit (g1, plus the sampler's input inverter) to the first
change after the next edge. At 9.5 GHz on tt that is 90 to 145 ps after the edge, and a short NAND pulse
neither opens far enough nor lands there.

Fix: each window now opens on the first CKR flop, a full period before it closes, and closes on the second
through two inverters. Long channels on the div_r pair put the close 111 ps after the edge at tt (window
87 to 144 ps at 9.5 GHz), 77 ps at ff (58 to 111 ps at 12 GHz) and 168 ps at ss (124 to 198 ps at 7 GHz).
The div_f pair needs less because its falling edge is half a period later already. The lengths (135 nm and
40 nm) were set last, after the faster clock of the note "Sampler: the first CKR flops decided late at ss".
