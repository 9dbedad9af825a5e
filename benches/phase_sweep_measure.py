"""Decode records and the phase jump figure of the akeclk phase_sweep bench."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# one line a decoded reference, written by the sweep's Icarus bench after the REF falling edge that decodes it
RECORD = re.compile(r"^ref (\d+) theta (-?\d+) used (\d) miss (\d) slip (\d) bad (\d) fall (\d) tap (\d+)$")


# one line at the end: the finder's offset and its last window, the offset the decode used, and the period
# estimate (1/16 tap) at the start and its range over the decoded references
SUMMARY = re.compile(r"^found_offset (-?\d+) checked (\d+) wrong (\d+) offset (-?\d+) period_start (\d+) "
                     r"period_low (\d+) period_high (\d+)$")


class SweepError(RuntimeError):
    """A sweep run or record that cannot give a figure."""


@dataclass
class Decoded:
    index: np.ndarray
    theta: np.ndarray
    used: np.ndarray
    miss: np.ndarray
    slip: np.ndarray
    bad: np.ndarray
    fall: np.ndarray
    tap: np.ndarray


def read_records(path, expected=None):
    """The decode's records, one a reference in REF order; a gap, a stray line or a short file fails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no decode records at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = RECORD.match(line.strip())
        if not match:
            raise SweepError(f"{path.name}:{number}: unreadable record {line!r}")
        rows.append([int(value) for value in match.groups()])
    if not rows:
        raise SweepError(f"{path.name} holds no records")
    table = np.array(rows, dtype=int)
    if np.any(np.diff(table[:, 0]) != 1):
        raise SweepError(f"{path.name}: the references are not consecutive")
    if expected is not None and len(rows) != expected:
        raise SweepError(f"{path.name}: {len(rows)} records, expected {expected}")
    return Decoded(*(table[:, i] for i in range(table.shape[1])))


@dataclass
class Summary:
    found_offset: int
    checked: int
    wrong: int
    offset: int
    period_start: int
    period_low: int
    period_high: int


def read_summary(path):
    """The decode bench's closing line; a missing, empty or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no decode summary at {path}")
    lines = path.read_text().splitlines()
    match = SUMMARY.match(lines[0].strip()) if len(lines) == 1 else None
    if not match:
        raise SweepError(f"{path.name}: unreadable summary {lines!r}")
    return Summary(*(int(value) for value in match.groups()))


def base_reference(records):
    """The reference whose word set the whole-period base (the first placed), or -1 if none was placed."""
    placed = np.flatnonzero(np.asarray(records.miss) == 0)
    return int(records.index[placed[0]]) if placed.size else -1


def unplaced_after_base(records):
    """Words after the base that the decode could not place; every word when none was placed."""
    placed = np.flatnonzero(np.asarray(records.miss) == 0)
    if not placed.size:
        return int(records.index.size)
    return int(np.count_nonzero(np.asarray(records.miss)[placed[0]:]))


def decoded_position(theta, period):
    """REF's place against the DCO in seconds, from the phase word in 1/64 period (the word falls as REF moves later)."""
    return -np.asarray(theta, dtype=float) / 64 * period


def jumps(decoded, true):
    """Step of the decoded position from each reference to the next, less the true step of REF."""
    decoded = np.asarray(decoded, dtype=float)
    true = np.asarray(true, dtype=float)
    if decoded.shape != true.shape or decoded.ndim != 1:
        raise SweepError(f"{decoded.size} decoded positions against {true.size} measured")
    if decoded.size < 2:
        raise SweepError("a jump needs two references")
    if not (np.all(np.isfinite(decoded)) and np.all(np.isfinite(true))):
        raise SweepError("a position is not a number")
    return np.diff(decoded) - np.diff(true)


def largest_jump(decoded, true, step):
    """Largest |jump| in TDC steps, its sign, and the reference (index into the records) that it lands on."""
    if not step > 0:
        raise SweepError(f"TDC step {step} is not positive")
    moves = jumps(decoded, true)
    worst = int(np.argmax(np.abs(moves)))
    return abs(moves[worst]) / step, int(np.sign(moves[worst])), worst + 1


def swept_span(true):
    """How far REF moved over the records, in seconds."""
    true = np.asarray(true, dtype=float)
    return float(true.max() - true.min())
