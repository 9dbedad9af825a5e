"""Word decoding, step fit, DNL and mismatch netlists for the akeclk TDC benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

TAPS = 72


class TdcError(RuntimeError):
    """A TDC run or measurement that cannot give a figure."""


# ngspice runs

def write_spiceinit(workdir):
    """ngspice reads .spiceinit from the folder it runs in, so the model library is named here."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise TdcError(f"no BSIM-CMG model library at {osdi}")
    Path(workdir, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")


# The SR latches make the operating point hard: a singular matrix or a failed gmin stepping
# that source stepping then solves is no failure, an operating point that is never found is.
LOG_TRAPS = ("aborted", "timestep too small", "simulation interrupted", "fatal error",
             "no such vector", "error on line", "could not be simulated", "source stepping failed",
             "unable to find definition")


def check_log(text, name="ngspice"):
    for pattern in LOG_TRAPS:
        if pattern in text.lower():
            raise TdcError(f"{name}: the log reports '{pattern}'")


def run_ngspice(deck, workdir, name):
    """Run one deck in workdir; fail on a non-zero exit or any trap in the log."""
    workdir = Path(workdir)
    write_spiceinit(workdir)
    (workdir / f"{name}.sp").write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    check_log(text, log.name)
    if code != 0:
        raise TdcError(f"ngspice exited with {code} on {name}.sp")
    rows = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text)
    return int(rows[-1]) if rows else 0


def flop_instances(cells, top="tdc", flop="tdc_flop"):
    """Nets of every sense-amplifier flop of top by tap: inp, inn, clk and the instance name."""
    if top not in cells or flop not in cells:
        raise TdcError(f"the netlist holds no {top} or {flop} subcircuit")
    ports = cells[flop][0]
    found = {}
    for line in cells[top][1]:
        words = line.split()
        if words[0][0].upper() != "X" or words[-1] != flop:
            continue
        nets = dict(zip(ports, words[1:-1]))
        if not re.fullmatch(r"q\d+", nets.get("q", "")):
            raise TdcError(f"flop {words[0]} drives {nets.get('q')}, not a q output")
        found[int(nets["q"][1:])] = {"inp": nets["inp"], "inn": nets["inn"], "clk": nets["clk"],
                                     "name": words[0]}
    if sorted(found) != list(range(TAPS)):
        raise TdcError(f"found flops for {len(found)} taps, expected {TAPS}")
    return found


# The cell's own line-start, REF-gate and last-stage nets at rest (share of vdd)
REST_LEVELS = {"s0": 1, "s0n": 0, "ain": 0, "bin": 1, "rb": 1, "rbn": 0, "r1": 0, "r2": 1, "a72": 1,
               "b72": 0}
# A reset flop's own nodes (share of vdd): outputs high, the pair's drains and tail a little
# below them, q low
FLOP_REST = {"sp": 1, "sn": 1, "qb": 1, "x": 0.95, "y": 0.92, "t": 0.9, "qa": 0, "qba": 0.65}


def rest_state(flops, vdd, internal, cell_lines=(), top=None):
    """.ic lines for the cell at rest (DCO and REF low, en high): each flop reset with q low, its
    tap pair at the pre-edge levels, its clock low, and the named nets of REST_LEVELS.

    The benches start the transient from this state with uic instead of an operating point:
    the SR latches hold either state with both inputs high, and with 72 of them and two long
    inverter lines the operating point can fail outright (ss at -40 C) or take minutes of gmin
    and source stepping. internal(instance) gives the prefix of a flop's own nodes (xtdc.xf3.
    in a hierarchical deck, xtdc.f3_ in a flat one); top adds levels of the deck's own nets."""
    lines = []
    for tap, flop in sorted(flops.items()):
        inner = internal(flop["name"])
        own = " ".join(f"v({inner}{node})={vdd * level:.4g}" for node, level in FLOP_REST.items())
        lines.append(f".ic v(q{tap})=0 {own} "
                     f"v(xtdc.{flop['inp']})=0 v(xtdc.{flop['inn']})={vdd} v(xtdc.{flop['clk']})=0")
    nets = {word for line in cell_lines for word in line.split()[1:]}
    known = [f"v(xtdc.{net})={vdd * level:.4g}" for net, level in REST_LEVELS.items() if net in nets]
    known += [f"v({net})={vdd * level:.4g}" for net, level in (top or {}).items()]
    if known:
        lines.append(".ic " + " ".join(known))
    return "\n".join(lines)


