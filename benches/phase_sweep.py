#!/usr/bin/env python3
"""akeclk phase_sweep bench: REF stepped over two DCO periods, words decoded by the logic's own RTL (R1)."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import measure  # noqa: E402
from model.blocks import BlocksError, fit_tdc  # noqa: E402
import loop_bench as lb  # noqa: E402
import phase_sweep_measure as psm  # noqa: E402
import tdc_measure as tm  # noqa: E402

# Top of the range, where a quarter period is shortest in ps. The decode needs one divider cycle a reference,
# and N = 18 is the shortest the logic takes, so REF runs at 361 MHz here.
DCO_HZ = 6.5e9
N_INT = 18
POSITIONS = 77            # REF positions a DCO period, 2.0 ps apart at 6.5 GHz
PERIODS = 2
# the release word and the base word come ahead of the swept ones
LEAD_REFS = 2

# TDC run: REF high 0.3 ns as in the tdc bench, and low just long enough for the line to restart and fill
# before each capture, in DCO periods a REF cycle at each corner
TDC_FILL = 1.0e-9
TDC_REF_HIGH = 0.3e-9
TDC_REF_PERIODS = {"tt": 7, "ss": 8, "ff": 6}
# the lines restart 100 ps after REF falls at tt, later at ss; every edge of a word must enter after that
TDC_RESTART = 250e-12
READ_AFTER = 0.7e-9
Q_LOAD = 0.56e-15

# sampler and divider run
DCO_LEAD_PERIODS = 8
RELEASE_AFTER = 2e-12

EDGE = 20e-12
# the loop decks' step for the TDC, the div bench's (40 a DCO period) for the sampler and divider
MAX_STEP = 3e-12
SAMPLER_STEPS = 40
# The loop decks' charge tolerance, except at ff, where the sampler run stopped on the first DCO edge with
# 'Timestep too small'; the div bench's 1e-17 runs it (note "Phase sweep: the ff sampler run stopped at the
# first DCO edge")
SAMPLER_CHGTOL = {"tt": lb.CHGTOL, "ss": lb.CHGTOL, "ff": 1e-17}
# Switched input capacitance of the block left out of each run (fF, gates, so not scaled): the TDC's REF and DCO
# pins from the TDC document's results, and the sampler's and divider's from the divider document's results
TDC_PINS_FF = {"tt": (0.50, 0.25), "ss": (0.44, 0.22), "ff": (0.59, 0.29)}
SAMPLER_DIV_PINS_FF = {"tt": (0.11, 0.33), "ss": (0.10, 0.29), "ff": (0.13, 0.38)}

# budget from the loop decks on this machine
DEVICE_POINT_S = 17e-6
POINTS_PER_NS = 400
# ngspice processes at once; other work shares the machine
JOBS = int(os.environ.get("PHASE_SWEEP_JOBS", "3"))


def env(name):
    value = os.environ.get(name)
    if not value:
        raise psm.SweepError(f"{name} is not set; run this bench through signoff")
    return value


class Plan:
    """Source timing of both runs. REF moves one step later against the DCO at every reference."""

    def __init__(self, corner, positions=POSITIONS, chunks=2):
        self.period = 1 / DCO_HZ
        self.positions = positions
        self.step = self.period / positions
        self.references = LEAD_REFS + PERIODS * positions + 1
        self.first_dco = 0.1e-9
        self.phase = 0.37 * self.period
        self.ref_period = N_INT * self.period + self.step
        self.first_ref = self.first_dco + DCO_LEAD_PERIODS * self.period + self.phase
        self.tdc_ref_period = TDC_REF_PERIODS[corner] * self.period + self.step
        size = math.ceil(positions / chunks)
        self.chunks = [range(start, min(start + size, positions)) for start in range(0, positions, size)]

    def ref_times(self):
        return self.first_ref + np.arange(self.references) * self.ref_period

    def tdc_ref_times(self, chunk):
        # REF at position j lies phase + j*step after a DCO edge, as reference j of the sampler run does
        start = self.first_dco + math.ceil(TDC_FILL / self.period) * self.period + self.phase + chunk.start * self.step
        return start + np.arange(len(chunk)) * self.tdc_ref_period


# decks

def drivers(vdd, plan, ref_first, ref_period, ref_high, count):
    """The DCO's output buffer and the REF buffer as inverters, their gates driven by sources with real edges."""
    period = plan.period
    return [
        f"Vck cks 0 pulse({vdd:.4f} 0 {plan.first_dco - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e}"
        f" {period / 2 - EDGE:.6e} {period:.6e})",
        "Nckn dco cks 0 0 nmos_rvt l=20n nfin=4",
        "Nckp dco cks vdd vdd pmos_rvt l=20n nfin=4",
        f"Vrf refs 0 pulse({vdd:.4f} 0 {ref_first - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e}"
        f" {ref_high - EDGE:.6e} {ref_period:.6e})",
        "Nrfn ref refs 0 0 nmos_rvt l=20n nfin=2",
        "Nrfp ref refs vdd vdd pmos_rvt l=20n nfin=2",
        "* the serializer clock buffer on the DCO node, as in the transistor loop",
        "Xob vdd 0 vdd dco clk_out outbuf",
        "Cload clk_out 0 {20f*cscale}",
        pace(ref_first + np.arange(count) * ref_period),
    ]


