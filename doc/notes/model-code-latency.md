# Which latency the planned gains assume

Seen: the architecture gives Kp = 0.14 and Ki = Kp/32 for 8 MHz "with one reference of latency", with 70 degrees of
margin and 1.2 dB of peaking. In the model, a fine code that reaches the DCO one whole reference after the REF
edge of its word gives 8.9 MHz and 66 degrees at those gains. The architecture's figures (8.0 MHz, 70 degrees,
1.25 dB) come back only when the code changes half a reference after the edge.

Cause: the architecture counts the DCO's own integration as that reference. The fine-code register of the logic is
clocked on the REF falling edge (rtl/loop_filter.sv), half a reference after the word's REF edge when it works
from the word as it is captured.

Fix: the model's `code_latency` is 0.5 and the tracking Kp is solved for 8 MHz at that latency (0.1400, coded
as mantissa 1, shift 3). If the logic registers the code one edge later, `code_latency` must follow it, or the
bandwidth lands near 8.9 MHz and the step responses stop matching the transistors.

Superseded: the logic writes the codes one reference later than assumed here, and the model now uses 1.5
(note: Model brought to the logic's timing).
