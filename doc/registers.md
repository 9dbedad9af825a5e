# Registers and sequences

The logic's top, `akeclk_top`, holds the register block, the band search and gain calibration, the g_T
estimator and the start-up controller around the loop core. Software sees ten 32-bit words on a synchronous
port in the REF domain. Everything above the core runs on the REF falling edge, so every configuration field
reaches the loop from a flop a whole reference away.

## Port

| port | width | direction | meaning |
|---|---|---|---|
| reg_addr | 4 | in | word address |
| reg_wdata | 32 | in | write data |
| reg_write | 1 | in | write strobe, taken on the REF falling edge |
| reg_rdata | 32 | out | the word at reg_addr (combinational) |

A master drives address, data and strobe after a REF rising edge and holds them past the falling edge. One
write takes one reference. The status pins `locked`, `busy`, `cal_failed`, `lock_lost` and `refused` repeat
the STATUS bits of the same names.

## Register map

Fields not listed read as zero and are ignored on a write. A write is refused whole: none of its fields is
taken, STATUS.refused is set with the cause and the address, and the running configuration stays as it was.
While a start-up runs (STATUS.busy) every configuration write is refused with cause 5, except a CONTROL write
with stop set.

| address | register | field | bits | reset | legal range | refused with cause |
|---|---|---|---|---|---|---|
| 0 | CONTROL | start | 0 | 0 | command, reads 0 | 5 while busy |
| | | standby | 1 | 0 | 0, 1 | 5 while busy |
| | | dither_en | 2 | 1 | 0, 1 | |
| | | cancel_en | 3 | 1 | 0, 1 | |
| | | calibrate | 4 | 1 | 0, 1 | |
| | | estimate_gt | 5 | 1 | 0, 1 | |
| | | stop | 6 | 0 | command, reads 0 | never |
| 1 | FREQUENCY | frac | 23:0 | 0xA00000 | any, but 0 when n_int is 26 | 2 |
| | | n_int | 28:24 | 20 | 18 to 26 | 1 |
| 2 | CODES | coarse_preset | 6:0 | 64 | 0 to 127 | |
| | | integral_preset | 20:8 | 2048 | 0 to 4096 (1/64 fine code) | 7 |
| 3 | DECODE | period_preset | 10:0 | 0 | 0 (measure), or 128 to 2047 (1/16 TDC tap) | 7 |
| | | restart_lag | 21:16 | 38 | 0 to 63 (1/64 period) | |
| | | sample_offset | 29:24 | 0 | -32 to 31 taps, used with a period preset | |
| 4 | GAINS_TRACK | kp mantissa, shift | 2:0, 7:4 | 7, 4 | shift 0 to 14 | 3 for shift 15 |
| | | ki mantissa, shift | 10:8, 15:12 | 7, 9 | shift 0 to 14 | 3 for shift 15 |
| 5 | GAINS_ACQUIRE | kp mantissa, shift | 2:0, 7:4 | 7, 3 | shift 0 to 14 | 3 for shift 15 |
| | | ki mantissa, shift | 10:8, 15:12 | 7, 6 | shift 0 to 14 | 3 for shift 15 |
| 6 | CANCEL | fine_gain | 11:0 | 512 | 1 to 4095 | 4 for zero |
| | | gt_code | 20:16 | 16 | 0 to 31 (g_T = code/16) | |
| 8 | STATUS | see below | | | write 1 to clear a sticky bit | never |
| 9 | RESULT | coarse, fine_gain, gt_code in force | 6:0, 19:8, 28:24 | 64, 512, 16 | read only | 6 |
| 10 | RESULT2 | integral preset in force, state, estimator attempts | 12:0, 19:16, 27:24 | 2048, 0, 0 | read only | 6 |

Any other address is refused with cause 6. A gain is (8 + mantissa)/8 · 2^-shift periods a reference per
period of error. Shift 15 would turn it off, which the loop can't work with, so it is refused. The reset gains
are the model's for an 8 MHz bandwidth at a code latency of 1.5 references.

