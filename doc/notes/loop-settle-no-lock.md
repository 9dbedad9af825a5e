# The settling run at tt did not declare lock

The first settling runs of the loop bench at tt (TDC and sampler as transistors, DCO and divider
behavioural, logic in the loop) ran 22 references at 5.15625 GHz with a 20 ps REF step at reference 4. The
logic decoded every word (no count slip, miss or damaged word), p alternated between 20 and 21 as the
modulator asks, and the fine code stayed between 31 and 38 around its preset of 36. The lock flag never
rose.

Cause: the run was too short. The model, given the same fits, presets, gains and step, first declares lock
at reference 20 to 21 from the start that run had. Over the remainders that the base word can leave, the
loop bench's model run at tt gives 23 to 30 from start phases of -0.4 to +0.4 period and no lock within 40
references from -0.5 or +0.5 (note: The model does not lock from a half-period start at tt and ff). The detector asks for eight words in a row
within +-2 TDC steps (+-0.06 period at tt), and under the acquisition gains the error still wanders by about
0.05 period while the fine code moves by 2 to 3 LSB a reference. A copy of the tt run lengthened to 30
references, with nothing else changed, raised the logic's flag at reference 21, as the model predicted.

Fix: the bench runs the model for the same start before it makes the run, over eleven start phases from
-0.5 to +0.5 period, and bounds the run at the latest declaration among the starts that lock, plus the
three references of held lock that it judges, plus three more. In a .ci/run the tt run was bounded at 36
references, raised the flag at 21 and ended itself at 24. The logic's own flag still decides: the deck stops as soon as the flag has
been logged high on four references in a row, so a run costs only what its own start needs. Both the
model's references and the logic's are printed.

The settling run starts on the acquisition gains because every closing of the loop in the logic does, after
a wake as after a start. Tracking gains alone were no quicker in a model run with the tt step and fine gain:
from a half-period start the loop did not hold lock within 40 references.
