# Period estimate at a start on preset codes

Seen: in tb_top's "preset" case (behavioural blocks at 20.625, 6 ps TDC step, DECODE at its reset value,
calibrate clear, CODES at the calibration's coarse 41 and integral 2304), the loop closed on a period
estimate of 671/16 taps, where the DCO at the loaded codes measures 517.2/16. The loop still locked on those
blocks, 149 references after the START write, but the phase words of its first closed-loop references were
scaled 30% wrong.

Cause: with period_preset at zero the estimate follows the free-running DCO while the start-up is idle, which
after reset runs at coarse 64 and fine 32. A start with calibrate clear loads CODES and releases the divider
two references later, long before a sixteen-sample window at the new codes can finish.

Fix: such a start now drops the period samples for three references while the codes reach the DCO, makes a
first estimate from four like pairs and only then releases the divider. The sixteen-sample windows follow as
before. The same case reads 526/16 taps at the first closed-loop word (1.7% high, the four samples' own
quantization) and locks 156 references after the write. The divider is released on the tenth REF rising edge
after the write instead of the fourth. With no like pair the start waits 32 references at most and then goes
on as before.