A start needs only FREQUENCY and START. With period_preset at zero, its reset value, the logic measures what
it needs to decode the TDC and sampler words: the period estimate follows the DCO from reset, and the
sampler's decision offset is found from the calibration's own words (the Loop logic document, Sampler offset).
A period preset written between 128 and 2047 overrides both, together with sample_offset, and is loaded
whenever the start-up is idle. The override is meant for benches that drive a known corner. A start with
calibrate clear measures no offset and keeps the one found by the last calibration (0 after reset). That
offset is held as a signed count of taps from the end of the calibration, so a start on saved codes at
another frequency decodes with the same offset. The offset is not readable, and a reset clears it.
restart_lag holds the fraction of the divider's restart, 1.6 DCO periods after the REF edge. It only picks
between the candidates of the first word that sets the phase base, so a lag that is wrong at a corner or a
frequency costs no lock (the Loop logic document, Phase decode).

FREQUENCY, the gains, restart_lag, sample_offset, dither_en and cancel_en act at once. CODES and CANCEL are
read at a start. With calibrate set, the calibration's coarse code, integral preset and fine-gain word replace
them, and with estimate_gt set the estimated g_T replaces gt_code. RESULT and RESULT2 show the values in
force.

## Status

| bits | field | kind |
|---|---|---|
| 0 | locked | live |
| 1 | busy (a start-up runs) | live |
| 2 | loop_closed | live |
| 3 | dco_stopped (standby) | live |
| 4 | cal_failed | sticky, cleared by a start or a 1 |
| 5 | lock_lost | sticky |
| 6 | gt_inactive (g_T kept at 16 for lack of modulator activity) | sticky |
| 7 | fine_rail (fine code at 0 or 64 while locked) | sticky |
| 8 | refused | sticky, a 1 also clears bits 15:9 |
| 11:9 | refusal cause of the last refused write | |
| 15:12 | address of the last refused write | |
| 18:16 | failure cause: 1 target outside the DCO's range, 2 fine bank does not tune, 3 no lock, 4 the words can't be decoded | cleared with bit 4 |
| 19, 20, 21 | word_error, count_slip, count_miss of the core | sticky in the core, cleared at the next start |
| 22 | no_pair (no like pair in a period window) | live |
| 27:24 | start-up state (table below) | live |

Refusal causes are 1 n_int outside 18 to 26, 2 a fraction with n_int at 26, 3 a zero gain, 4 a zero fine-gain
word, 5 a write while a start-up runs, 6 an address that can't be written and 7 a value outside its range. A
sticky flag raised in the same reference as its clearing write stays set.

| state | name | loop | divider |
|---|---|---|---|
| 0 | IDLE | open | held |
| 1 | CALIBRATE | open, measuring | released for each reading |
| 2 | RESTART | open | held |
| 3 | ACQUIRE | closed, acquisition gains | running |
| 4 | ESTIMATE | closed | running |
| 5 | LOCKING | closed | running |
| 6 | LOCKED | closed | running |
| 7 | RELOCK | closed | running |
| 8 | STANDBY | held | held, DCO and TDC stopped |
| 9 | WAKING | closed | running |
| 10 | FAILED | open | held, DCO running |

## Cold start

A write of CONTROL with start and calibrate set runs the whole start-up. The counts below are references.

| step | references | what happens |
|---|---|---|
| band search | 7 readings | binary search of the coarse code at fine 32, keeping each trial that reads faster than the target |
| sampler offset | 2 and 96 | the DCO runs free at the searched band while the sampler offset and the period estimate settle, then the offset is checked |
| nearest band | 2 readings | the last code and the next one, keeping the one nearer the target |
| gain | 2 readings and 23 | two fine codes 16 apart at the kept band, centred where its fine-32 reading puts the target, then fine_gain = round(8 / gain) by a restoring divide |
| period | 1 reading | at the calibrated codes, so the loop closes on a period estimate measured there |
| restart | 2 | divider held with the modulator and P cleared while the codes load, then released on a REF edge |
| acquisition | 36 | loop closed on the acquisition gains, which run for the first 32 words |
| g_T estimate | 96 words and 5 | mean of y over 64 words, correlation over 32, bit-by-bit resolution |
| lock | at most 512 | eight references in a row within two TDC steps |

A reading holds the divider for two references while the codes settle, releases it with the modulator running
at the target word, and watches the phase and the divider's cycle count for up to 67 references. A DCO far
from the target slips the cycle count by two within a few references and ends its reading early. A reading
near the target takes the slope of the fully cancelled phase over eight words, and its count may then move by
up to three cycles in the slope's direction without ending it. Each reading lasts at most 72 references, so the
calibration takes at most about 990 with the free run. In the logic bench (the model's blocks at the tt fits,
`signoff sim signoff/akeclk.toml logic --corner tt` after the sampler offset was measured, every start written
as FREQUENCY and START alone) the whole cold start, lock included, took 3.48, 3.51 and 3.41 µs at 18.3, 20.625
and 25.7, and 3.62 and 3.39 µs at 18.05 and 25.95 on the ff fits. The free run costs 99 references (0.4 µs).