def pace(ref_edges):
    """A 0 V PWL whose corners put time points every picosecond while the flops decide after each REF edge."""
    offsets = np.arange(lb.PACE_FROM_S, lb.PACE_TO_S + lb.PACE_STEP_S / 2, lb.PACE_STEP_S)
    times = [edge + offset for edge in ref_edges for offset in offsets]
    return "Vpace pace 0 pwl(0 0 " + " ".join(f"{t:.6e} 0" for t in times) + ")"


def control(stop, data_name, saves, uic, max_step=MAX_STEP):
    return [
        f".tran 1p {stop:.6e} 0 {max_step:.3e}{' uic' if uic else ''}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {data_name} " + " ".join(f"v({node})" for node in saves),
        ".endc",
        ".end",
    ]


def tdc_deck(header, netlist, cells, vdd, corner, plan, chunk, data_name, mismatch=None):
    times = plan.tdc_ref_times(chunk)
    ref_pin, dco_pin = SAMPLER_DIV_PINS_FF[corner]
    flops = tm.flop_instances(cells)
    if mismatch:
        cell, internal = "tdc_mismatch", lambda name: f"xtdc.{name[1:]}_"
    else:
        cell, internal = "tdc", lambda name: f"xtdc.{name.lower()}."
    q = " ".join(f"q{i}" for i in range(tm.TAPS))
    stop = times[-1] + READ_AFTER + 20e-12
    lines = [
        f"akeclk phase_sweep TDC run, REF positions {chunk.start} to {chunk.stop - 1}",
        f".include {header}",
        f".include {netlist}",
        *([mismatch] if mismatch else []),
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        *drivers(vdd, plan, times[0], plan.tdc_ref_period, TDC_REF_HIGH, len(times)),
        f"Xtdc vdd 0 en dco ref {q} {cell}",
        *[f"Cq{i} q{i} 0 {Q_LOAD:.3e}" for i in range(tm.TAPS)],
        "* the sampler's and divider's pins on REF and the DCO node",
        f"Cpr ref 0 {ref_pin}f",
        f"Cpd dco 0 {dco_pin}f",
        tm.rest_state(flops, vdd, internal, cells["tdc"][1],
                      {"vdd": 1, "en": 1, "dco": 0, "ref": 0, "cks": 1, "refs": 1}),
    ]
    lines += control(stop, data_name, ["dco", "ref"] + [f"q{i}" for i in range(tm.TAPS)], uic=True)
    return "\n".join(lines) + "\n"


SAMPLER_WAVES = ["dco", "ref", "rst_n", "out"] + [f"div_r{i}" for i in range(5)] + [f"div_f{i}" for i in range(5)]


