"""cocotb cases of the logic bench: akeclk_top in Icarus with its loops closed around the model's blocks."""

import json
import math
import os
import sys
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import Blocks  # noqa: E402
from model.dco_fit import PeriodModel  # noqa: E402
from model.figures import relock_phase_errors  # noqa: E402
from model.loop import Settings, cold_lock, relock  # noqa: E402
from model.edges import AnalogSide, fine_count  # noqa: E402
from model.divider import GRAY  # noqa: E402

REF_PS = 4000
FIRST_REF_PS = 10_000
# words are driven inside their stable window, late enough for the sampler's third edge at 2.5 GHz
WORDS_AFTER_PS = 1500
# an extra REF pulse, after the normal pulse's fall; its words come once the sampler's third edge at
# 4.5 GHz has passed
EXTRA_RISE_PS = 2500
EXTRA_WORDS_PS = 800
EXTRA_HIGH_PS = 1000
FRAC_BITS = 24

# the sampler decides this long after REF reaches the TDC's flops, and CKR resolves an edge late within
# LATE_S of that time (the loop bench's and rtl/tb/model_divider.sv's values)
SAMPLER_SKEW_S = 10e-12
LATE_S = 8e-12
# from the REF edge that releases the divider to the start of its cycle 0, in DCO periods
RESTART_LAG_PERIODS = 1.6

# register map
CONTROL, FREQUENCY, CODES, DECODE, GAINS_TRACK, GAINS_ACQUIRE, CANCEL, STATUS, RESULT, RESULT2 = (
    0, 1, 2, 3, 4, 5, 6, 8, 9, 10)
START, STANDBY, DITHER, CANCEL_EN, CALIBRATE, ESTIMATE_GT, STOP = (1 << k for k in range(7))
OUTPUTS = ("reg_rdata", "coarse", "fine", "p", "div_rst_n", "dco_en", "tdc_en", "locked", "busy", "cal_failed",
           "lock_lost", "refused")


# with LOGIC_TRACE set, a line a reference for debugging
TRACE_SIGNALS = ("control.state", "core.theta", "core.error_full", "search.coarse", "search.fine", "finder.offset",
                 "core.period")
SIGNED = ("core.theta", "core.error_full", "finder.offset")


class CaseError(RuntimeError):
    """The bench could not drive or read the logic."""