def read_wrdata(path, count):
    """Time and `count` vectors from a wrdata file (each vector written as a time/value pair)."""
    try:
        data = measure.load_table(path, 2 * count)
    except measure.MeasureError as error:
        raise TdcError(str(error)) from None
    return data[:, 0], data[:, 1::2].T


# Waveforms

def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge ('rising' or 'falling'), interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise TdcError("a waveform needs matching 1-D time and value arrays")
    above = v >= level
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise TdcError(f"edge must be 'rising' or 'falling', not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def sample(t, v, at):
    return np.interp(at, t, v)


def capture_words(t, q, ref_rises, read_after, level):
    """The word each REF rising edge leaves, read read_after later, as 0/1 arrays."""
    words = []
    for edge in ref_rises:
        at = edge + read_after
        if at > t[-1]:
            raise TdcError(f"the run ends before the word of the REF edge at {edge * 1e9:.3f} ns is read")
        words.append(np.array([int(sample(t, qi, at) > level) for qi in q]))
    return words


def settle_time(t, q, ref_rise, until, level):
    """Time after ref_rise of the last crossing of any q before until (0 when none moves)."""
    last = ref_rise
    for qi in q:
        for edge in ("rising", "falling"):
            times = crossings(t, qi, level, edge)
            times = times[(times > ref_rise) & (times < until)]
            if times.size:
                last = max(last, times[-1])
    return last - ref_rise


# Words

def transitions(word):
    """Boundaries (k, kind) of a word: a 1 -> 0 step between q[k-1] and q[k] marks a rising
    DCO edge, a 0 -> 1 step a falling one."""
    word = np.asarray(word)
    if word.ndim != 1 or word.size < 2 or not np.isin(word, (0, 1)).all():
        raise TdcError("a word must be a 1-D sequence of 0 and 1")
    marks = []
    for k in range(1, word.size):
        if word[k - 1] == 1 and word[k] == 0:
            marks.append((k, "rise"))
        elif word[k - 1] == 0 and word[k] == 1:
            marks.append((k, "fall"))
    return marks


def _latest_before(edges, at):
    edges = edges[edges < at]
    return edges[-1] if edges.size else -np.inf


def predict_word(t_ref, t0_rise, t0_fall, step, rises, falls, taps=TAPS):
    """The word q[i] = DCO high at t_ref - t0 - i*step, with a rising and a falling offset."""
    word = np.zeros(taps, int)
    for i in range(taps):
        rise = _latest_before(rises, t_ref - t0_rise - i * step)
        fall = _latest_before(falls, t_ref - t0_fall - i * step)
        if rise == fall == -np.inf:
            raise TdcError("no DCO edge before a tap's sampling time")
        word[i] = int(rise > fall)
    return word


def _wrap(x, period):
    return (np.asarray(x) + period / 2) % period - period / 2


def fit_line(captures, rises, falls, period, iterations=8):
    """Least-squares t0 (rising and falling edges) and step from the words of several captures.

    captures: (t_ref, word) pairs; rises, falls: DCO edge times at the dco pin; period: DCO period.
    Each boundary k is placed at t0 + (k - 1/2) step. Returns a dict with t0_rise, t0_fall,
    step, the largest residual and the boundaries used.
    """
    rises = np.sort(np.asarray(rises, float))
    falls = np.sort(np.asarray(falls, float))
    marks = []
    for t_ref, word in captures:
        for k, kind in transitions(word):
            marks.append((t_ref, k, kind))
    if len(marks) < 3:
        raise TdcError(f"only {len(marks)} word boundaries, too few to fit the line")

    # first step: neighbouring boundaries of a word are neighbouring DCO edges, so the DCO's own
    # edge spacings summed over a word, over the taps they span, give the step to a tap or so
    # in the widest word
    span_time, span_taps = 0.0, 0
    for t_ref, word in captures:
        m = transitions(word)
        for (k1, kind1), (k2, _) in zip(m, m[1:]):
            # the boundary at k2 is the DCO edge just before the one at k1
            recent, before = (rises, falls) if kind1 == "rise" else (falls, rises)
            e1 = _latest_before(recent, t_ref)
            span_time += e1 - _latest_before(before, e1)
            span_taps += k2 - k1
    if span_taps == 0:
        raise TdcError("no word shows two neighbouring boundaries, so the step has no first estimate")
    step = span_time / span_taps

    edges = {"rise": rises, "fall": falls}
    t0 = {}
    for kind in ("rise", "fall"):
        offsets = [_wrap(t_ref - _latest_before(edges[kind], t_ref) - (k - 0.5) * step, period)
                   for t_ref, k, knd in marks if knd == kind]
        if offsets:
            angles = 2 * np.pi * np.asarray(offsets) / period
            t0[kind] = float(np.angle(np.mean(np.exp(1j * angles))) * period / (2 * np.pi))
    if not t0:
        raise TdcError("no boundary to place t0")
    for kind in ("rise", "fall"):
        t0.setdefault(kind, t0["fall" if kind == "rise" else "rise"])

    kinds = sorted({knd for _, _, knd in marks})
    for _ in range(iterations):
        rows, delays = [], []
        for t_ref, k, kind in marks:
            delay = t_ref - edges[kind]
            delay = delay[np.argmin(np.abs(delay - t0[kind] - (k - 0.5) * step))]
            rows.append([float(kind == kd) for kd in kinds] + [k - 0.5])
            delays.append(delay)
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(delays), rcond=None)
        for kd, value in zip(kinds, solution[:-1]):
            t0[kd] = float(value)
        step = float(solution[-1])
        if not step > 0:
            raise TdcError(f"the fitted step is {step * 1e12:.2f} ps")
    for kind in ("rise", "fall"):
        t0.setdefault(kind, t0["fall" if kind == "rise" else "rise"])
    residual = np.array(delays) - np.array(rows) @ solution
    return {"t0_rise": t0["rise"], "t0_fall": t0["fall"], "step": step,
            "worst_residual": float(np.max(np.abs(residual))), "boundaries": len(marks)}