def sampler_deck(header, netlist, vdd, corner, plan, data_name, mismatch=None):
    times = plan.ref_times()
    ref_pin, dco_pin = TDC_PINS_FF[corner]
    release = times[0] + RELEASE_AFTER
    p_word = N_INT - 16
    div_cell, sampler_cell = ("div_mismatch", "sampler_mismatch") if mismatch else ("div", "sampler")
    stop = times[-1] + READ_AFTER + 20e-12
    lines = [
        "akeclk phase_sweep sampler and divider run",
        f".include {header}",
        f".include {netlist}",
        *([mismatch] if mismatch else []),
        "* TSPC nodes float at DC, and the default charge tolerance is far above their sub-fF nets",
        f".option rshunt=1e10 chgtol={SAMPLER_CHGTOL[corner]:.0e}",
        f"Vdd vdd 0 {vdd}",
        *drivers(vdd, plan, times[0], plan.ref_period, plan.ref_period / 2, len(times)),
        "* the logic's restart on the first REF edge, and p held, from logic-like drivers",
        f"Vrs rss 0 pwl(0 {vdd:.4f} {release - 10e-12:.6e} {vdd:.4f} {release + 10e-12:.6e} 0)",
        "Nrsn rst_n rss 0 0 nmos_rvt l=20n nfin=2",
        "Nrsp rst_n rss vdd vdd pmos_rvt l=20n nfin=2",
    ]
    for i in range(4):
        level = vdd * (1 - ((p_word >> i) & 1))
        lines += [f"Vp{i} ps{i} 0 {level:.4f}",
                  f"Np{i}n p{i} ps{i} 0 0 nmos_rvt l=20n nfin=2",
                  f"Np{i}p p{i} ps{i} vdd vdd pmos_rvt l=20n nfin=2"]
    lines += [
        f"Xdiv vdd 0 dco rst_n p0 p1 p2 p3 out c1 c2 g0 g1 g2 {div_cell}",
        "Xsmp vdd 0 ref dco c1 c2 g0 g1 g2 " + " ".join(f"div_r{i}" for i in range(5)) + " "
        + " ".join(f"div_f{i}" for i in range(5)) + f" {sampler_cell}",
        "* the logic's input pins and their wires, as in the div bench",
        *[f"Cl{kind}{i} div_{kind}{i} 0 1f" for kind in "rf" for i in range(5)],
        "Clout out 0 0.5f",
        "* the TDC's pins on REF and the DCO node",
        f"Cpr ref 0 {ref_pin}f",
        f"Cpd dco 0 {dco_pin}f",
    ]
    lines += control(stop, data_name, SAMPLER_WAVES, uic=False, max_step=plan.period / SAMPLER_STEPS)
    return "\n".join(lines) + "\n"


def mismatch_cells(netlist_text, sigma, seed, cells):
    """Flat copies of the cells with delvtrand on every device; each cell draws from its own stream of the seed."""
    texts = []
    for number, cell in enumerate(cells):
        text, _ = tm.mismatch_netlist(netlist_text, cell, sigma, 1000 * seed + number, name=f"{cell}_mismatch")
        texts.append(text)
    return "\n".join(texts)


# runs

def devices_in(deck_text, netlist_text, cells):
    """Transistors of a deck: its own lines and those of the cells that it places."""
    parsed = tm.parse_subckts(netlist_text)
    own, inside = 0, False
    for line in deck_text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        inside = (inside or head == ".subckt") and head != ".ends"
        own += int(not inside and line.startswith(("N", "n")))
    return own + sum(sum(1 for line in parsed[cell][1] if line[:1] in "Nn") +
                     sum(sum(1 for inner in parsed[line.split()[-1]][1] if inner[:1] in "Nn")
                         for line in parsed[cell][1] if line[:1] in "Xx")
                     for cell in cells)


def run(work, name, deck_text, devices, span):
    """One ngspice run, its budget printed before and its CPU after; the CPU seconds that it took."""
    points = POINTS_PER_NS * span * 1e9
    print(f"# {name}: {devices} devices, {points:.0f} planned time points, "
          f"budget {devices * points * DEVICE_POINT_S / 60:.1f} CPU-min", flush=True)
    tm.write_spiceinit(work)
    (work / f"{name}.sp").write_text(deck_text)
    with open(work / f"{name}.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (work / f"{name}.log").read_text(errors="replace")
    tm.check_log(text, f"{name}.log")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise psm.SweepError(f"ngspice exited with {code} on {name}.sp")
    rows = lb.time_points(work / f"{name}.txt")
    print(f"# {name}: {cpu / 60:.1f} CPU-min, {rows} time points, "
          f"{1e6 * cpu / (rows * devices):.1f} CPU-us a device and time point", flush=True)
    return cpu


def read_run(path, names):
    data = measure.read_wrdata(path, [f"v({name})" for name in names])
    t = data["scale"]
    # ngspice repeats the time point of a breakpoint; keep the later copy
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], {name: data[f"v({name})"][keep] for name in names}


