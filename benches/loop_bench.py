"""Closed-loop bench of akeclk at one corner, in the two-run form.

Both runs start as the product starts: the logic is akeclk_top, and software writes FREQUENCY, CODES and
CANCEL and then CONTROL with START and calibrate clear, leaving DECODE at its reset value. The logic then
measures the DCO's period at the preset codes, takes the sampler offset at its reset value and releases the
divider on a REF edge with restart_lag at its reset value.

Settling run: the logic and a behavioural oscillator and divider, fitted at this corner to short transistor
runs of the DCO and divider cells, close the loop around the TDC and sampler as transistors. The loop closes
with the phase error its base word leaves, takes a REF phase step and then a REF frequency step, and must
reach and hold lock. Each step's response is compared with the model's for the same start over its own
window.

Transistor run: every analog block as transistors and the logic in the loop at 6.25 GHz (N = 25), preset at
the loaded DCO's codes for that frequency so that the loop starts in lock in frequency, for ten references
after its base word and then a REF phase step. It must count right and correct the step with the right sign;
the largest lock error over the ten references after the base word, where its remainder decays, is printed.
"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ
TARGET_N = 20.625
FRAC_BITS = 24
TAPS = 72

# The product's start, one register write a reference from the first REF falling edge (FREQUENCY, CODES,
# CANCEL, then CONTROL with START). The logic loads the codes, drops the period samples of three references
# while they reach the DCO, makes its first estimate from four like pairs and releases the divider on the
# tenth REF rising edge after the CONTROL write (note: Period estimate at a start on preset codes). The runs'
# REF steps are placed from this edge, and a run whose logic releases on another edge fails.
START_WRITES = 4
RELEASE_REF = START_WRITES - 1 + 10

# settling run, sized from the model for the same start
# the row of the base word, whose remainder is the model's start phase; the phase step is compared over the
# lock detector's error (theta less g_T P) on the rows after it
BASE_ROW = RELEASE_REF + 3
SETTLE_STEP_REF = BASE_ROW
# about ten TDC steps at tt, so the step response stands well above the words' quantization
SETTLE_STEP_S = 60e-12
SETTLE_HOLD = 3
# the ss run of the .ci/run of commit e431907 locked three references after the model's latest start
SETTLE_MARGIN = 6
# the model's lock follows the frequency step's window, about 37 to 45 references after the divider's release
SETTLE_LIMIT = RELEASE_REF + 63
# the remainder left at the base word is known only after the run, so the model runs over its whole range
START_PHASES = np.linspace(-0.5, 0.5, 11)
# Nine rows hold the phase step's peak and first zero crossing. With the frequency step right after them, a
# response one reference late reads at least 39% and 23% against the model in the two windows from each of
# the eleven starts at every corner, where twelve rows gave 35% and 18% (note: Settling run length at ff).
PHASE_WINDOW = 9

# The frequency step comes in the same run, REF 0.5% slower from the edge after the phase step's window, so
# that its window (nine to twenty rows after the base word, the step first seen on the second of them) lies
# inside the 32 references of acquisition gains that follow the loop's closing: the tracking loop's answer is
# a slow rise that a response one reference late matches within 20% (note: The frequency step in the
# settling run). 0.5% is about seven fine codes; the response peaks near eight TDC steps at tt, where the
# relock row's 0.2% would leave three.
FREQUENCY_STEP_REF = BASE_ROW + PHASE_WINDOW
STEP_FREQUENCY = 5e-3
STEP_WINDOW = 12
# the last row that either comparison reads; the run does not end on lock before it
LAST_COMPARED_ROW = FREQUENCY_STEP_REF + STEP_WINDOW

# transistor run at the reference spur's word, in lock in frequency, XTOR_LOCK_REFS references after its base
# word, then a REF phase step whose correction shows the sign
XTOR_N = 25
XTOR_LOCK_REFS = 10
XTOR_STEP_REF = RELEASE_REF + 3 + XTOR_LOCK_REFS
XTOR_STEP_S = 60e-12
XTOR_REFS = XTOR_STEP_REF + 3

REF_EDGE_S = 20e-12
# time points every picosecond while the TDC's flops decide after each REF rising edge
PACE_FROM_S = 15e-12
PACE_TO_S = 50e-12
PACE_STEP_S = 1e-12
SAMPLER_LOAD = "1f"
REF_SOURCE_OHM = 200
FIRST_REF_S = 2e-9
# The settling run at a 6 ps step with gear from an operating point stopped with the step collapsed at ff
# wherever its breakpoints did not reach (note: The settling run's step and integration method)
MAX_STEP_S = 3e-12
# ngspice's default chgtol (1e-14 C) is about a hundred times the charge on a 0.15 fF net at 0.7 V, which
# leaves those nets out of its step control
CHGTOL = 3e-16
# With any XSPICE device in a deck ngspice drops trtol from 7 to 1. The block benches run at 7, and so
# do these decks, which takes a quarter of their time points away.
XTRTOL = 7

PRIORITY = -5

# budget: CPU of one device at one time point, and time points a nanosecond, measured on the tt decks
DEVICE_POINT_S = 50e-6
POINTS_PER_NS = {"settle": 400, "xtor": 345}


class LoopError(RuntimeError):
    """The loop bench could not produce a figure."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set; run this bench through signoff")
    return value


# stimulus

def ref_source(name, node, vdd, references, shifts):
    """REF as a PWL with real edges; shifts ({edge: seconds}) delays every edge from its key on."""
    points = [(0.0, 0.0)]
    for rise in ref_edge_times(references, shifts):
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE_S, None), (fall, None), (fall + REF_EDGE_S, 0.0)]
    text = " ".join(f"{t:.6e} {vdd if v is None else 0:.4f}" for t, v in points)
    return f"V{name} {name}_src 0 pwl({text})\nR{name} {name}_src {node} {REF_SOURCE_OHM}"


def pace_source(references, shifts):
    """A 0 V PWL whose corners set ngspice breakpoints through the TDC's decision after each REF rise."""
    offsets = np.arange(PACE_FROM_S, PACE_TO_S + PACE_STEP_S / 2, PACE_STEP_S)
    times = [rise + offset for rise in ref_edge_times(references, shifts) for offset in offsets]
    return "Vpace pace 0 pwl(0 0 " + " ".join(f"{t:.6e} 0" for t in times) + ")"


def bus(prefix, width, msb_first=True):
    names = [f"{prefix}{i}" for i in range(width)]
    return list(reversed(names)) if msb_first else names


def ref_edge_times(references, shifts):
    edges = np.arange(references + 2)
    late = np.zeros(edges.size)
    for edge, seconds in shifts.items():
        late[edges >= edge] += seconds
    return FIRST_REF_S + edges * REF_PERIOD + late


def settle_shifts(references):
    """The settling run's REF: 60 ps later from SETTLE_STEP_REF, and from FREQUENCY_STEP_REF each edge a further
    0.5% of a period later than the last (a REF 0.5% slower)."""
    shifts = {SETTLE_STEP_REF: SETTLE_STEP_S}
    for edge in range(FREQUENCY_STEP_REF, references + 2):
        shifts[edge] = shifts.get(edge, 0.0) + STEP_FREQUENCY * REF_PERIOD
    return shifts


# runs