def load_fits(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    dco = data["dco"]
    model = PeriodModel(dco["t0_s"], tuple(dco["tau_s"]), dco["tau_fine_s"], dco["hidden_s"], dco["beta_per_s"])
    return model, data["tdc"]["step_s"], data["tdc"]["offset_s"], data["corner"]


def decode_words(n, step, offset, skew=SAMPLER_SKEW_S, lag=RESTART_LAG_PERIODS):
    """period_preset, restart_lag and sample_offset for a target word, folded as the loop bench folds them."""
    period = 1 / (n * 1e12 / REF_PS)
    period_taps = period / step
    taps = (offset + skew) / step
    while taps > 31:
        taps -= period_taps
        lag -= 1
    while taps < -32:
        taps += period_taps
        lag += 1
    return int(round(16 * period / step)), int(round(64 * (lag % 1))) % 64, int(round(taps))


def frequency_word(n):
    integer = math.floor(n)
    return integer, int(round((n - integer) * (1 << FRAC_BITS)))


def value(signal):
    resolved = signal.value
    if not resolved.is_resolvable:
        raise CaseError(f"{signal._name} is {resolved}")
    return resolved.to_unsigned() if hasattr(resolved, "to_unsigned") else int(resolved)


class Bench:
    """The logic and the analog side, stepped a half reference at a time."""

    def __init__(self, dut, seed, n, frequency_scale=1.0, fits=None):
        self.dut = dut
        default = Path(os.environ.get("LOGIC_FITS", ROOT / "tests" / "cases" / "logic_fits_tt.toml"))
        model, self.step, self.offset, self.corner = load_fits(default.parent / fits if fits else default)
        self.model = model
        self.scale = frequency_scale
        self.n = n
        self.analog = AnalogSide(lambda c, f: model.period(c, f) / frequency_scale, self.step, self.offset,
                                 SAMPLER_SKEW_S, LATE_S, seed=seed)
        self.refs = 0
        self.now_ps = 0
        self.write = None
        self.registers = hasattr(dut, "reg_write")
        self.trace = bool(os.environ.get("LOGIC_TRACE"))
        self.watch = False
        self.samples = self.unknown = 0
        # the reference at which locked last rose
        self.lock_seen = None
        self.was_locked = 0

    def period_error(self):
        """The logic's period estimate against the DCO's period, relative."""
        true = 16 * self.analog.oscillator.period() / self.step
        return value(self.dut.core.period) / true - 1

    def model_cold_lock(self):
        """The model's own cold start on the same blocks and word."""
        blocks = Blocks(corner=self.corner, period=self.analog.oscillator.period_of, tdc_step=self.step,
                        tdc_offset=self.offset)
        return cold_lock(blocks, Settings(), self.n, seed=0)

    # time

    async def until(self, ps):
        if ps > self.now_ps:
            await Timer(ps - self.now_ps, "ps")
            self.now_ps = ps

    def outputs(self):
        dut, analog = self.dut, self.analog
        try:
            codes = value(dut.coarse), fine_count(value(dut.fine))
            enable, div_rst_n, tdc_en, p = (value(dut.dco_en), value(dut.div_rst_n), value(dut.tdc_en),
                                            value(dut.p))
        except CaseError:
            # the reset case counts unknown outputs and runs on with the blocks as they were
            if self.watch:
                return
            raise
        analog.oscillator.set_codes(*codes)
        analog.oscillator.set_enable(enable, self.now_ps * 1e-12)
        analog.div_rst_n, analog.tdc_en, analog.p = div_rst_n, tdc_en, p

    def check_known(self):
        """Counts a sample in which any output of the top holds x or z."""
        self.samples += 1
        if any(not getattr(self.dut, name).value.is_resolvable for name in OUTPUTS):
            self.unknown += 1

    async def reference(self):
        """One REF period: rising edge, the words, falling edge (where writes are sampled)."""
        dut, analog = self.dut, self.analog
        rise = FIRST_REF_PS + self.refs * REF_PS
        await self.until(rise)
        analog.ref_edge(rise * 1e-12)
        dut.ref_clk.value = 1
        await self.until(rise + 1)
        if self.watch:
            self.check_known()
        self.outputs()

        await self.until(rise + WORDS_AFTER_PS)
        analog.run_until(self.now_ps * 1e-12)
        q, div_r, div_f = analog.words()
        dut.tdc_q.value = q
        dut.div_r.value = div_r
        dut.div_f.value = div_f
        if self.write is not None:
            address, data = self.write
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
        elif self.registers:
            dut.reg_write.value = 0

        fall = rise + REF_PS // 2
        await self.until(fall)
        analog.run_until(fall * 1e-12)
        dut.ref_clk.value = 0
        await self.until(fall + 1)
        if self.watch:
            self.check_known()
        self.outputs()
        self.write = None
        self.refs += 1
        locked = int(dut.locked.value) if dut.locked.value.is_resolvable else 0
        if locked and not self.was_locked:
            self.lock_seen = self.refs
        self.was_locked = locked
        if self.trace:
            self.trace_line()

    def trace_line(self):
        dut, oscillator = self.dut, self.analog.oscillator
        pins = " ".join(f"{name} {value(getattr(dut, name))}" for name in
                        ("busy", "locked", "cal_failed", "div_rst_n", "dco_en", "coarse", "p"))
        inner = ""
        for path in TRACE_SIGNALS:
            handle = dut
            try:
                for part in path.split("."):
                    handle = getattr(handle, part)
                inner += f" {path} {handle.value.to_signed() if path in SIGNED else value(handle)}"
            except (AttributeError, CaseError):
                inner += f" {path} ?"
        dut._log.info(f"ref {self.refs} {pins} fine {oscillator.fine} N_dco {REF_PS * 1e-12 / oscillator.period():.4f}{inner}")

    async def run(self, count):
        for _ in range(count):
            await self.reference()

    # registers

    async def write_register(self, address, data):
        self.write = (address, data)
        await self.reference()

    async def read_register(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        self.now_ps += 1
        return value(self.dut.reg_rdata)

    async def reset(self, refs=3):
        dut = self.dut
        dut.rst_n.value = 0
        if self.registers:
            dut.reg_write.value = 0
            dut.reg_addr.value = 0
            dut.reg_wdata.value = 0
        dut.tdc_q.value = 0
        dut.div_r.value = 0
        dut.div_f.value = 0
        if self.refs == 0:
            dut.ref_clk.value = 0
        await self.run(refs)
        dut.rst_n.value = 1
        await self.run(1)

    async def configure(self, n, coarse=64, integral=None, dither=True, calibrate=True):
        """FREQUENCY for the target word, as the datasheet's start writes it; DECODE stays at its reset value,
        so the logic measures the period and the sampler offset itself."""
        integer, fraction = frequency_word(n)
        await self.write_register(FREQUENCY, integer << 24 | fraction)
        if integral is not None:
            await self.write_register(CODES, coarse | integral << 8)
        control = CANCEL_EN | ESTIMATE_GT | (DITHER if dither else 0) | (CALIBRATE if calibrate else 0)
        return control

    async def start(self, control):
        await self.write_register(CONTROL, control | START)

    # status

    def pins(self):
        dut = self.dut
        return {name: value(getattr(dut, name)) for name in ("locked", "busy", "cal_failed", "lock_lost", "refused",
                                                              "dco_en", "div_rst_n", "coarse")}

    async def wait_for(self, name, limit, level=1):
        """References until the pin reaches level, or None within limit."""
        for k in range(1, limit + 1):
            await self.reference()
            if value(getattr(self.dut, name)) == level:
                return k
        return None

    async def held(self, name, count, level=1):
        """Whether the pin stays at level for count references."""
        for _ in range(count):
            await self.reference()
            if value(getattr(self.dut, name)) != level:
                return False
        return True

    # faults in lock

    def lose_pulse(self):
        """A REF pulse that never comes: the logic sees no edge while the DCO and the divider run on."""
        self.refs += 1

    async def extra_pulse(self):
        """A second REF pulse late in the last period, its words driven as for a normal one."""
        dut, analog = self.dut, self.analog
        rise = FIRST_REF_PS + (self.refs - 1) * REF_PS + EXTRA_RISE_PS
        await self.until(rise)
        analog.ref_edge(rise * 1e-12)
        dut.ref_clk.value = 1
        await self.until(rise + 1)
        self.outputs()

        await self.until(rise + EXTRA_WORDS_PS)
        analog.run_until(self.now_ps * 1e-12)
        q, div_r, div_f = analog.words()
        dut.tdc_q.value = q
        dut.div_r.value = div_r
        dut.div_f.value = div_f

        fall = rise + EXTRA_HIGH_PS
        await self.until(fall)
        analog.run_until(fall * 1e-12)
        dut.ref_clk.value = 0
        await self.until(fall + 1)
        self.outputs()

    def slip_count(self):
        """The divider's count steps once between two boundaries, its phase untouched."""
        divider = self.analog.divider
        divider.g = GRAY[(GRAY.index(divider.g) + 1) % len(GRAY)]


# Cases. Each stores its figures; benches/logic_bench.py judges them.

# a seed at which the reading at fine 16 of band 23 ended broken at the tt fits, before the readings were centred
SEED_TT_24_75 = 1

COLD_LIMIT = 2500
HOLD_REFS = 256
COLD_WATCH_REFS = 1000


async def cold_start(bench, n, started=None):
    """Cold start to a held lock, or, with started, the rest of one begun at that reference."""
    if started is None:
        control = await bench.configure(n)
        await bench.start(control)
        started = bench.refs
    if bench.lock_seen is None or bench.lock_seen < started:
        await bench.wait_for("locked", COLD_LIMIT - (bench.refs - started))
    locked = bench.lock_seen if bench.lock_seen is not None and bench.lock_seen >= started else None
    figures = {"lock_refs": None if locked is None else locked - started}
    if locked is not None:
        figures["held"] = await bench.held("locked", HOLD_REFS)
    pins = bench.pins()
    result = await bench.read_register(RESULT)
    status = await bench.read_register(STATUS)
    model = bench.model_cold_lock()
    figures.update(cal_failed=pins["cal_failed"], lock_lost=pins["lock_lost"], refused=pins["refused"],
                   coarse=pins["coarse"], expected_coarse=model.coarse, gt_code=result >> 24 & 31,
                   model_gt_code=model.gt_code, fine_gain=result >> 8 & 4095,
                   model_fine_gain=None if model.gains is None else model.gains.fine_gain, model_flag=model.flag,
                   model_lock_refs=model.pin_reference, state=status >> 24 & 15, failure_cause=status >> 16 & 7)
    bench.model_start = model
    # the offset the logic found, beside the one the benches used to compute from the fits (printed, not judged)
    try:
        figures["found_offset"] = bench.dut.finder.offset.value.to_signed()
    except AttributeError:
        pass
    figures["fits_offset"] = decode_words(bench.n, bench.step, bench.offset)[2]
    return figures


async def case_cold(bench, n):
    await bench.reset()
    return await cold_start(bench, n)


async def case_cold_bench(bench):
    return await case_cold(bench, bench.n)


CASES = {}


def case(name, n, seed=1, **options):
    def register(function):
        CASES[name] = (function, n, seed, options)
        return function
    return register


@case("cold_20.625", 20.625)
async def cold_middle(bench):
    return await case_cold(bench, bench.n)


@case("cold_18.3", 18.3, seed=2)
async def cold_low(bench):
    return await case_cold(bench, bench.n)


@case("cold_25.7", 25.7, seed=3)
async def cold_high(bench):
    return await case_cold(bench, bench.n)


@case("near_integer", 25 + 2 ** -20, seed=4)
async def near_integer(bench):
    return await case_cold(bench, bench.n)


# FREQUENCY and START alone near both ends of the range at the tt and ff fits

@case("start_tt_18.05", 18.05, seed=11)
async def start_tt_low(bench):
    return await case_cold(bench, bench.n)


@case("start_tt_25.95", 25.95, seed=12)
async def start_tt_high(bench):
    return await case_cold(bench, bench.n)


@case("start_ff_18.05", 18.05, seed=13, fits="logic_fits_ff.toml")
async def start_ff_low(bench):
    return await case_cold(bench, bench.n)


@case("start_ff_25.95", 25.95, seed=14, fits="logic_fits_ff.toml")
async def start_ff_high(bench):
    return await case_cold(bench, bench.n)


# The gain readings near the top of the range at the ss and tt fits, where fine 16 and 48 of the kept band
# lay 0.5 period a reference or more from the target
for name, n, seed, fits in (("start_ss_25", 25.0, 41, "logic_fits_ss.toml"),
                            ("start_ss_25.6", 25.6, 42, "logic_fits_ss.toml"),
                            ("start_ss_25.7", 25.7, 43, "logic_fits_ss.toml"),
                            ("start_tt_24.75", 24.75, SEED_TT_24_75, None)):
    case(name, n, seed=seed, **({"fits": fits} if fits else {}))(case_cold_bench)


STANDBY_REFS = 250
DRIFT = 1.002
RELOCK_LIMIT = 400


@case("standby_wake", 20.625, seed=5)
async def standby_wake(bench):
    await bench.reset()
    figures = await cold_start(bench, bench.n)
    if figures["lock_refs"] is None:
        return figures
    control = CANCEL_EN | ESTIMATE_GT | DITHER | CALIBRATE
    await bench.write_register(CONTROL, control | STANDBY)
    await bench.run(3)
    held_codes = (value(bench.dut.coarse), value(bench.dut.fine))
    figures["stopped"] = not value(bench.dut.dco_en) and not value(bench.dut.div_rst_n)
    await bench.run(STANDBY_REFS)
    figures["codes_held"] = held_codes == (value(bench.dut.coarse), value(bench.dut.fine))
    bench.analog.oscillator.drift = DRIFT
    await bench.write_register(CONTROL, control)
    woken = bench.refs
    relocked = await bench.wait_for("locked", RELOCK_LIMIT)
    figures["relock_refs"] = None if relocked is None else bench.refs - woken
    figures["relock_held"] = relocked is not None and await bench.held("locked", HOLD_REFS)
    figures["model_relock_refs"] = model_relock_span(bench.model_start, DRIFT - 1)
    return figures


MODEL_RELOCK_SEEDS = 10


def model_relock_span(cold, drift):
    """Fastest and slowest relock of the model's own locked loop for this wake, over its wake errors and seeds."""
    if not cold.locked:
        return None
    cold.loop.run_for(HOLD_REFS)
    results = [relock(cold.loop, error, drift, seed).lock_reference for error in relock_phase_errors(cold.loop)
               for seed in range(MODEL_RELOCK_SEEDS)]
    if any(result is None for result in results):
        return None
    return [min(results), max(results)]


@case("reset_in_search", 20.625, seed=6)
async def reset_in_search(bench):
    await bench.reset()
    control = await bench.configure(bench.n)
    await bench.start(control)
    await bench.run(40)
    figures = {"busy_before_reset": value(bench.dut.busy)}
    bench.dut.rst_n.value = 0
    await bench.run(2)
    pins = bench.pins()
    figures["reset_pins"] = pins
    figures["reset_clean"] = (not pins["busy"] and not pins["locked"] and not pins["div_rst_n"]
                              and pins["coarse"] == 64)
    bench.dut.rst_n.value = 1
    await bench.run(1)
    figures.update(await cold_start(bench, bench.n))
    return figures


READ_ADDRESSES = (CONTROL, FREQUENCY, CODES, DECODE, GAINS_TRACK, GAINS_ACQUIRE, CANCEL, STATUS, RESULT, RESULT2)


@case("reset_outputs", 20.625, seed=10)
async def reset_outputs(bench):
    """Every output of the top known from the assertion of reset through a cold start, reading every register."""
    dut = bench.dut
    dut.ref_clk.value = 0
    dut.rst_n.value = 1
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.tdc_q.value = 0
    dut.div_r.value = 0
    dut.div_f.value = 0
    await bench.until(100)
    # an async-reset flop needs a falling edge, so reset is asserted after time zero
    dut.rst_n.value = 0
    await bench.until(101)
    bench.watch = True
    bench.check_known()
    await bench.run(3)
    dut.rst_n.value = 1
    control = await bench.configure(bench.n)
    await bench.start(control)
    for k in range(COLD_WATCH_REFS):
        dut.reg_addr.value = READ_ADDRESSES[k % len(READ_ADDRESSES)]
        await bench.reference()
    return {"unknown_samples": bench.unknown, "samples": bench.samples}


PHASE_SEEDS = 6


@case("random_phase", 20.625, seed=7)
async def random_phase(bench):
    """Loop closed again and again from the calibrated codes at random DCO phases."""
    await bench.reset()
    first = await cold_start(bench, bench.n)
    figures = {"first_lock_refs": first["lock_refs"], "model_first_lock_refs": first["model_lock_refs"], "closes": []}
    if first["lock_refs"] is None:
        return figures
    result = await bench.read_register(RESULT)
    coarse, fine_gain, gt_code = result & 127, result >> 8 & 4095, result >> 24 & 31
    integral = await bench.read_register(RESULT2) & 8191
    control = CANCEL_EN | DITHER
    rng = bench.analog.rng
    await bench.write_register(CODES, coarse | integral << 8)
    await bench.write_register(CANCEL, fine_gain | gt_code << 16)
    for _ in range(PHASE_SEEDS):
        await bench.write_register(CONTROL, control | STOP)
        await bench.run(int(rng.integers(2, 40)))
        # a random part of a period on the DCO's phase, as a restart after standby would leave it
        bench.analog.oscillator.next_event += float(rng.uniform(0, 1)) * bench.analog.oscillator.period()
        await bench.write_register(CONTROL, control | START)
        started = bench.refs
        locked = await bench.wait_for("locked", RELOCK_LIMIT)
        figures["closes"].append(None if locked is None else bench.refs - started)
    return figures


# A start on saved codes at another frequency. A calibrated start at the target leaves the codes that firmware
# saves, a calibrated start at 18.05 finds the sampler offset, and the start on the saved codes with calibrate
# clear must decode with that offset, signed, whatever the period at the target.
CALIBRATED_N = 18.05
STOP_REFS = 4


def decode_offset(bench):
    return bench.dut.core.sample_offset.value.to_signed()


async def saved_codes(bench):
    await bench.reset()
    figures = {}

    # codes and cancellation words at the target
    control = await bench.configure(bench.n)
    await bench.start(control)
    figures["saving_lock_refs"] = await bench.wait_for("locked", COLD_LIMIT)
    if figures["saving_lock_refs"] is None:
        return figures
    result = await bench.read_register(RESULT)
    integral = await bench.read_register(RESULT2) & 8191
    codes = result & 127 | integral << 8
    cancel = result >> 8 & 4095 | (result >> 24 & 31) << 16
    await bench.write_register(CONTROL, control | STOP)
    await bench.run(STOP_REFS)

    # the calibration whose offset the next start keeps
    control = await bench.configure(CALIBRATED_N)
    await bench.start(control)
    figures["calibrated_lock_refs"] = await bench.wait_for("locked", COLD_LIMIT)
    if figures["calibrated_lock_refs"] is None:
        return figures
    figures["found_offset"] = decode_offset(bench)
    await bench.write_register(CONTROL, control | STOP)
    await bench.run(STOP_REFS)

    # FREQUENCY, CODES, CANCEL, then START with calibrate and estimate_gt clear
    integer, fraction = frequency_word(bench.n)
    await bench.write_register(FREQUENCY, integer << 24 | fraction)
    await bench.write_register(CODES, codes)
    await bench.write_register(CANCEL, cancel)
    await bench.write_register(CONTROL, CANCEL_EN | DITHER | START)
    figures["lock_refs"] = await bench.wait_for("locked", COLD_LIMIT)
    if figures["lock_refs"] is not None:
        figures["offset_at_lock"] = decode_offset(bench)
        figures["held"] = await bench.held("locked", HOLD_REFS)
    figures["decode_offset"] = decode_offset(bench)
    pins = bench.pins()
    status = await bench.read_register(STATUS)
    figures.update(cal_failed=pins["cal_failed"], lock_lost=pins["lock_lost"], refused=pins["refused"],
                   word_error=status >> 19 & 1, count_slip=status >> 20 & 1, count_miss=status >> 21 & 1,
                   fits_offset=decode_words(bench.n, bench.step, bench.offset)[2])
    return figures


@case("saved_codes_tt", 26.0, seed=31)
async def saved_codes_tt(bench):
    return await saved_codes(bench)


@case("saved_codes_ff", 26.0, seed=32, fits="logic_fits_ff.toml")
async def saved_codes_ff(bench):
    return await saved_codes(bench)


PERIOD_REFS = 16
PERIOD_WATCH = 64
# the start-up controller's state once the loop closes after the calibration
ACQUIRE_STATE = 3


@case("r3_ff_18.3", 18.3, seed=9, fits="logic_fits_ff.toml")
async def like_pairs_at_ff(bench):
    """Cold start at the bottom of the range on the ff fits, where few references show a like pair."""
    await bench.reset()
    control = await bench.configure(bench.n)
    await bench.start(control)
    started = bench.refs
    closed = None
    for k in range(COLD_LIMIT):
        await bench.reference()
        if value(bench.dut.control.state) == ACQUIRE_STATE:
            closed = k
            break
    figures = {}
    if closed is not None:
        await bench.run(PERIOD_REFS)
        figures["period_error_at_16"] = bench.period_error()
        worst = 0.0
        for _ in range(PERIOD_WATCH):
            await bench.reference()
            worst = max(worst, abs(bench.period_error()))
        figures["period_error_worst"] = worst
    figures.update(await cold_start(bench, bench.n, started=started))
    return figures


SETTLE_REFS = 8


@case("out_of_range", 26.0, seed=8, frequency_scale=0.6)
async def out_of_range(bench):
    """Target above the fastest band: calibration must end flagged with the DCO at its best code, loop open."""
    await bench.reset()
    control = await bench.configure(bench.n)
    await bench.start(control)
    started = bench.refs
    done = await bench.wait_for("busy", COLD_LIMIT, level=0)
    figures = {"done_refs": None if done is None else bench.refs - started}
    # the flags and the best codes are registered a reference or two after busy falls
    await bench.run(SETTLE_REFS)
    pins = bench.pins()
    codes = (value(bench.dut.coarse), value(bench.dut.fine))
    await bench.run(100)
    figures.update(cal_failed=pins["cal_failed"], locked=pins["locked"], dco_en=pins["dco_en"],
                   coarse=pins["coarse"],
                   best_coarse=bench.model.codes_for(bench.n * 1e12 / REF_PS / bench.scale)[0],
                   codes_still=codes == (value(bench.dut.coarse), value(bench.dut.fine)),
                   locked_later=value(bench.dut.locked))
    return figures


# Faults in lock: REF pulses lost or added, or the divider's count slipped. The references are counted from
# the last pulse lost or added, which the logic can't see before. The start-up states are those of rtl/startup.sv.
LOCKED_STATE = 6


async def fault_in_lock(bench, fault):
    await bench.reset()
    figures = await cold_start(bench, bench.n)
    if not figures.get("held"):
        return figures
    await fault(bench)
    states, unlocked, lost, relocked = [LOCKED_STATE], None, None, None
    for k in range(1, RELOCK_LIMIT + 1):
        await bench.reference()
        state = value(bench.dut.control.state)
        if state != states[-1]:
            states.append(state)
        if unlocked is None and not value(bench.dut.locked):
            unlocked = k
        if lost is None and value(bench.dut.lock_lost):
            lost = k
        if lost is not None and value(bench.dut.locked):
            relocked = k
            break
    figures.update(unlock_refs=unlocked, lock_lost_refs=lost, relock_refs=relocked, states=states, locked_pin=value(bench.dut.locked),
                   dco_n=REF_PS * 1e-12 / bench.analog.oscillator.period(), count_slip=value(bench.dut.core.count_slip))
    figures["relock_held"] = relocked is not None and await bench.held("locked", HOLD_REFS)
    return figures


async def lose_pulses(bench, count):
    for _ in range(count):
        bench.lose_pulse()


@case("lost_20.625", 20.625, seed=21)
async def lost_pulse(bench):
    return await fault_in_lock(bench, lambda bench: lose_pulses(bench, 1))


@case("lost_2_20.625", 20.625, seed=22)
async def lost_two_pulses(bench):
    return await fault_in_lock(bench, lambda bench: lose_pulses(bench, 2))


@case("lost_3_20.625", 20.625, seed=23)
async def lost_three_pulses(bench):
    return await fault_in_lock(bench, lambda bench: lose_pulses(bench, 3))


@case("extra_20.625", 20.625, seed=24)
async def extra_pulse(bench):
    return await fault_in_lock(bench, lambda bench: bench.extra_pulse())


@case("lost_25.7", 25.7, seed=25)
async def lost_pulse_high(bench):
    return await fault_in_lock(bench, lambda bench: lose_pulses(bench, 1))


@case("lost_ff_18.3", 18.3, seed=26, fits="logic_fits_ff.toml")
async def lost_pulse_ff(bench):
    return await fault_in_lock(bench, lambda bench: lose_pulses(bench, 1))


async def slip_count(bench):
    bench.slip_count()


@case("slip_20.625", 20.625, seed=27)
async def count_slip(bench):
    return await fault_in_lock(bench, slip_count)


# One cold start of a sweep, at the word and seed given, on the fits of LOGIC_FITS
SWEEP_CASE = "sweep"


@cocotb.test()
async def run_case(dut):
    name = os.environ["LOGIC_CASE"]
    if name == SWEEP_CASE:
        function, options = case_cold_bench, {}
        n, seed = float(os.environ["LOGIC_WORD"]), int(os.environ["LOGIC_SEED"])
    else:
        function, n, seed, options = CASES[name]
    bench = Bench(dut, seed, n, **options)
    try:
        figures = await function(bench)
    except CaseError as error:
        record = {"case": name, "error": f"{error} at reference {bench.refs}"}
    else:
        figures["references"] = bench.refs
        record = {"case": name, "figures": figures}
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(record) + "\n")