def clock_phase(rises, period):
    """Time of DCO rising edge 0 fitted over every edge at the node, and the period there."""
    index = np.round((rises - rises[0]) / period)
    slope, intercept = np.polyfit(index, rises, 1)
    return intercept, slope


def level_at(t, wave, times, level):
    return (np.interp(times, t, wave) > level).astype(int)


# the logic

# DECODE at its reset value: the period measured from the words, restart_lag 38/64 and the sampler offset from
# the logic's own finder, as a start from FREQUENCY and START gets them
RESTART_LAG_RESET = 38
# the references that the period estimate takes from the free-running DCO before the finder's pass
IDLE_REFS = 32
# the calibration gives up on a finder with more wrong level predictions than this in its last window
FINDER_WRONG_LIMIT = 16
# sampler input delay behind the TDC's flops, as the loop decks took it, for the fit's offset that is printed
# beside the finder's
SAMPLER_SKEW = 10e-12

BENCH = """`timescale 1ps/1ps
module phase_sweep_tb;
    reg         ref_clk = 1'b0;
    reg         rst_n = 1'b1;
    reg         start = 1'b0;
    reg         measure = 1'b0;
    reg         clear = 1'b0;
    reg  [71:0] tdc_q = 72'd0;
    reg  [4:0]  div_r = 5'd0;
    reg  [4:0]  div_f = 5'd0;
    wire [6:0]  coarse, fine_code, rise_tap, fall_tap;
    wire [63:0] fine;
    wire [3:0]  p;
    wire [10:0] period;
    wire        div_rst_n, dco_en, tdc_en, locked, loop_closed, lock_lost, fine_rail, no_pair, word_ok;
    wire        word_error, count_slip, count_miss;
    wire signed [13:0] theta;
    wire signed [5:0]  found_offset;
    wire [6:0]  checked, wrong;

    // The decode pass takes the finder's offset unless one is given on the command line (margin search)
    reg signed [5:0] forced;
    reg         force_offset, decoding_pass = 1'b0;
    reg [8*64:1] record_name, summary_name;
    wire signed [5:0] offset = (force_offset && decoding_pass) ? forced : found_offset;
    initial begin
        force_offset = $value$plusargs("offset=%d", forced);
        if (!$value$plusargs("records=%s", record_name)) record_name = "records.txt";
        if (!$value$plusargs("summary=%s", summary_name)) summary_name = "summary.txt";
    end

    akeclk_core core (
        .ref_clk, .rst_n, .tdc_q, .div_r, .div_f, .start, .standby(1'b0), .measure, .keep_period(1'b0),
        .free_period(1'b1), .n_int(5'd{n_int}), .frac(24'd0), .dither_en(1'b0), .coarse_preset(7'd64),
        .integral_preset(13'd2048), .period_preset(11'd0), .restart_lag(6'd{restart_lag}), .sample_offset(offset),
        .kp_track_mantissa(3'd7), .kp_track_shift(4'd4), .ki_track_mantissa(3'd7), .ki_track_shift(4'd9),
        .kp_acquire_mantissa(3'd7), .kp_acquire_shift(4'd3), .ki_acquire_mantissa(3'd7), .ki_acquire_shift(4'd6),
        .fine_gain(12'd512), .gt_code(5'd16), .cancel_en(1'b1),
        .coarse, .fine, .p, .div_rst_n, .dco_en, .tdc_en, .locked, .loop_closed, .lock_lost, .fine_rail,
        .no_pair, .word_error, .count_slip, .count_miss, .fine_code, .theta, .word_valid(), .word_miss(),
        .word_slip(), .error_full(), .word_step(), .rise_tap, .fall_tap, .word_ok, .period
    );

    offset_finder finder (
        .ref_clk, .rst_n, .track(measure), .clear, .divider_running(div_rst_n), .word_ok, .rise_tap, .fall_tap,
        .div_r, .div_f, .period, .offset(found_offset), .checked, .wrong
    );

    // One REF cycle of 4 ns a word: the word goes on the pins 1 ns after REF rises and is taken on the falling
    // edge, which decodes the word of the reference before. REF rises 0.5 ns into the cycle, so that measure
    // and start, set between cycles, stand before the edge that releases the divider.
    integer records, summary, words, code, count, k, last, tap, fall, decoding;
    reg         decoded = 1'b0;
    integer period_start, period_low, period_high;
    reg [71:0] q_mem [0:1023];
    reg [4:0]  r_mem [0:1023];
    reg [4:0]  f_mem [0:1023];
    reg [71:0] q_word;
    reg [4:0]  r_word, f_word;

    task automatic cycle(input [71:0] q, input [4:0] r, input [4:0] f);
        begin
            #500 ref_clk = 1'b1;
            #1000 tdc_q = q;
            div_r = r;
            div_f = f;
            #1000 tap = core.decode.rise_tap;
            fall = core.decode.used_fall;
            decoding = core.decode.decode;
            ref_clk = 1'b0;
            // A reference in which the core restarts the divider after repeated slips is recorded as a word
            // not placed, so the records stay one a reference
            #10 if (decoding_pass && last >= 0 && decoding) begin
                decoded = 1'b1;
                $fdisplay(records, "ref %0d theta %0d used %0d miss %0d slip %0d bad %0d fall %0d tap %0d",
                          last, theta, core.decode.word_used, core.decode.miss, core.decode.slip,
                          core.decode.bad_word, fall, tap);
            end else if (decoding_pass && last >= 0 && decoded) begin
                $fdisplay(records, "ref %0d theta %0d used 0 miss 1 slip 0 bad 0 fall %0d tap %0d", last, theta, fall, tap);
            end
            if (decoding_pass && period < period_low) period_low = period;
            if (decoding_pass && period > period_high) period_high = period;
            #1490;
        end
    endtask

    initial begin
        words = $fopen("{words}", "r");
        count = 0;
        code = $fscanf(words, "%d %h %d %d\\n", k, q_word, r_word, f_word);
        while (code == 4) begin
            q_mem[count] = q_word;
            r_mem[count] = r_word;
            f_mem[count] = f_word;
            count = count + 1;
            code = $fscanf(words, "%d %h %d %d\\n", k, q_word, r_word, f_word);
        end
        $fclose(words);
        records = $fopen(record_name, "w");
        summary = $fopen(summary_name, "w");
        last = -1;
        // a reset edge, since nothing else clears the period average when it is never loaded from a preset
        #10 rst_n = 1'b0;
        #990 rst_n = 1'b1;
        #1000;

        // Idle: the period estimate follows the free-running DCO
        for (k = 0; k < {idle_refs}; k = k + 1) begin
            clear = (k == {idle_refs} - 1);
            cycle(q_mem[k % count], 5'd0, 5'd0);
        end
        clear = 1'b0;

        // The calibration's free run: the divider released on the first word, the finder tracking
        measure = 1'b1;
        for (k = 0; k < count; k = k + 1) cycle(q_mem[k], r_mem[k], f_mem[k]);
        measure = 1'b0;
        cycle(q_mem[0], 5'd0, 5'd0);
        cycle(q_mem[1], 5'd0, 5'd0);

        // The start: the divider released on the first word again, the loop closed on its words
        period_start = period;
        period_low = period;
        period_high = period;
        decoding_pass = 1'b1;
        start = 1'b1;
        for (k = 0; k < count; k = k + 1) begin
            cycle(q_mem[k], r_mem[k], f_mem[k]);
            last = k;
        end
        cycle(q_mem[0], r_mem[0], f_mem[0]);
        $fdisplay(summary, "found_offset %0d checked %0d wrong %0d offset %0d period_start %0d period_low %0d period_high %0d",
                  found_offset, checked, wrong, offset, period_start, period_low, period_high);
        $fclose(records);
        $fclose(summary);
        $finish;
    end
endmodule
"""