def gross_errors(captures, fit, rises, falls, taps=TAPS):
    """Bits that differ from the fitted line where no DCO edge lies within one step of the tap."""
    count = 0
    step = fit["step"]
    for t_ref, word in captures:
        expect = predict_word(t_ref, fit["t0_rise"], fit["t0_fall"], step, rises, falls, taps)
        for i in np.nonzero(expect != np.asarray(word))[0]:
            near = min(np.min(np.abs(t_ref - rises - fit["t0_rise"] - i * step)),
                       np.min(np.abs(t_ref - falls - fit["t0_fall"] - i * step)))
            if near > step:
                count += 1
    return count


def like_pair_share(t0_rise, t0_fall, step, period, high=None, taps=TAPS, points=4000):
    """Share of REF positions over one DCO period whose word shows two like edges.

    A DCO edge shows in the word when its delay before REF lies between the first and the last
    tap's sampling delay for its kind of edge. high is the DCO high time (half a period if None).
    """
    if not (step > 0 and period > 0):
        raise TdcError("step and period must be positive")
    high = period / 2 if high is None else high
    span = (taps - 1) * step
    cycles = int(np.ceil((abs(t0_rise) + abs(t0_fall) + span) / period)) + 2
    count = 0
    for phase in (np.arange(points) + 0.5) / points * period:
        # last rising edge `phase` before REF; edges go back in time from there
        rise_delays = phase + period * np.arange(-1, cycles)
        fall_delays = rise_delays - high
        shown_rise = np.sum((rise_delays > t0_rise) & (rise_delays < t0_rise + span))
        shown_fall = np.sum((fall_delays > t0_fall) & (fall_delays < t0_fall + span))
        count += shown_rise >= 2 or shown_fall >= 2
    return count / points


# DNL