def run_ngspice(deck_path, planned_stop=None):
    """Run a deck to its end or to its planned stop; its CPU seconds."""
    log = deck_path.with_suffix(".log")
    with open(log, "w") as out:
        run = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=out,
                               stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(run.pid, 0)
    measure.check_log(log, interrupted_by=planned_stop)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise LoopError(f"ngspice exited with {code} on {deck_path.name}; see {log}")
    return usage.ru_utime + usage.ru_stime


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def device_count(netlist, top):
    """Transistors under the subcircuit top, through every level of X instances."""
    cells, name = {}, None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        match = SUBCKT.match(line)
        if match:
            name = match.group(1).lower()
            cells[name] = {"devices": 0, "children": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and words[0][0] in "Nn":
            cells[name]["devices"] += 1
        elif name is not None and words[0][0] in "Xx":
            cells[name]["children"].append(words[-1].lower())

    def count(cell):
        if cell not in cells:
            raise LoopError(f"{netlist} has no subcircuit {cell}")
        return cells[cell]["devices"] + sum(count(child) for child in cells[cell]["children"])

    return count(top.lower())


def budget_cpu_min(devices, points):
    return devices * points * DEVICE_POINT_S / 60


def time_points(data_file):
    """Rows of a wrdata file, one a time point, less its header."""
    path = Path(data_file)
    if not path.is_file():
        raise LoopError(f"no data file {path}")
    with open(path) as data:
        return sum(1 for _ in data) - 1


def compile_logic(top_text, top_name, folder, extra_sources=()):
    top = folder / f"{top_name}.v"
    top.write_text(top_text)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    vvp = folder / f"{top_name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top_name, str(top), *map(str, extra_sources),
                           *map(str, rtl)], capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed on {top_name}: {done.stderr.strip()[:400]}")
    return vvp


