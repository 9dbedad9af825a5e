"""Measurements shared by the akeclk benches and the loop model."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the data it was given."""


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase strictly")
    return t, v


def _finite(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return x


# Threshold crossings

def crossings(t, v, level, edge="rising"):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = _series(t, v)
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    above = v >= level
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    share = (level - v0) / (v1 - v0)
    return t[index] + share * (t[index + 1] - t[index])


def period(t, v, level, edge="rising", start=None, stop=None):
    """Mean period between like crossings inside [start, stop]."""
    times = crossings(t, v, level, edge)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    if times.size < 2:
        raise MeasureError(f"need two {edge} crossings of {level} to measure a period, found {times.size}")
    return (times[-1] - times[0]) / (times.size - 1)


def frequency(t, v, level, edge="rising", start=None, stop=None):
    return 1.0 / period(t, v, level, edge, start, stop)


def count_edges(t, v, level, start, stop, edge="rising"):
    """Number of crossings of one sense inside [start, stop]."""
    t, v = _series(t, v)
    if not start < stop:
        raise MeasureError("window start must precede its stop")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("window reaches outside the waveform")
    times = crossings(t, v, level, edge)
    return int(np.count_nonzero((times >= start) & (times <= stop)))


# Lock and settling

def lock_index(errors, step, window=2.0, hold=8):
    """First reference of the first run of `hold` errors within +-window*step.

    errors and step are in one unit (DCO periods, say). Returns None when no
    run is held before the sequence ends.
    """
    errors = _finite(errors, "phase errors")
    if not (step > 0 and math.isfinite(step)):
        raise MeasureError(f"TDC step must be positive, got {step}")
    if hold < 1:
        raise MeasureError("hold must be at least one reference")
    inside = np.abs(errors) <= window * step
    run = 0
    for n, ok in enumerate(inside):
        run = run + 1 if ok else 0
        if run == hold:
            return n - hold + 1
    return None


def settling_time(t, x, tolerance, final=None):
    """First time after which x stays within tolerance of its final value.

    final defaults to the last sample. Returns None when the last sample is
    itself outside the band (only possible with an explicit final).
    """
    t, x = _series(t, x)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    final = x[-1] if final is None else float(final)
    outside = np.abs(x - final) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return float(t[0])
    return float(t[np.nonzero(outside)[0][-1] + 1])


def step_response_error_pct(model, reference):
    """RMS difference of two step responses over the reference's peak, in percent.

    Both are sampled on the same grid (one value a reference, say). The
    reference is the transistor response and sets the scale.
    """
    model = _finite(model, "model response")
    reference = _finite(reference, "reference response")
    if model.size != reference.size:
        raise MeasureError(f"responses differ in length: {model.size} against {reference.size}")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise MeasureError("reference response is zero everywhere")
    return 100.0 * math.sqrt(np.mean((model - reference) ** 2)) / peak


def response_error_pct(measured, modelled):
    """RMS difference of a measured response from the model's over the RMS of the model's, in percent.

    Both hold one value a reference over the same window. A response twice
    the model's reads 100%, half of it 50%, of the wrong sign 200%.
    """
    measured = _finite(measured, "measured response")
    modelled = _finite(modelled, "modelled response")
    if measured.size != modelled.size or measured.size == 0:
        raise MeasureError(f"responses differ in length or are empty: {measured.size} against {modelled.size}")
    scale = math.sqrt(np.mean(modelled ** 2))
    if scale == 0:
        raise MeasureError("modelled response is zero over the window")
    return 100.0 * math.sqrt(np.mean((measured - modelled) ** 2)) / scale


# Spectra

def _blackman_harris(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * np.pi * k / n
    return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)


LOBE_BINS = 4


def tone_spectrum(samples, sample_rate):
    """One-sided power spectrum with a 4-term Blackman-Harris window.

    Scaled so that summing the bins of a tone's main lobe gives its power
    (A**2/2 for amplitude A) wherever the tone falls between bins.
    """
    samples = _finite(samples, "samples")
    if samples.size < 64:
        raise MeasureError("need at least 64 samples for a spectrum")
    if not sample_rate > 0:
        raise MeasureError("sample rate must be positive")
    window = _blackman_harris(samples.size)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    # Dividing by the window's energy makes lobe sums read true power.
    power = 2.0 * np.abs(spectrum) ** 2 / (samples.size * np.sum(window ** 2))
    power[0] /= 2.0
    frequencies = np.fft.rfftfreq(samples.size, 1.0 / sample_rate)
    return frequencies, power


def _lobe_power(frequencies, power, centre):
    bin_width = frequencies[1] - frequencies[0]
    k = int(round(centre / bin_width))
    lo, hi = k - LOBE_BINS, k + LOBE_BINS + 1
    if lo < 1 or hi > power.size:
        raise MeasureError(f"{centre:.4g} Hz lies too close to the spectrum's ends")
    return float(np.sum(power[lo:hi]))


def uniform(t, v, points=None):
    """Resample a waveform onto a uniform grid over its own span."""
    t, v = _series(t, v)
    points = points or t.size
    grid = np.linspace(t[0], t[-1], points)
    return grid, np.interp(grid, t, v)


def spur_dbc(t, v, offset_hz, carrier_hz=None):
    """Worse sideband at carrier +- offset against the carrier, in dBc.

    t, v is a sampled clock (resampled to a uniform grid). The carrier is the
    largest tone unless carrier_hz is given.
    """
    grid, samples = uniform(t, v)
    rate = (grid.size - 1) / (grid[-1] - grid[0])
    frequencies, power = tone_spectrum(samples, rate)
    bin_width = frequencies[1] - frequencies[0]
    if offset_hz < 2 * (LOBE_BINS + 1) * bin_width:
        raise MeasureError(f"record too short to resolve {offset_hz:.4g} Hz from the carrier")
    if carrier_hz is None:
        carrier_hz = frequencies[np.argmax(power[1:]) + 1]
    carrier = _lobe_power(frequencies, power, carrier_hz)
    sidebands = [_lobe_power(frequencies, power, carrier_hz + s * offset_hz) for s in (-1, 1)]
    return 10.0 * math.log10(max(sidebands) / carrier)


def edge_phase(edge_times):
    """Phase deviation of successive like edges from their best straight line, in radians."""
    edge_times = _finite(edge_times, "edge times")
    if edge_times.size < 16:
        raise MeasureError("need at least 16 edges")
    n = np.arange(edge_times.size)
    slope, intercept = np.polyfit(n, edge_times, 1)
    if not slope > 0:
        raise MeasureError("edge times must increase")
    return 2 * np.pi * (edge_times - (slope * n + intercept)) / slope, 1.0 / slope


def sideband_dbc(phase_rad, sample_rate, offset_hz):
    """Sideband of a phase modulation at offset_hz, 20 log10(A/2) dBc for peak phase A."""
    frequencies, power = tone_spectrum(phase_rad, sample_rate)
    if not 0 < offset_hz < sample_rate / 2:
        raise MeasureError("offset must lie between zero and half the sample rate")
    amplitude = math.sqrt(2.0 * _lobe_power(frequencies, power, offset_hz))
    return 20.0 * math.log10(amplitude / 2.0)


def band_power(frequencies, density, low, high):
    """Integral of a one-sided density over [low, high] (trapezoidal on the grid inside)."""
    frequencies = _finite(frequencies, "frequencies")
    density = _finite(density, "density")
    if frequencies.shape != density.shape:
        raise MeasureError("frequencies and density differ in length")
    if not low < high:
        raise MeasureError("band must have low < high")
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points in {low:.4g} to {high:.4g} Hz")
    return float(np.trapezoid(density[inside], frequencies[inside]))


# ngspice output

def read_raw(path):
    """Plots of an ngspice ASCII raw file, each a dict of vector name -> array.

    Names are lower case. Complex vectors come back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    i = 0
    while i < len(lines):
        if not lines[i].lower().startswith("title:"):
            i += 1
            continue
        header = {}
        i += 1
        while i < len(lines) and not lines[i].lower().startswith(("variables:", "binary:")):
            key, _, value = lines[i].partition(":")
            header[key.strip().lower()] = value.strip()
            i += 1
        if i >= len(lines) or lines[i].lower().startswith("binary:"):
            raise MeasureError(f"{path} is not an ASCII raw file")
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}: raw header incomplete ({error})") from None
        complex_values = "complex" in header.get("flags", "").lower()
        names = []
        i += 1
        for _ in range(count):
            fields = lines[i].split()
            if len(fields) < 3:
                raise MeasureError(f"{path}: bad variable line {lines[i]!r}")
            names.append(fields[1].lower())
            i += 1
        if not lines[i].lower().startswith("values:"):
            raise MeasureError(f"{path}: expected Values: after the variables")
        i += 1
        tokens = []
        while i < len(lines) and not lines[i].lower().startswith("title:"):
            tokens.extend(lines[i].split())
            i += 1
        if len(tokens) != points * (count + 1):
            raise MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
        table = np.array(tokens, dtype=object).reshape(points, count + 1)[:, 1:]
        try:
            if complex_values:
                data = np.array([[complex(*map(float, x.split(","))) for x in row] for row in table])
            else:
                data = table.astype(float)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable value ({error})") from None
        plots.append({"plotname": header.get("plotname", ""),
                      "vectors": {name: data[:, k] for k, name in enumerate(names)}})
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def raw_vectors(path, names, plot=0):
    """The named vectors of one plot of an ASCII raw file; a missing one fails."""
    vectors = read_raw(path)[plot]["vectors"]
    missing = [n for n in names if n.lower() not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return {n: vectors[n.lower()] for n in names}


def load_table(path, columns):
    """A numeric table written by wrdata, as rows, with `columns` columns and the first one time.

    ngspice repeats the time point of a breakpoint; the later copy is kept. A missing file, a word that
    is no number, a row of another length, fewer than two rows or a NaN fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns of data, found {data.shape[1]} in {data.shape[0]} rows")
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds NaN or infinite values")
    return data


def read_wrdata(path, names):
    """Vectors written by wrdata, as name -> array, plus 'scale' for the first column.

    With `set wr_vecnames` the header names the columns and names are checked
    against it. Without it the columns are taken as scale/value pairs (or one
    scale and the values, with `set wr_singlescale`) in the order of names.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = None
    try:
        float(lines[0].split()[0])
    except ValueError:
        header = [h.lower() for h in lines[0].split()]
        lines = lines[1:]
    try:
        table = np.array([[float(x) for x in ln.split()] for ln in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[0] < 1:
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")
    wanted = [n.lower() for n in names]
    columns = table.shape[1]
    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"{path}: header names {len(header)} columns, rows hold {columns}")
        missing = [n for n in wanted if n not in header]
        if missing:
            raise MeasureError(f"{path}: no vector {', '.join(missing)}")
        out = {n: table[:, header.index(n)] for n in wanted}
    else:
        paired = columns % 2 == 0 and all(np.array_equal(table[:, k], table[:, 0]) for k in range(0, columns, 2))
        held = columns // 2 if paired else columns - 1
        if held != len(wanted):
            raise MeasureError(f"{path}: {columns} columns hold {held} vectors, not {len(wanted)}")
        if paired:
            out = {n: table[:, 2 * k + 1] for k, n in enumerate(wanted)}
        else:
            out = {n: table[:, k + 1] for k, n in enumerate(wanted)}
    out["scale"] = table[:, 0]
    return out


def check_log(path, interrupted_by=None):
    """Fail on an ngspice log that shows an aborted or failed run.

    interrupted_by: a deck's own `stop when` condition, such as "v(done) > 0.35". A run that it ends is
    complete, so its interruption passes; any other interruption fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no ngspice log {path}")
    text = path.read_text(errors="replace")
    patterns = [r"aborted", r"timestep too small", r"simulation interrupted",
                r"fatal error", r"no such vector", r"error on line", r"singular matrix"]
    if interrupted_by and re.search(r"condition met: stop\s+when " + re.escape(interrupted_by) + r"\s*$", text, re.M):
        patterns.remove(r"simulation interrupted")
    for pattern in patterns:
        if re.search(pattern, text, re.IGNORECASE):
            raise MeasureError(f"{path}: ngspice reports '{pattern}'")
    return text