def dnl(thresholds):
    """DNL of each of the len - 1 bins between adjacent tap thresholds, in LSB of the mean step."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.ndim != 1 or thresholds.size < 3 or not np.all(np.isfinite(thresholds)):
        raise TdcError("DNL needs at least three finite tap thresholds")
    widths = np.diff(thresholds)
    mean = (thresholds[-1] - thresholds[0]) / (thresholds.size - 1)
    if not mean > 0:
        raise TdcError("tap thresholds do not increase along the line")
    return widths / mean - 1


def worst_dnl(tables):
    """Largest |DNL| over several threshold sets, with the set's index and the bin."""
    best = (-1.0, None, None)
    for index, thresholds in enumerate(tables):
        values = np.abs(dnl(thresholds))
        bin_ = int(np.argmax(values))
        if values[bin_] > best[0]:
            best = (float(values[bin_]), index, bin_)
    if best[1] is None:
        raise TdcError("no threshold set to judge")
    return best


# Mismatch netlists

_DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)


def parse_subckts(text):
    """Subcircuits of a netlist as {name: (ports, lines)}; continuation lines are joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise TdcError(f"nested .subckt {words[1]}")
            current = words[1]
            cells[current] = (words[2:], [])
        elif head == ".ends":
            if current is None:
                raise TdcError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise TdcError(f".subckt {current} has no .ends")
    return cells


def flatten(cells, top):
    """The devices and passives of top with every instance expanded, as netlist lines."""
    if top not in cells:
        raise TdcError(f"no .subckt {top} in the netlist")

    def expand(name, mapping, prefix, depth):
        if depth > 8:
            raise TdcError("instances nest too deep")
        ports, body = cells[name]
        out = []

        def net(node):
            if node in mapping:
                return mapping[node]
            return node if node == "0" else f"{prefix}{node}"

        for line in body:
            words = line.split()
            kind = words[0][0].upper()
            if kind == "X":
                params = [w for w in words[1:] if "=" in w]
                nodes = [w for w in words[1:] if "=" not in w]
                sub = nodes[-1]
                if sub not in cells or params:
                    raise TdcError(f"cannot expand instance {words[0]} of {sub}")
                inner = dict(zip(cells[sub][0], [net(n) for n in nodes[:-1]]))
                if len(inner) != len(cells[sub][0]):
                    raise TdcError(f"instance {words[0]} has the wrong number of nodes")
                out += expand(sub, inner, f"{prefix}{words[0][1:]}_", depth + 1)
            elif kind == "N":
                match = _DEVICE.match(line)
                if not match:
                    raise TdcError(f"unreadable device line: {line}")
                dev, d, g, s, b, model, rest = match.groups()
                out.append(("N", f"N{prefix}{dev[1:]}", [net(d), net(g), net(s), net(b)], model, rest))
            elif kind in "CR":
                out.append((kind, f"{kind}{prefix}{words[0][1:]}", [net(words[1]), net(words[2])], None,
                            " ".join(words[3:])))
            else:
                raise TdcError(f"unexpected line in .subckt {name}: {line}")
        return out

    ports = cells[top][0]
    return ports, expand(top, {p: p for p in ports}, "", 0)


def fins(rest):
    match = re.search(r"\bnfin\s*=\s*(\d+)", rest, re.IGNORECASE)
    if not match:
        raise TdcError(f"device without nfin: {rest}")
    return int(match.group(1))


def mismatch_netlist(netlist_text, top, sigma_vth, seed, name=None):
    """A flat copy of top in which every device draws delvtrand = N(0, sigma_vth / sqrt(nfin)).

    Returns the netlist text and the list of (device, delvtrand) drawn, in netlist order."""
    ports, items = flatten(parse_subckts(netlist_text), top)
    generator = np.random.default_rng(seed)
    lines = [f".subckt {name or top} " + " ".join(ports)]
    drawn = []
    for kind, dev, nodes, model, rest in items:
        if kind == "N":
            if re.search(r"\bdelvtrand\s*=", rest, re.IGNORECASE):
                raise TdcError(f"{dev} already sets delvtrand")
            shift = float(generator.normal(0.0, sigma_vth / np.sqrt(fins(rest))))
            drawn.append((dev, shift))
            lines.append(f"{dev} {' '.join(nodes)} {model} {rest} delvtrand={shift:.6e}")
        else:
            lines.append(f"{dev} {' '.join(nodes)} {rest}")
    lines.append(f".ends {name or top}")
    return "\n".join(lines) + "\n", drawn