The integral preset for the loop close is 32 fine codes plus the mid-fine reading's distance from the target in
fine codes. For example, a band 10 MHz fast with 2.5 MHz steps gives 36 codes (2304).

A g_T window whose sum of |q| is under 8 periods (an integer word such as N = 25, or 25 + 2^-20) keeps g_T at
16 and sets STATUS.gt_inactive. The start-up then goes on to lock while the estimator tries again, up to four
windows in all, and a later estimate takes effect when it comes.

With calibrate clear, a start skips the readings and closes the loop from CODES and CANCEL, as the core did
before the calibration was added. With estimate_gt clear the estimate is skipped and CANCEL.gt_code is used.

## Start on preset codes

A write of CONTROL with start set and calibrate clear, while period_preset is zero, measures the period at the
CODES values before it closes the loop. The period estimate has followed whatever codes the DCO idled at
(coarse 64 and fine 32 after reset), so the loop would otherwise close on a period from another band. The
counts are references from the falling edge that takes the START write.

| step | references | what happens |
|---|---|---|
| command | 1 | the start pulse reaches the start-up controller, as at every start |
| load | 2 | CODES and CANCEL reach the active codes, then the core, which sets them on the DCO |
| restart | 1 | the period samples so far, and the word captured at the old codes, are dropped |
| first estimate | 4 with a like pair each | the mean of four like-pair spacings at the loaded codes |
| release | 1.5 | the controller sees the estimate, and the divider is released on the next REF rising edge with the loop closed on acquisition gains |

With a like pair on every reference the divider is released on the tenth REF rising edge after the START
write (9.5 references, 38 ns), against the fourth (3.5 references) with a period preset or before this
sequence was added. Without a like pair the step waits, for 32
references at most, and then closes on the estimate it has (STATUS.no_pair shows the cause). After the
first estimate the sixteen-sample windows go on as usual. In the tb_top "preset" case (Icarus, behavioural
DCO, TDC and divider at 20.625, 6 ps TDC step) the estimate at the first closed-loop word was 526/16 taps
against 517.2/16 at the loaded codes, and the loop locked 156 references after the write. A start with
calibrate clear still measures no sampler offset, so it keeps the one found by the last calibration.

## Standby and wake

Setting CONTROL.standby while locked stops the DCO and the TDC and holds the divider, the coarse and fine codes,
the integral, the gains and g_T. Clearing it enables the DCO on the next REF rising edge, releases the divider
one reference later on a REF edge, and closes the loop on the held integral with the acquisition gains. The
next word sets the phase base. On the behavioural testbench a wake with 0.2% drift locked after 25 to 48
references (100 to 192 ns) at the same three words. The controller waits at most 256 references for that lock.

## Loss of lock

When the lock detector drops lock (four references in a row outside eight TDC steps), STATUS.lock_lost is set
and the loop stays closed on its own codes for up to 256 references. If lock returns in that time the start-up
goes back to LOCKED and only the flag remains. If it doesn't, the logic runs one fresh cold start from the band
search. A wake that doesn't lock within 256 references, and a start-up that doesn't lock within 512, are
handled the same way. A second failure ends in FAILED with failure cause 3.

## Calibration that can't succeed

The calibration fails when no band's reading comes near the target (the target lies outside the DCO's range),
when the integral preset would fall outside the fine range of the best band, or when the two gain readings
don't show a fine bank that tunes (a word of 4096 or more, or no gain at all). It fails with cause 4 when the
words can't be decoded: the sampler offset check after the free run finds more than 16 of 64 levels wrong, or
a reading whose divider count stays with the target has phase words that can't be placed. A cause-4 failure
points at the TDC, the sampler or the period estimate (STATUS.no_pair), not at the DCO. It then stops in FAILED with
STATUS.cal_failed and the cause set. The loop stays open and the divider held, and the DCO runs at the best
codes found: the nearest band, with the fine code at the rail that moves it towards the target when the target
is out of range, or at mid fine when the fine bank does not tune. A new start clears the failure and tries
again.