def compile_decode(work, words, rtl_dir=ROOT / "rtl"):
    """The words and an Icarus bench that runs them through the logic's finder, tdc_decode and phase_decode."""
    with open(work / "words.txt", "w") as out:
        for index, (q, r, f) in enumerate(words):
            value = sum(int(bit) << i for i, bit in enumerate(q))
            out.write(f"{index} {value:018x} {r} {f}\n")
    text = BENCH.format(n_int=N_INT, restart_lag=RESTART_LAG_RESET, idle_refs=IDLE_REFS, words="words.txt")
    (work / "phase_sweep_tb.v").write_text(text)
    rtl = sorted(str(path) for path in Path(rtl_dir).glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", "phase_sweep_tb.vvp", "-s", "phase_sweep_tb",
                           "phase_sweep_tb.v", *rtl], cwd=work, capture_output=True, text=True)
    if done.returncode != 0:
        raise psm.SweepError(f"iverilog failed: {done.stderr.strip()[:400]}")


def decode(work, count, offset=None):
    """Records and summary of the compiled bench, with the finder's offset or another (taps)."""
    tag = "" if offset is None else f"_offset{offset}"
    extra = [] if offset is None else [f"+offset={offset}"]
    done = subprocess.run(["vvp", "-n", "phase_sweep_tb.vvp", f"+records=records{tag}.txt",
                           f"+summary=summary{tag}.txt", *extra], cwd=work, capture_output=True, text=True)
    (work / f"vvp{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise psm.SweepError(f"vvp exited with {done.returncode}")
    # the release word is never decoded
    return psm.read_records(work / f"records{tag}.txt", expected=count - 1), psm.read_summary(work / f"summary{tag}.txt")


def offset_margin(work, count, offset, judge, direction):
    """Taps that the sampler's decision may move from the one in use, one way, with the decode still passing;
    the search stops at the first failing offset or at the end of the logic's range."""
    moved = 0
    while -32 <= offset + direction * (moved + 1) <= 31:
        if not judge(decode(work, count, offset + direction * (moved + 1))[0]):
            break
        moved += 1
    return moved


def fit_offset_taps(period, step, t0):
    """Where the TDC fit and the loop bench's sampler skew put the decision, folded to within half a period of
    tap 0; printed beside the finder's, never given to the decode."""
    taps = (t0 + SAMPLER_SKEW) / step
    span = period / step
    return (taps + span / 2) % span - span / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--positions", type=int, default=POSITIONS, help="REF positions a DCO period")
    parser.add_argument("--chunks", type=int, default=2, help="TDC runs the period is split into")
    parser.add_argument("--seed", type=int, help="threshold mismatch on every device from this seed")
    args = parser.parse_args()
    corner = env("SIGNOFF_CORNER")
    header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    if corner not in TDC_PINS_FF:
        raise psm.SweepError(f"no pin loads for corner {corner}")
    plan = Plan(corner, args.positions, args.chunks)
    netlist_text = Path(netlist).read_text()
    cells = tm.parse_subckts(netlist_text)

    tdc_mismatch = sampler_mismatch = None
    if args.seed is not None:
        sigma = float(env("SIGNOFF_SIGMA_VTH"))
        tdc_mismatch = mismatch_cells(netlist_text, sigma, args.seed, ["tdc"])
        sampler_mismatch = mismatch_cells(netlist_text, sigma, args.seed, ["sampler", "div"])
        print(f"# threshold mismatch on every device of the TDC, sampler and divider, seed {args.seed}, "
              f"sigma_vth {sigma * 1e3:.1f} mV over the root of the fin count")

    runs = {}
    sampler_text = sampler_deck(header, netlist, vdd, corner, plan, "sampler.txt", sampler_mismatch)
    runs["sampler"] = (sampler_text, devices_in(sampler_text, netlist_text, ["sampler", "div", "outbuf"]),
                       plan.ref_times()[-1] + READ_AFTER)
    for number, chunk in enumerate(plan.chunks):
        name = f"tdc{number}"
        text = tdc_deck(header, netlist, cells, vdd, corner, plan, chunk, f"{name}.txt", tdc_mismatch)
        runs[name] = (text, devices_in(text, netlist_text, ["tdc", "outbuf"]), plan.tdc_ref_times(chunk)[-1] + READ_AFTER)

    start = time.process_time()
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(run, work, name, *spec) for name, spec in runs.items()}
        cpu = {name: future.result() for name, future in futures.items()}
    level = vdd / 2

    # sampler and divider run: REF positions and the sampled words
    t, waves = read_run(work / "sampler.txt", SAMPLER_WAVES)
    refs = measure.crossings(t, waves["ref"], level, "rising")
    if refs.size != plan.references:
        raise psm.SweepError(f"{refs.size} REF edges in the sampler run, planned {plan.references}")
    rises = measure.crossings(t, waves["dco"], level, "rising")
    rises = rises[rises > plan.first_dco + 2 * plan.period]
    edge0, period = clock_phase(rises, plan.period)
    position = refs - np.arange(refs.size) * N_INT * period - edge0
    sampled = []
    unstable = 0
    for kind in "rf":
        bits = [[level_at(t, waves[f"div_{kind}{i}"], times, level) for i in range(5)]
                for times in (refs + READ_AFTER, np.append(refs[1:] - 20e-12, t[-1]))]
        values = [sum(bits[0][i] << i for i in range(5)), sum(bits[1][i] << i for i in range(5))]
        unstable += int(np.count_nonzero(values[0] != values[1]))
        sampled.append(values[0])

    # TDC runs: the word at each position in one period
    tdc_words = {}
    captures = []
    split = 0.0
    for number, chunk in enumerate(plan.chunks):
        ta, waves_a = read_run(work / f"tdc{number}.txt", ["dco", "ref"] + [f"q{i}" for i in range(tm.TAPS)])
        qa = [waves_a["dco"], waves_a["ref"]] + [waves_a[f"q{i}"] for i in range(tm.TAPS)]
        ref_a = tm.crossings(ta, qa[1], level, "rising")
        ref_a = ref_a[ref_a > 0.1e-9]
        if ref_a.size != len(chunk):
            raise psm.SweepError(f"{ref_a.size} REF edges in TDC run {number}, planned {len(chunk)}")
        rise_a = tm.crossings(ta, qa[0], level, "rising")
        fall_a = tm.crossings(ta, qa[0], level, "falling")
        rise_a, fall_a = rise_a[rise_a > plan.first_dco + 2 * plan.period], fall_a[fall_a > plan.first_dco + 2 * plan.period]
        edge_a, _ = clock_phase(rise_a, plan.period)
        fall0, _ = clock_phase(fall_a, plan.period)
        words = tm.capture_words(ta, qa[2:], ref_a, READ_AFTER, level)
        held = tm.capture_words(ta, qa[2:], np.append(ref_a[1:] - 20e-12 - READ_AFTER, ta[-1] - READ_AFTER),
                                READ_AFTER, level)
        unstable += sum(int(not np.array_equal(a, b)) for a, b in zip(words, held))
        for j, edge, word in zip(chunk, ref_a, words):
            tdc_words[j] = word
            captures.append((edge - edge_a, word))
            # the same position in the sampler run, folded into one period
            gap = ((edge - edge_a) - (position[j] % period) + period / 2) % period - period / 2
            split = max(split, abs(gap))
        falling = fall0 - edge_a
    try:
        step, t0 = fit_tdc(captures, period, 0.0, falling)
    except BlocksError as error:
        raise psm.SweepError(str(error)) from None
    offset = t0 if t0 < period / 2 else t0 - period
    reach = offset + (tm.TAPS - 1) * step
    if reach + TDC_RESTART > plan.tdc_ref_period - TDC_REF_HIGH:
        raise psm.SweepError(f"the line reaches back {reach * 1e9:.2f} ns, too far for the TDC run's REF low time")
    if split > plan.step:
        raise psm.SweepError(f"REF sits {split * 1e12:.2f} ps apart in the two runs at one position, "
                             f"more than a REF step")

    words = [(tdc_words[k % plan.positions], int(sampled[0][k]), int(sampled[1][k])) for k in range(plan.references)]
    compile_decode(work, words)
    records, summary = decode(work, len(words))
    true = position[records.index]

    def judge(trial):
        """Largest jump in steps, and whether every word after the base was placed with no slip."""
        jump = psm.largest_jump(psm.decoded_position(trial.theta, period), true, step)
        return jump, trial.slip.sum() == 0 and psm.unplaced_after_base(trial) == 0

    (jump, sign, where), placed = judge(records)
    decoded = psm.decoded_position(records.theta, period)

    # The same words with the sampler's decision placed earlier or later than the finder's tap, and at tap 0,
    # where a start with calibrate clear after reset leaves it. A count one off shows as a jump of a whole
    # period, so the margin takes half a period as its bound rather than the row's one step, which the period
    # estimate's refresh alone can pass at ff.
    def passes(trial):
        (trial_jump, _, _), trial_placed = judge(trial)
        return trial_placed and trial_jump * step < period / 2
    # a tap more is a decision one TDC step later in time
    earlier = offset_margin(work, len(words), summary.offset, passes, -1)
    later = offset_margin(work, len(words), summary.offset, passes, 1)
    at_zero, _ = decode(work, len(words), 0)
    (zero_jump, _, _), _ = judge(at_zero)
    span = psm.swept_span(true)
    if span < PERIODS * period:
        raise psm.SweepError(f"the decoded references cover {span / period:.2f} DCO periods, fewer than {PERIODS}")
    drift = decoded - true
    wrong = int(np.count_nonzero(np.abs(drift - np.median(drift)) > period / 2))

    print(f"method: TDC, sampler and divider on transistors at {DCO_HZ / 1e9:.2f} GHz (N = {N_INT}, frac 0), REF "
          f"{plan.step * 1e12:.3f} ps later each reference; TDC words from {len(plan.chunks)} runs over one period, "
          f"sampler words from one run over {PERIODS}; words decoded by akeclk_core in Icarus with DECODE at its "
          f"reset value, the offset from the logic's finder over the same words")
    figures = {
        "jump_steps": jump,
        "jump_sign": sign,
        "jump_ref": int(records.index[where]),
        "references": int(records.index.size),
        "base_ref": psm.base_reference(records),
        "misses": int(records.miss.sum()),
        "unplaced_after_base": psm.unplaced_after_base(records),
        "slips": int(records.slip.sum()),
        "bad_words": int(records.bad.sum()),
        "period_errors": wrong,
        "unstable_words": unstable,
        "swept_periods": span / period,
        "ref_step_ps": float(np.median(np.diff(true))) * 1e12,
        "dco_ghz": 1e-9 / period,
        "tdc_step_ps": step * 1e12,
        "tdc_t0_ps": offset * 1e12,
        "sample_offset_taps": summary.offset,
        "finder_checked": summary.checked,
        "finder_wrong": summary.wrong,
        "fit_offset_taps": fit_offset_taps(period, step, t0),
        "logic_period_taps": summary.period_start / 16,
        "logic_period_low_taps": summary.period_low / 16,
        "logic_period_high_taps": summary.period_high / 16,
        "fit_period_taps": period / step,
        "restart_lag": RESTART_LAG_RESET,
        "split_position_ps": split * 1e12,
        "offset_margin_earlier_taps": earlier,
        "offset_margin_later_taps": later,
        "offset_zero_jump_steps": zero_jump,
        "offset_zero_slips": int(at_zero.slip.sum()),
        "offset_zero_unplaced_after_base": psm.unplaced_after_base(at_zero),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_min = {seconds / 60:.2f}")
    print(f"cpu_min = {(sum(cpu.values()) + time.process_time() - start) / 60:.2f}")
    if unstable:
        raise psm.SweepError(f"{unstable} words changed after REF + {READ_AFTER * 1e9:.1f} ns")
    if summary.checked == 0 or summary.wrong > FINDER_WRONG_LIMIT:
        raise psm.SweepError(f"the finder's last window has {summary.wrong} wrong of {summary.checked}, so the "
                             f"calibration would stop with no decode")
    if not placed:
        raise psm.SweepError(f"{figures['slips']} slips and {figures['unplaced_after_base']} words not placed "
                             f"after the base")


if __name__ == "__main__":
    try:
        main()
    except (psm.SweepError, tm.TdcError, measure.MeasureError, lb.LoopError) as error:
        print(f"phase_sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