REVERSAL = re.compile(r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus")


def engine_reversals(log):
    """Count and largest size (s) of the steps that ngspice took back after the logic's engine had run on.

    The engine can't step back, so an input that changed inside such a step reaches it late by at most that
    much. They are printed, never hidden."""
    sizes = [float(before) - float(after) for before, after in REVERSAL.findall(Path(log).read_text(errors="replace"))]
    return len(sizes), max(sizes, default=0.0)


PAST_INPUT = re.compile(r"simulated event is in the past")


def dropped_inputs(log):
    """Input changes that d_cosim threw away because they came at or before the engine's own time."""
    return len(PAST_INPUT.findall(Path(log).read_text(errors="replace")))


# REF as seen on each side: ngspice's event node after the input bridge, and the engine's own record
REF_EVENTS = "ref_events.txt"
ENGINE_EDGES = "ref_edges.log"
# an engine edge belongs to an analog crossing within this window (bridge delay and the engine's reversals)
EDGE_MATCH_S = 20e-12
# edges this close to the end of a run are left out, since the engine may not have reached them
EDGE_END_S = 50e-12


# eprint's lines: time, then state (0, 1 or U) and strength
EVENT_LINE = re.compile(r"^\s*([-+.\deE]+)\s+([01U])[srzu]\s*$")


def read_ref_events(path):
    """Rising-edge times (s) of ngspice's REF event node, from eprint's listing."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"ngspice wrote no REF events at {path}")
    rises, level = [], None
    for line in path.read_text().splitlines():
        match = EVENT_LINE.match(line)
        if not match:
            continue
        time_s, state = float(match.group(1)), match.group(2)
        if state == "1" and level != "1" and time_s > 0:
            rises.append(time_s)
        level = state
    if level is None:
        raise LoopError(f"{path} lists no REF events")
    return np.asarray(rises)


def read_engine_edges(path):
    """Rising-edge times (s) of REF in the logic's engine, from its log of every REF level."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"the logic wrote no REF edge log at {path}")
    rises, level = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not words[0].isdigit() or words[1] not in ("0", "1", "x", "z"):
            raise LoopError(f"{path}:{number}: unreadable line {line!r}")
        if words[1] == "1" and level != "1":
            rises.append(int(words[0]) * 1e-15)
        level = words[1]
    return np.asarray(rises)


@dataclass
class EdgeCount:
    analog: int
    events: int
    logic: int
    lines_off: int
    lost_ns: list

    @property
    def agree(self):
        return self.analog == self.events == self.logic and not self.lines_off and not self.lost_ns


def count_ref_edges(analog_rises, event_rises, engine_rises, rows, end_s):
    """REF rising edges up to end_s less a margin on the analog node, ngspice's event node and in the logic.

    Each reference line carries the engine's count of edges, which must equal the analog count at its time
    and its own number. Every analog edge must have one engine edge within EDGE_MATCH_S; those that don't
    are listed by time."""
    analog = np.asarray(analog_rises)
    engine = np.asarray(engine_rises)
    horizon = end_s - EDGE_END_S
    near = analog[np.abs(analog - horizon) <= EDGE_MATCH_S]
    if near.size:
        horizon = near.min() - EDGE_MATCH_S
    if any("edges" not in row.flags for row in rows):
        raise LoopError("the reference log has no count of REF edges")
    lost = [round(t * 1e9, 3) for t in analog[analog <= horizon]
            if not np.any(np.abs(engine - t) <= EDGE_MATCH_S)]
    lines_off = sum(1 for row in rows
                    if row.flags["edges"] != np.count_nonzero(analog <= row.time_s) or row.flags["edges"] != row.index + 1)
    return EdgeCount(analog=int(np.count_nonzero(analog <= horizon)),
                     events=int(np.count_nonzero(np.asarray(event_rises) <= horizon)),
                     logic=int(np.count_nonzero(engine <= horizon + EDGE_MATCH_S)),
                     lines_off=lines_off, lost_ns=lost)


@dataclass
class Reference:
    index: int
    time_s: float
    theta: float
    fine_code: int
    p: int
    locked: int
    closed: int
    flags: dict = field(default_factory=dict)


def read_reference_log(path, first=None):
    """The logic's per-reference log: one line a REF falling edge, 'ref K t_fs theta fine p locked closed flags'.

    With first, only that many lines are read, and only once the logic has written them whole."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"the logic wrote no reference log at {path}")
    text = path.read_text()
    lines = text.splitlines()
    if first is not None:
        if text.count("\n") < first:
            raise LoopError(f"{path} holds fewer than {first} whole lines")
        lines = lines[:first]
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "ref":
            raise LoopError(f"{path}:{number}: unreadable line {line!r}")
        try:
            index, time_fs, theta, fine, p, locked, closed = (int(word) for word in words[1:8])
            flags = dict(word.split("=") for word in words[8:])
            flags = {key: int(value) for key, value in flags.items()}
        except ValueError:
            raise LoopError(f"{path}:{number}: unreadable line {line!r}") from None
        rows.append(Reference(index, time_fs * 1e-15, theta / 64.0, fine, p, locked, closed, flags))
    if not rows:
        raise LoopError(f"{path} is empty")
    return rows


def held_from(flags, hold=SETTLE_HOLD):
    """Index of the first row from which a lock flag stays high to the end, if it stays so for hold rows."""
    flags = [bool(flag) for flag in flags]
    if not flags or not flags[-1]:
        return None
    first = len(flags)
    while first > 0 and flags[first - 1]:
        first -= 1
    return first if len(flags) - first >= hold else None


def held_lock(rows, hold=SETTLE_HOLD):
    """Reference from which the logic's lock flag stays high to the end, if held for hold references.

    The flag itself rises only after eight references in a row within +-2 TDC steps."""
    return held_from([row.locked for row in rows], hold)


def settle_length(lock_rows, hold=SETTLE_HOLD, margin=SETTLE_MARGIN, limit=SETTLE_LIMIT, last_row=LAST_COMPARED_ROW):
    """References that the settling run may take: the model's latest lock over its starts, or the last row
    that the comparisons read if that is later, then the hold and a margin.

    A start from which the model holds no lock within limit references is left out of the bound and counted
    in the bench's output; a run that starts there ends unlocked at the bound and fails."""
    locking = [row for row in lock_rows if row is not None]
    if not locking:
        raise LoopError(f"the model holds no lock within {limit} references from any of {len(lock_rows)} starts")
    return max(max(locking), last_row) + hold + margin


# decks

LOGIC_EDGE_S = 20e-12
# d_cosim's output delay. When the engine changes an output more than this delay before the end of the time
# step in which it runs, d_cosim cuts the step and throws away the input changes it holds for that step, so
# an input that arrives with an output in one step can be lost for good (a whole REF edge at tt, note: A REF
# edge lost in the co-simulation). A delay longer than the largest step never cuts a step.
ENGINE_DELAY_S = MAX_STEP_S + 1e-12


def bridge_models(vdd, edge_s=LOGIC_EDGE_S):
    half = vdd / 2
    return [
        f".model to_logic adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1e-12 fall_delay=1e-12",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 t_rise={edge_s:.3e} t_fall={edge_s:.3e}",
    ]


def logic_inputs():
    """Analog nodes that feed the logic, in the order of its input vector (most significant first)."""
    return ["ref", *bus("q", TAPS), *bus("div_r", 5), *bus("div_f", 5)]


# the settling run's engine outputs that it reads back, in the order of its pins input
WATCHED = ["dco", "c1", "c2", "g2", "g1", "g0"]


def settle_inputs():
    """The settling engine's analog inputs: the logic's, then its own DCO and divider outputs read back."""
    return logic_inputs() + WATCHED


def common_lines(header, netlist, vdd, references, shifts):
    return [
        f".include {header}",
        f".include {netlist}",
        "* the sampler's and divider's dynamic nodes float at the operating point",
        ".option rshunt=1e10",
        "Vdd vdd 0 {vdd}",
        "* REF from a 200 ohm source with 20 ps edges",
        ref_source("ref", "ref", vdd, references, shifts),
        "* When a step fails to converge while a dac_bridge output is ramping, ngspice cuts the step to nothing",
        "* instead of recovering, and the flops' decision after REF is where steps fail. Breakpoints there keep",
        "* the steps short enough to converge.",
        pace_source(references, shifts),
        "* TDC and sampler, as built",
        f"Xtdc vdd 0 tdc_en dco ref {' '.join(bus('q', TAPS, False))} tdc",
        f"Xsmp vdd 0 ref dco c1 c2 g0 g1 g2 {' '.join(bus('div_r', 5, False))} {' '.join(bus('div_f', 5, False))} sampler",
        "* the logic's input pins and their wires, as in the div bench. Left bare, these nets switched inside one",
        "* step at ff and the run stopped at the adc_bridge (note: Loop runs stop where a sampler output crosses the logic's threshold).",
        *[f"Cl{kind}{i} div_{kind}{i} 0 {SAMPLER_LOAD}" for kind in "rf" for i in range(5)],
        *bridge_models(vdd),
    ]


def control_lines(stop_s, data_file, saves, stop_when=None, ref_node="d_ref"):
    return [
        "* KLU: 5% less CPU than Sparse over the first 14 ns of the ff settling deck, the same words",
        f".option method=trap chgtol={CHGTOL:.0e} klu",
        "* Every node starts at 0 V: the operating point of the TDC and DCO together fails at some corners,",
        "* and the logic holds the DCO stopped and the divider in reset for the first nanosecond anyway.",
        f".tran 1p {stop_s:.6e} 0 {MAX_STEP_S:.3e} uic",
        ".control",
        "set num_threads=1",
        f"set xtrtol={XTRTOL}",
        *([f"stop when {stop_when}"] if stop_when else []),
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {data_file} " + " ".join(f"v({node})" for node in saves),
        f"eprint {ref_node} > {REF_EVENTS}",
        ".endc",
        ".end",
    ]


def settle_stop(references):
    return FIRST_REF_S + (references + 0.6) * REF_PERIOD


def xtor_stop():
    return FIRST_REF_S + (XTOR_REFS + 0.6) * REF_PERIOD


def settle_stop_when(vdd):
    return f"v(done) > {vdd / 2:g}"


def settle_deck(header, netlist, vdd, vvp, dco_edge_s, references):
    """Behavioural oscillator and divider in the logic's engine; TDC and sampler as transistors.

    The run ends itself on held lock once both steps' windows are logged, or at its bound."""
    outputs = ["dco", "c1", "c2", "g2", "g1", "g0", "tdc_en", "div_out", "done"]
    stop = settle_stop(references)
    lines = [
        "akeclk closed-loop settling run: behavioural oscillator and divider, TDC and sampler as transistors",
        *common_lines(header, netlist, vdd, references, settle_shifts(references)),
        f".model dco_edge dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 t_rise={dco_edge_s:.3e} t_fall={dco_edge_s:.3e}",
        f".model loop_engine d_cosim simulation=\"ivlng\" sim_args=[\"./{vvp.name}\"] delay={ENGINE_DELAY_S:.1e}",
        f"ain [{' '.join(settle_inputs())}] [{' '.join('d_in_' + n for n in settle_inputs())}] to_logic",
        f"aengine [{' '.join('d_in_' + n for n in settle_inputs())}] [{' '.join('d_' + n for n in outputs)}] loop_engine",
        "adco [d_dco] [dco] dco_edge",
        f"aout [{' '.join('d_' + n for n in outputs[1:])}] [{' '.join(outputs[1:])}] from_logic",
        "* The dac_bridge drives the DCO node, so its loads do not shape the edges. The output buffer is outside",
        "* the loop and stays out (note: The settling run's step and integration method).",
        "Cdiv dco 0 {0.5f*cscale}",
    ]
    lines += control_lines(stop, "settle.txt", ["ref", "dco", "div_out"], settle_stop_when(vdd), "d_in_ref")
    return "\n".join(lines) + "\n"


# the logic's engine

TOP_PORTS = """
        .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata(), .tdc_q, .div_r, .div_f,
        .coarse, .fine, .p, .div_rst_n, .dco_en, .tdc_en, .locked, .busy(), .cal_failed(), .lock_lost(),
        .refused"""

# Icarus under d_cosim maps a port wider than 32 bits wrongly, so the words come in 32-bit pieces.
INPUT_PORTS = """
    input  wire        ref_clk,
    input  wire [31:0] q_high,
    input  wire [31:0] q_middle,
    input  wire [7:0]  q_low,
    input  wire [4:0]  div_r,
    input  wire [4:0]  div_f,"""

# the settling engine reads back its DCO and divider outputs at their nodes
WATCH_PORT = """
    input  wire [5:0]  pins,"""

# ngspice's d_cosim can drop an output change when two output bits change within one of its calls, and the
# engine never sends that level again (note "The decode missed and moved words during acquisition at ss")
OUTPUT_WATCH = """
    // A DCO or divider output whose node did not follow {watch_fs} fs after the change is flipped for 1 ps
    // and back, so d_cosim sees two changes and sends the level again.
    wire [5:0] sent = {{dco, c1, c2, g}};
    reg  [5:0] resend;
    integer    dropped;
    initial begin
        resend = 6'b0;
        dropped = 0;
    end
    genvar bit_index;
    for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1) begin : g_watch
        always @(sent[bit_index]) begin : check
            reg level;
            level = sent[bit_index];
            #{watch_fs};
            // an unknown level leaves the bridge low and is no drop, nor is a level already changed again
            if ((level === 1'b0 || level === 1'b1) && sent[bit_index] === level && pins[bit_index] !== level) begin
                dropped = dropped + 1;
                resend[bit_index] = 1'b1;
                #1000 resend[bit_index] = 1'b0;
            end
        end
    end
"""

TOP_WIRES = """
    wire [71:0] tdc_q = {{q_high, q_middle, q_low}};

    // released in an initial block so that the logic sees the reset edge, before REF first rises
    reg rst_n;
    initial begin
        rst_n = 1'b0;
        #({reset_fs}) rst_n = 1'b1;
    end

    // The product's start: one register write a reference, put on the port 1 ps after REF rises and taken
    // on the falling edge after it. DECODE is not written.
    reg  [3:0]  reg_addr;
    reg  [31:0] reg_wdata;
    reg         reg_write;
    integer     write_index;
    initial begin
        reg_addr = 4'd0;
        reg_wdata = 32'd0;
        reg_write = 1'b0;
        write_index = 0;
    end
    always @(posedge ref_clk) begin
        #1000;
        reg_write = 1'b0;
        case (write_index)
{write_cases}
            default: ;
        endcase
        write_index = write_index + 1;
    end

    wire [6:0]  coarse;
    wire [63:0] fine;
    wire [3:0]  p;
    wire        div_rst_n, dco_en, tdc_en, locked, refused;
    // the loop core's state, for the reference log
    wire        loop_closed = logic_top.core.loop_closed;
    wire        lock_lost   = logic_top.core.lock_lost;
    wire        fine_rail   = logic_top.core.fine_rail;
    wire        no_pair     = logic_top.core.no_pair;
    wire        word_error  = logic_top.core.word_error;
    wire        count_slip  = logic_top.core.count_slip;
    wire        count_miss  = logic_top.core.count_miss;
    wire [6:0]  fine_code   = logic_top.core.fine_code;
    wire signed [13:0] theta = logic_top.core.theta;
"""


def write_cases(settings):
    """The Verilog case items of the start's register writes, one a REF rising edge from the first."""
    return "\n".join(f"            {k}: begin reg_addr = 4'd{address}; reg_wdata = 32'd{data}; reg_write = 1'b1; end"
                     for k, (address, data) in enumerate(register_writes(settings)))


def engine_wires(settings):
    return TOP_WIRES.format(reset_fs=int(FIRST_REF_S * 1e15 / 2), write_cases=write_cases(settings))


# one line a reference, 300 ps after REF rises, when theta holds the word read two REF edges before
REFERENCE_LOG = """
    integer log_file, edge_file, ref_count, ref_edges;
    initial begin
        log_file = $fopen("reference.log", "w");
        edge_file = $fopen("ref_edges.log", "w");
        ref_count = 0;
        ref_edges = 0;
    end

    // every REF level the engine takes, and a count of its rising edges, to check against the analog side
    always @(ref_clk) begin
        if (ref_clk === 1'b1) ref_edges = ref_edges + 1;
        $fdisplay(edge_file, "%0d %b", $time, ref_clk);
        $fflush(edge_file);
    end

    always @(posedge ref_clk) begin
        #300000;
        $fdisplay(log_file, "ref %0d %0d %0d %0d %0d %0d %0d rail=%0d no_pair=%0d word_error=%0d slip=%0d miss=%0d lost=%0d error=%0d word_slip=%0d word_miss=%0d edges=%0d period=%0d refused=%0d{extra_format}",
                  ref_count, $time, theta, fine_code, p, locked, loop_closed,
                  fine_rail, no_pair, word_error, count_slip, count_miss, lock_lost, logic_top.core.error_full,
                  logic_top.core.slip, logic_top.core.miss, ref_edges, logic_top.core.period, refused{extra_values});
        $fflush(log_file);
        ref_count = ref_count + 1;
    end
"""


def settle_top(settings, dco_parameters, div_delays_fs, hold=SETTLE_HOLD, watch_fs=35000, last_row=LAST_COMPARED_ROW):
    """The settling run's engine: logic, behavioural oscillator and behavioural divider."""
    dco_params = ", ".join(f".{name}({float(value):.9e})" for name, value in dco_parameters.items())
    div_params = ", ".join(f".{name}({int(round(value))})" for name, value in div_delays_fs.items())
    return f"""`timescale 1fs/1fs
module loop_settle ({INPUT_PORTS}{WATCH_PORT}
    output wire [8:0]  out_bus
);
{engine_wires(settings)}
    akeclk_top logic_top ({TOP_PORTS}
    );

    wire dco, div_out, c1, c2;
    wire [2:0] g;
    dco_behav #({dco_params}) oscillator (
        .control({{dco_en, coarse}}), .fine_high(fine[63:32]), .fine_low(fine[31:0]), .dout(dco)
    );
    div_behav #({div_params}) divider (.din({{dco, div_rst_n, p}}), .dout({{div_out, c1, c2, g}}));

    // the run ends once the lock flag has been logged high on more than hold references in a row, and not
    // before the last row that the comparisons with the model read
    integer held, row;
    reg done;
    initial begin
        held = 0;
        row = 0;
        done = 1'b0;
    end
    always @(posedge ref_clk) begin
        #300000;
        held = locked ? held + 1 : 0;
        if (held > {hold} && row >= {last_row}) done = 1'b1;
        row = row + 1;
    end

{OUTPUT_WATCH.format(watch_fs=watch_fs)}
    assign out_bus = {{sent ^ resend, tdc_en, div_out, done}};
{REFERENCE_LOG.format(extra_format=" dropped=%0d", extra_values=", dropped")}
endmodule
"""


def xtor_top(settings):
    """The transistor run's engine: the logic alone."""
    return f"""`timescale 1fs/1fs
module loop_xtor ({INPUT_PORTS}
    output wire        dco_en_out,
    output wire [6:0]  coarse_out,
    output wire [31:0] fine_high,
    output wire [31:0] fine_low,
    output wire [5:0]  control_out
);
{engine_wires(settings)}
    akeclk_top logic_top ({TOP_PORTS}
    );

    assign dco_en_out  = dco_en;
    assign coarse_out  = coarse;
    assign fine_high   = fine[63:32];
    assign fine_low    = fine[31:0];
    assign control_out = {{p, div_rst_n, tdc_en}};
{REFERENCE_LOG.format(extra_format="", extra_values="")}
endmodule
"""


def xtor_deck(header, netlist, vdd, vvp):
    """Every analog block as transistors, the logic in the loop."""
    outputs = ["dco_en", *bus("coarse", 7), *bus("fine", 64), *bus("p", 4), "div_rst_n", "tdc_en"]
    stop = xtor_stop()
    lines = [
        "akeclk at N = 25 on transistors: DCO, divider, TDC, sampler and output buffer, logic in the loop",
        *common_lines(header, netlist, vdd, XTOR_REFS + 1, {XTOR_STEP_REF: XTOR_STEP_S}),
        f".model loop_engine d_cosim simulation=\"ivlng\" sim_args=[\"./{vvp.name}\"] delay={ENGINE_DELAY_S:.1e}",
        f"ain [{' '.join(logic_inputs())}] [{' '.join('d_' + n for n in logic_inputs())}] to_logic",
        f"aengine [{' '.join('d_' + n for n in logic_inputs())}] [{' '.join('d_' + n for n in outputs)}] loop_engine",
        f"aout [{' '.join('d_' + n for n in outputs)}] [{' '.join(outputs)}] from_logic",
        f"Xdco vdd 0 dco_en {' '.join(bus('coarse', 7, False))} {' '.join(bus('fine', 64, False))} dco dco",
        "Xdiv vdd 0 dco div_rst_n p0 p1 p2 p3 div_out c1 c2 g0 g1 g2 div",
        "Xob vdd 0 vdd dco clk_out outbuf",
        "Cload clk_out 0 {20f*cscale}",
    ]
    lines += control_lines(stop, "xtor.txt", ["ref", "dco", "div_out", "clk_out"])
    return "\n".join(lines) + "\n"


# the transistor run's start

# cycles left out while the oscillator starts, and cycles averaged
START_SKIP = 3
START_CYCLES = 8
START_ENABLE_S = 40e-12


def start_deck(header, netlist, vdd, codes, stop_s, data_file, n=XTOR_N):
    """The DCO at fixed codes with the transistor run's load on its node: TDC, sampler, divider and output
    buffer, enabled, REF held low, the divider's p at n. Same step control as the transistor run."""
    coarse, fine = codes
    lines = [
        f"akeclk loaded DCO at coarse {coarse} fine {fine}, as the transistor run starts",
        f".include {header}",
        f".include {netlist}",
        ".option rshunt=1e10",
        "Vdd vdd 0 {vdd}",
        f"Ven en_src 0 pwl(0 0 {START_ENABLE_S - LOGIC_EDGE_S:.3e} 0 {START_ENABLE_S:.3e} {{vdd}})",
        "Ren en_src dco_en 1k",
        *[f"Vc{k} coarse{k} 0 {'{vdd}' if (coarse >> k) & 1 else 0}" for k in range(7)],
        *[f"Vf{k} fine{k} 0 {'{vdd}' if k < fine else 0}" for k in range(64)],
        "Vref ref 0 0",
        "Vtdc tdc_en 0 {vdd}",
        "Vrst div_rst_n 0 {vdd}",
        *[f"Vp{k} p{k} 0 {'{vdd}' if (int(n) - 16) >> k & 1 else 0}" for k in range(4)],
        f"Xtdc vdd 0 tdc_en dco ref {' '.join(bus('q', TAPS, False))} tdc",
        f"Xsmp vdd 0 ref dco c1 c2 g0 g1 g2 {' '.join(bus('div_r', 5, False))} {' '.join(bus('div_f', 5, False))} sampler",
        *[f"Cl{kind}{i} div_{kind}{i} 0 {SAMPLER_LOAD}" for kind in "rf" for i in range(5)],
        f"Xdco vdd 0 dco_en {' '.join(bus('coarse', 7, False))} {' '.join(bus('fine', 64, False))} dco dco",
        "Xdiv vdd 0 dco div_rst_n p0 p1 p2 p3 div_out c1 c2 g0 g1 g2 div",
        "Xob vdd 0 vdd dco clk_out outbuf",
        "Cload clk_out 0 {20f*cscale}",
    ]
    lines += control_lines(stop_s, data_file, ["dco"])[:-3] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_stop(period):
    return START_ENABLE_S + 100e-12 + (START_SKIP + START_CYCLES + 1.5) * period


def measure_start(folder, header, netlist, vdd, codes, period):
    """Frequency of the loaded DCO at codes, and the CPU seconds it took."""
    work = folder / f"c{codes[0]}_f{codes[1]}"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit", work / ".spiceinit")
    deck = work / "start.sp"
    deck.write_text(start_deck(header, netlist, vdd, codes, start_stop(period), "start.txt"))
    cpu = run_ngspice(deck)
    data = measure.read_wrdata(work / "start.txt", ["v(dco)"])
    rises = measure.crossings(data["scale"], data["v(dco)"], vdd / 2, "rising")[START_SKIP:]
    if rises.size < START_CYCLES + 1:
        raise LoopError(f"the loaded DCO at {codes} shows {rises.size} rising edges after start-up")
    return (rises.size - 1) / (rises[-1] - rises[0]), cpu


def start_codes(folder, header, netlist, vdd, codes, kdco):
    """Codes that start the transistor run in lock in frequency: the fit's, corrected once from the loaded DCO at them.

    Returns the codes, the frequency errors (parts) before and after the correction, and the CPU seconds."""
    target = XTOR_N * REF_HZ
    before, cpu = measure_start(folder, header, netlist, vdd, codes, 1 / target)
    # a fine bit set slows the DCO
    fine = min(max(codes[1] + int(round((before - target) / kdco)), 0), 64)
    corrected = (codes[0], fine)
    after = before
    if corrected != codes:
        after, more = measure_start(folder, header, netlist, vdd, corrected, 1 / target)
        cpu += more
    return corrected, before / target - 1, after / target - 1, cpu


# settings at the corner

def gain_code(value):
    """(mantissa, shift) of (8 + m)/8 * 2^-s nearest value."""
    best = min(((m, s) for m in range(8) for s in range(15)), key=lambda ms: abs((8 + ms[0]) / 8 * 2.0 ** -ms[1] - value))
    return best


def loop_settings(dco, tdc_step, n=TARGET_N, codes=None):
    """What software writes for a run at n times REF from the fits at this corner, preset at codes or at the
    fit's own codes for that frequency, and the period that the model takes for the logic's measured one."""
    frequency = n * REF_HZ
    coarse, fine = codes or dco.model.codes_for(frequency)
    kdco = abs(dco.model.fine_gain(coarse, fine))
    fine_gain = int(round(8 * REF_HZ / kdco))
    if not 1 <= fine_gain < 4096:
        raise LoopError(f"fine gain {kdco / 1e6:.3f} MHz/LSB is outside the logic's fine_gain range")
    # 8 MHz at the logic's 1.5 references of code latency; the acquisition pair is the one the model's
    # relock figure uses (note "Model brought to the logic's timing"). Both are GAINS' reset values.
    kp_track = gain_code(0.12)
    ki_track = gain_code(0.12 / 32)
    kp_acq = gain_code(0.234)
    ki_acq = gain_code(0.234 / 8)
    frac = int(round((n - int(n)) * (1 << FRAC_BITS)))
    return {
        "n_int": int(n), "frac": frac, "dither": 0, "cancel": 1, "gt_code": 16,
        "coarse": coarse, "integral": fine * 64,
        "period": int(round(16 / (frequency * tdc_step))),
        "kp_track_m": kp_track[0], "kp_track_s": kp_track[1],
        "ki_track_m": ki_track[0], "ki_track_s": ki_track[1],
        "kp_acq_m": kp_acq[0], "kp_acq_s": kp_acq[1],
        "ki_acq_m": ki_acq[0], "ki_acq_s": ki_acq[1],
        "fine_gain": fine_gain,
        "codes": (coarse, fine), "kdco": kdco,
    }


def register_writes(settings):
    """The product's start as (address, data) register writes, in order: FREQUENCY, CODES, CANCEL, then
    CONTROL with START, dither and g_T estimation as the settings give them, calibrate clear. DECODE and the
    GAINS registers keep their reset values, which the settings' gains must equal."""
    reset_gains = {"kp_track_m": 7, "kp_track_s": 4, "ki_track_m": 7, "ki_track_s": 9,
                   "kp_acq_m": 7, "kp_acq_s": 3, "ki_acq_m": 7, "ki_acq_s": 6}
    changed = [name for name, value in reset_gains.items() if settings[name] != value]
    if changed:
        raise LoopError(f"the gains {', '.join(changed)} differ from GAINS' reset values, which the start leaves")
    writes = [
        (1, settings["n_int"] << 24 | settings["frac"]),
        (2, settings["integral"] << 8 | settings["coarse"]),
        (6, settings["gt_code"] << 16 | settings["fine_gain"]),
        (0, 1 | settings["dither"] << 2 | settings["cancel"] << 3),
    ]
    if len(writes) != START_WRITES:
        raise LoopError(f"{len(writes)} start writes, the runs' REF steps are placed for {START_WRITES}")
    return writes


# judging the runs

def dropped_outputs(rows, run):
    if "dropped" not in rows[-1].flags:
        raise LoopError(f"the {run}'s log has no count of resent outputs")
    return rows[-1].flags["dropped"]


def settle_figures(rows, tdc_step, period):
    """Lock reached after the step and held to the end, with the time it took."""
    figures = {}
    lock_from = held_lock(rows)
    step_row = next((row for row in rows if row.time_s > FIRST_REF_S + SETTLE_STEP_REF * REF_PERIOD), None)
    if step_row is None:
        raise LoopError("the settling run ended before the REF step")
    figures["settle_locked"] = int(lock_from is not None and rows[lock_from].time_s > step_row.time_s)
    if figures["settle_locked"]:
        figures["settle_lock_ns"] = (rows[lock_from].time_s - step_row.time_s) * 1e9
    figures["settle_refs"] = len(rows)
    figures["settle_dropped_outputs"] = dropped_outputs(rows, "settling run")
    figures["settle_flags"] = sum(row.flags.get(name, 0) for row in rows[-8:] for name in ("word_error", "slip", "miss", "rail"))
    return figures


def xtor_figures(rows, t, waves, vdd):
    """Right count: each divider cycle holds 16 + p DCO periods. Right sign: the REF step moves the code up."""
    half = vdd / 2
    dco_rise = measure.crossings(t, waves["v(dco)"], half, "rising")
    boundaries = measure.crossings(t, waves["v(div_out)"], half, "rising")
    ref_rise = measure.crossings(t, waves["v(ref)"], half, "rising")
    if boundaries.size < 4 or dco_rise.size < 100:
        raise LoopError(f"the transistor run shows {boundaries.size} divider cycles and {dco_rise.size} DCO edges")
    if ref_rise.size < 2:
        raise LoopError(f"the transistor run shows {ref_rise.size} REF edges")
    # the divider's output can pulse once at power-up, before the logic releases it on a REF edge
    boundaries = boundaries[boundaries > ref_rise[0]]
    if boundaries.size < 4:
        raise LoopError(f"the transistor run shows {boundaries.size} divider cycles after the first REF edge")
    # the DCO's period once the divider runs, at the preset codes and after
    after_release = dco_rise[dco_rise > boundaries[0]]
    if after_release.size < 100:
        raise LoopError(f"the transistor run shows {after_release.size} DCO edges after the divider's release")
    period = float(np.median(np.diff(after_release)))
    by_ref = {row.index: row for row in rows}
    wrong, counted = 0, 0
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        edges = np.count_nonzero((dco_rise > start - period / 2) & (dco_rise <= stop - period / 2))
        k = int(np.argmin(np.abs(ref_rise - start)))
        row = by_ref.get(k)
        if row is None:
            continue
        counted += 1
        wrong += int(edges != 16 + row.p)
    codes = [row.fine_code for row in rows]
    # the step enters the word read at XTOR_STEP_REF, its code change the log line two references later
    before = by_ref.get(XTOR_STEP_REF)
    after = by_ref.get(XTOR_STEP_REF + 2)
    if before is None or after is None:
        raise LoopError("the transistor run ended before the REF step was corrected")
    return {"xtor_cycles": counted, "xtor_wrong_counts": wrong,
            "xtor_code_move": after.fine_code - before.fine_code,
            "xtor_frequency_ghz": 1e-9 / period,
            "xtor_codes_seen": len(set(codes))}


def check_start(rows, run):
    """The run started as the bench placed its REF steps: no register write refused, and the divider released
    on RELEASE_REF."""
    if "refused" not in rows[-1].flags or "period" not in rows[-1].flags:
        raise LoopError(f"the {run}'s log has no refusal flag or period")
    if any(row.flags["refused"] for row in rows):
        raise LoopError(f"the logic refused a register write of the {run}'s start")
    release = next((row.index for row in rows if row.closed), None)
    if release != RELEASE_REF:
        raise LoopError(f"the {run}'s logic released the divider on REF edge {release}, where the bench placed its "
                        f"REF steps for {RELEASE_REF}")
    return rows[release].flags["period"]


def lock_error_steps(rows, first, last, tdc_step, period):
    """The largest lock error (theta less g_T P) over rows first to last, in TDC steps."""
    if len(rows) <= last:
        raise LoopError(f"the run has {len(rows)} references, row {last} is read")
    return max(abs(rows[k].flags["error"]) for k in range(first, last + 1)) / 1024 * period / tdc_step


def start_frequency(rows, dco_rise, preset_fine):
    """Mean DCO frequency of the transistor run between the first and the last reference logged at the
    preset fine code, before the loop has moved it."""
    # the lines before the loop closes show the reset code
    closed = [row for row in rows if row.closed]
    held = []
    for row in closed:
        if row.fine_code != preset_fine:
            break
        held.append(row)
    if not held:
        raise LoopError("the transistor run logged no reference at its preset fine code")
    edges = np.asarray(dco_rise)
    edges = edges[(edges >= held[0].time_s) & (edges <= held[-1].time_s)]
    if edges.size < START_CYCLES + 1:
        raise LoopError(f"the transistor run shows {edges.size} DCO edges at its preset codes")
    return (edges.size - 1) / (edges[-1] - edges[0])


def dco_behav_parameters(dco):
    return dict(dco.model.parameters())


def div_internal_delays(delays_fs, dco):
    """Delays inside the engine from the oscillator's digital edge to each divider output.

    The transistor fit gives crossing to crossing. The oscillator's node crosses vdd/2 half its ramp after
    the digital edge, and each divider output half a from_logic ramp after its own."""
    shift = 1e15 * (dco_ramp(dco) / 2 - LOGIC_EDGE_S / 2)
    return {name: max(1.0, value + shift) for name, value in delays_fs.items()}


def dco_ramp(dco):
    """dac_bridge ramp (0 to 100%) with the DCO output's measured 10-90% rise."""
    return dco.rise / 0.8


def model_settle(dco, tdc_step, tdc_offset, settings, start_phase, references=SETTLE_LIMIT):
    """The model's reference log for the settling run's start and its two REF steps."""
    from model import blocks, loop

    ports = {key: value for key, value in settings.items() if key not in ("codes", "kdco")}
    return loop.logic_response(blocks.Blocks.from_fit(dco, tdc_step, tdc_offset), ports, 0.0, SETTLE_STEP_REF,
                               references, release_ref=RELEASE_REF, start_phase=start_phase,
                               shifts=settle_shifts(references))


# starts searched around a logged remainder: two words either side, a sixteenth of a word apart
START_SEARCH = np.arange(-32, 33) / 1024


def same_start(dco, tdc_step, tdc_offset, settings, logged):
    """The start from which the model logs the base word's remainder as the logic logged it.

    The logged remainder is the start read through a TDC, so it can be a word or more off the start, and
    the model started at the logged value reads itself about a word higher. We take the middle of the starts
    within two words of the logged remainder that the model reads back as the same word, or the logged
    remainder if none does."""
    matching = []
    for offset in START_SEARCH:
        start = logged + offset
        if abs(start) <= 0.5:
            theta = model_settle(dco, tdc_step, tdc_offset, settings, start, BASE_ROW + 1).theta[BASE_ROW]
            if round(64 * theta) == round(64 * logged):
                matching.append(start)
    return (min(matching) + max(matching)) / 2 if matching else logged


def response_error(rows, model_error, first, length, run="settling run"):
    """The logic's lock error against the model's for the same start over rows first to first + length - 1.

    The lock error is theta less g_T P, so the modulator's pattern is gone and what is left is the loop's
    own phase error. In percent of the model's RMS over the window."""
    window = range(first, first + length)
    if len(rows) < window.stop or len(model_error) < window.stop:
        raise LoopError(f"the {run} has {len(rows)} references, {window.stop} are compared with the model")
    try:
        logic = [rows[k].flags["error"] / 1024 for k in window]
    except KeyError:
        raise LoopError("the reference log has no lock error") from None
    return measure.response_error_pct(logic, np.asarray(model_error)[window.start:window.stop])


def phase_step_error(rows, model_error):
    """The settling run against the model over the twelve references after the base word: the remainder
    at the base word and the REF step, each decaying."""
    return response_error(rows, model_error, BASE_ROW + 1, PHASE_WINDOW)


def frequency_step_error(rows, model_error):
    """The settling run against the model over the twelve references from the row before the frequency step
    is first seen."""
    return response_error(rows, model_error, FREQUENCY_STEP_REF + 1, STEP_WINDOW)


def step_figures(rows, model, tdc_step, period):
    """Both steps of the settling run against the model for the same start, with the error left before the
    frequency step, the model's peak answer to it in TDC steps and the words coasted in its window."""
    figures = {"phase_step_error_pct": round(phase_step_error(rows, model.error), 2),
               "frequency_step_error_pct": round(frequency_step_error(rows, model.error), 2)}
    window = slice(FREQUENCY_STEP_REF + 1, FREQUENCY_STEP_REF + 1 + STEP_WINDOW)
    try:
        before = rows[FREQUENCY_STEP_REF + 1].flags["error"] / 1024
        coasted = sum(row.flags["word_miss"] for row in rows[window])
    except KeyError:
        raise LoopError("the settling run's log has no lock error or coast flag") from None
    figures["frequency_step_start_error_steps"] = round(before * period / tdc_step, 2)
    figures["model_frequency_step_peak_steps"] = round(float(np.max(np.abs(model.error[window]))) * period / tdc_step, 1)
    figures["frequency_step_words_coasted"] = coasted
    return figures


def parse_args():
    import argparse

    parser = argparse.ArgumentParser(description="closed-loop bench of akeclk at one corner (run through signoff)")
    # while designing: some of the runs, and the settling run bounded by hand
    parser.add_argument("--runs", default="settle,xtor", help="comma-separated subset of settle, xtor")
    parser.add_argument("--settle-refs", type=int, help="references of the settling run, in place of the model's bound")
    args = parser.parse_args()
    args.runs = set(args.runs.split(","))
    if not args.runs <= {"settle", "xtor"}:
        parser.error(f"unknown runs {sorted(args.runs - {'settle', 'xtor'})}")
    return args


def main():
    args = parse_args()
    # The settling run at tt is the longest job of a sign-off run, so the bench and its ngspice runs go
    # ahead of the other benches on a loaded machine. Only root may raise a priority; others run as they are.
    try:
        os.nice(PRIORITY)
    except PermissionError:
        pass
    corner = env("SIGNOFF_CORNER")
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    from model import blocks, dco_fit, div_fit

    print(f"fitting the DCO, divider and TDC at {corner}", file=sys.stderr, flush=True)
    fits = folder / "fits"
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        dco_job = pool.submit(dco_fit.fit_corner, header, netlist, fits / "dco", TARGET_N * REF_HZ, vdd)
        div_job = pool.submit(div_fit.fit, header, netlist, fits / "div", vdd)
        tdc_job = pool.submit(blocks.measure_tdc, header, netlist, fits / "tdc")
        dco, (delays_fs, _), (tdc_step, tdc_offset) = dco_job.result(), div_job.result(), tdc_job.result()
    print(f"fit_dco_fit_error_pct = {100 * max(abs(e) for e in dco.errors.values()):.3f}")
    print(f"fit_tdc_step_ps = {tdc_step * 1e12:.3f}")

    settings = loop_settings(dco, tdc_step)
    print(f"preset_coarse = {settings['codes'][0]}")
    print(f"preset_fine = {settings['codes'][1]}")
    print(f"fit_kdco_mhz_per_lsb = {settings['kdco'] / 1e6:.4f}")

    # size the settling run from the model for the same start, before it is made
    model_rows = [held_from(model_settle(dco, tdc_step, tdc_offset, settings, phase).locked) for phase in START_PHASES]
    for phase, row in zip(START_PHASES, model_rows):
        print(f"model lock declared at reference {row} from a start {phase:+.1f} period off", file=sys.stderr)
    try:
        settle_refs = settle_length(model_rows)
        unsized = None
        locking = [row for row in model_rows if row is not None]
        print(f"model_lock_ref_latest = {max(locking)}")
        print(f"model_lock_ref_earliest = {min(locking)}")
        print(f"model_starts_unlocked = {len(model_rows) - len(locking)}")
        if args.settle_refs:
            print(f"settle_refs_model = {settle_refs}")
            settle_refs = args.settle_refs
        print(f"settle_refs_planned = {settle_refs}")
    except LoopError as error:
        # the transistor run is still made, for its own figures
        settle_refs, unsized = None, error
        print(f"the settling run is not made: {error}", file=sys.stderr)

    devices = {"settle": sum(device_count(netlist, cell) for cell in ("tdc", "sampler")),
               "xtor": sum(device_count(netlist, cell) for cell in ("tdc", "sampler", "outbuf", "dco", "div"))}
    spans = {"xtor": xtor_stop()} if "xtor" in args.runs else {}
    if settle_refs is not None and "settle" in args.runs:
        spans["settle"] = settle_stop(settle_refs)
    for name in spans:
        print(f"{name}_devices = {devices[name]}")
        points = POINTS_PER_NS["xtor" if name == "xtor" else "settle"] * spans[name] * 1e9
        print(f"{name}_budget_cpu_min = {budget_cpu_min(devices[name], points):.1f}")

    behaviour = [ROOT / "benches" / "behav" / "dco_behav.v", ROOT / "benches" / "behav" / "div_behav.v"]
    runs = {}
    # the read-back waits for the DCO node to cross vdd/2 (half its ramp) with 20 ps to spare
    watch_fs = int(round(1e15 * (ENGINE_DELAY_S + dco_ramp(dco) / 2 + 20e-12)))

    def make_run(name, top, text_of):
        work = folder / name
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit", work / ".spiceinit")
        vvp = compile_logic(top, f"loop_{name}", work, behaviour if name == "settle" else ())
        (work / f"{name}.sp").write_text(text_of(vvp))
        runs[name] = work / f"{name}.sp"
        return runs[name]

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = {}
        if "settle" in spans:
            top = settle_top(settings, dco_behav_parameters(dco), div_internal_delays(delays_fs, dco), watch_fs=watch_fs)
            deck = make_run("settle", top, lambda vvp: settle_deck(header, netlist, vdd, vvp, dco_ramp(dco), settle_refs))
            futures["settle"] = pool.submit(run_ngspice, deck, settle_stop_when(vdd))
        if "xtor" in spans:
            # the loaded DCO at the fit's codes, corrected once, so that the transistor run starts in lock in frequency
            start_budget = budget_cpu_min(devices["xtor"], POINTS_PER_NS["xtor"] * start_stop(1 / (XTOR_N * REF_HZ)) * 1e9)
            print(f"xtor_start_budget_cpu_min = {2 * start_budget:.1f}")
            fit_xtor = loop_settings(dco, tdc_step, XTOR_N)
            print(f"xtor_fit_coarse = {fit_xtor['codes'][0]}")
            print(f"xtor_fit_fine = {fit_xtor['codes'][1]}")
            codes, before, after, start_cpu = start_codes(folder / "start", header, netlist, vdd, fit_xtor["codes"],
                                                          fit_xtor["kdco"])
            print(f"xtor_start_cpu_min = {start_cpu / 60:.1f}")
            print(f"xtor_fit_start_error_pct = {100 * before:.3f}")
            print(f"xtor_preset_coarse = {codes[0]}")
            print(f"xtor_preset_fine = {codes[1]}")
            print(f"xtor_start_error_pct = {100 * after:.3f}")
            xtor_settings = loop_settings(dco, tdc_step, XTOR_N, codes)
            deck = make_run("xtor", xtor_top(xtor_settings), lambda vvp: xtor_deck(header, netlist, vdd, vvp))
            futures["xtor"] = pool.submit(run_ngspice, deck)
        cpu = {name: future.result() for name, future in futures.items()}

    edges_agree = {}
    for name in runs:
        points = time_points(folder / name / f"{name}.txt")
        print(f"{name}_cpu_min = {cpu[name] / 60:.1f}")
        print(f"{name}_time_points = {points}")
        print(f"{name}_cpu_us_per_device_point = {1e6 * cpu[name] / (points * devices[name]):.1f}")
        count, largest = engine_reversals(folder / name / f"{name}.log")
        print(f"{name}_engine_reversals = {count}")
        print(f"{name}_engine_reversal_max_ps = {largest * 1e12:.3f}")
        print(f"{name}_engine_inputs_dropped = {dropped_inputs(folder / name / f'{name}.log')}")
        edges_agree[name] = check_ref_edges(name, folder / name, vdd)

    xtor = None
    if "xtor" in runs:
        rows = read_reference_log(folder / "xtor" / "reference.log")
        print(f"xtor_measured_period_taps = {check_start(rows, 'transistor run') / 16:.4f}")
        data = measure.read_wrdata(folder / "xtor" / "xtor.txt", ["v(ref)", "v(dco)", "v(div_out)", "v(clk_out)"])
        xtor = xtor_figures(rows, data["scale"], data, vdd)
        for name, value in xtor.items():
            print(f"{name} = {value}")
        target = XTOR_N * REF_HZ
        # the references after the base word, in lock in frequency: from its remainder to the word before the REF step
        print(f"xtor_lock_error_max_steps = "
              f"{lock_error_steps(rows, BASE_ROW + 1, XTOR_STEP_REF + 1, tdc_step, 1 / target):.2f}")
        print(f"xtor_frequency_error_pct = {100 * (xtor['xtor_frequency_ghz'] * 1e9 / target - 1):.3f}")
        dco_rise = measure.crossings(data["scale"], data["v(dco)"], vdd / 2, "rising")
        held = start_frequency(rows, dco_rise, xtor_settings["codes"][1])
        print(f"xtor_run_start_frequency_error_pct = {100 * (held / target - 1):.3f}")
    if unsized is not None:
        raise unsized

    period = 1 / (TARGET_N * REF_HZ)
    settle = {"settle_locked": 0}
    if "settle" in runs:
        settle = settle_run_figures(folder, dco, tdc_step, tdc_offset, settings, period, edges_agree["settle"])
    if xtor is None or "settle" not in runs:
        print("locked is not judged: some runs were left out", file=sys.stderr)
        return
    right_count = xtor["xtor_cycles"] >= 6 and xtor["xtor_wrong_counts"] == 0
    right_sign = xtor["xtor_code_move"] > 0
    every_edge = all(edges_agree.get(name, False) for name in ("settle", "xtor"))
    locked = bool(settle["settle_locked"]) and right_count and right_sign and every_edge
    print(f"locked = {int(locked)}")

    # the plain verdict, last, for make lock-typical
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    if locked:
        verdict = (f"the loop locked at {corner}: the logic's lock held from {settle['settle_lock_ns']:.0f} ns "
                   f"after the REF step, and the transistor run counted {xtor['xtor_cycles']} divider cycles "
                   f"right with the code moving the right way")
    else:
        verdict = (f"the loop did not lock at {corner} (settling run locked {settle['settle_locked']}, every REF "
                   f"edge seen {int(every_edge)}, transistor run wrong counts {xtor['xtor_wrong_counts']}, code "
                   f"move {xtor['xtor_code_move']})")
    print(f"loop bench: {verdict}; its figures are in {where}/command.log", file=sys.stderr)


def check_ref_edges(name, work, vdd):
    """Print the REF rising edges counted on each side of one run; whether they agree."""
    data = measure.read_wrdata(work / f"{name}.txt", ["v(ref)"])
    analog = measure.crossings(data["scale"], data["v(ref)"], vdd / 2, "rising")
    counts = count_ref_edges(analog, read_ref_events(work / REF_EVENTS), read_engine_edges(work / ENGINE_EDGES),
                             read_reference_log(work / "reference.log"), float(data["scale"][-1]))
    print(f"{name}_ref_edges_analog = {counts.analog}")
    print(f"{name}_ref_edges_events = {counts.events}")
    print(f"{name}_ref_edges_logic = {counts.logic}")
    print(f"{name}_ref_lines_off = {counts.lines_off}")
    if counts.lost_ns:
        print(f"the {name} run's logic saw no REF edge at {', '.join(f'{t:.3f}' for t in counts.lost_ns)} ns",
              file=sys.stderr)
    return counts.agree


def settle_run_figures(folder, dco, tdc_step, tdc_offset, settings, period, every_edge):
    """The settling run's lock and its comparison with the model, neither passed if an edge was lost."""
    settle_rows = read_reference_log(folder / "settle" / "reference.log")
    # the model takes the period that the logic measured at its start, in place of the fit's
    measured = check_start(settle_rows, "settling run")
    print(f"settle_measured_period_taps = {measured / 16:.4f}")
    print(f"settle_fit_period_taps = {settings['period'] / 16:.4f}")
    settings = dict(settings, period=measured)
    settle = settle_figures(settle_rows, tdc_step, period)
    if not every_edge:
        print("the settling run's lock is not taken: its logic did not see every REF edge", file=sys.stderr)
        settle["settle_locked"] = 0
        settle.pop("settle_lock_ns", None)
    for name, value in settle.items():
        print(f"{name} = {value}")
    # the model for the same start: the remainder of the run's own base word, as the model's TDC reads it
    start = None
    if len(settle_rows) > BASE_ROW:
        start = same_start(dco, tdc_step, tdc_offset, settings, settle_rows[BASE_ROW].theta)
        print(f"settle_model_start = {start:.4f}")
    if settle["settle_locked"]:
        model_row = held_from(model_settle(dco, tdc_step, tdc_offset, settings, start).locked)
        print(f"settle_lock_ref = {held_lock(settle_rows)}")
        print(f"model_lock_ref_same_start = {model_row}")
    try:
        if start is None:
            raise LoopError(f"the settling run ended at reference {len(settle_rows)}, before its base word")
        if not every_edge:
            raise LoopError("its logic did not see every REF edge")
        model = model_settle(dco, tdc_step, tdc_offset, settings, start, len(settle_rows))
        for name, value in step_figures(settle_rows, model, tdc_step, period).items():
            print(f"{name} = {value}")
    except LoopError as error:  # the lock figures are printed whatever the comparison gives
        print(f"the settling run was not compared with the model: {error}", file=sys.stderr)
    return settle


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
