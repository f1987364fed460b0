from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

__all__ = ["MeasureError", "Plot", "run_deck", "read_raw", "read_figures", "crossing",
           "bandwidth_3db", "loop_margin", "fit_poles", "fit_admittance", "worst"]

DB3 = 3.0103  # 20*log10(sqrt(2))


class MeasureError(Exception):
    """A file could not be read or a quantity could not be measured."""


@dataclass
class Plot:
    """One plot of an ngspice raw file.

    vectors maps each variable name to its values: complex arrays in a
    "Flags: complex" plot, except the scale (frequency), which is returned
    real when its imaginary part is zero, as ngspice always writes it.
    """
    title: str
    name: str
    scale: str
    vectors: dict[str, np.ndarray] = field(default_factory=dict)


_NUM = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_HEADER = re.compile(r"(Title|Date|Command|Plotname|Flags|No\. Variables|"
                     r"No\. Points|Variables|Values|Binary|Option|Dimensions):(.*)")


def _number(text: str, where: str) -> float:
    """A finite float from text, or MeasureError naming where it was."""
    if not _NUM.fullmatch(text):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return float(text)


def _read_text(path) -> str:
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such file")
    text = p.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{p}: file is empty")
    return text


def run_deck(folder, name, text=None, suffix=".sp") -> Path:
    """Run ngspice in batch on folder/name+suffix, written from text if given.

    The log is kept beside the deck as name.log and its path returned. A non-zero exit or
    a line that reports an error raises, so a deck that failed is never read as figures.
    """
    folder = Path(folder)
    deck = folder / f"{name}{suffix}"
    if text is not None:
        deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise MeasureError(f"{deck}: {line.strip()}")
    return log


def read_raw(path) -> list[Plot]:
    """Read every plot of an ngspice ASCII raw file (set filetype=ascii; write)."""
    lines = _read_text(path).splitlines()
    plots, i = [], 0
    while i < len(lines):
        if not lines[i].strip():
            i += 1
        elif _HEADER.match(lines[i]):
            plot, i = _read_plot(lines, i, path)
            plots.append(plot)
        else:
            raise MeasureError(f"{path}: line {i + 1}: expected a raw-file header, "
                               f"found {lines[i][:60]!r}")
    if not plots:
        raise MeasureError(f"{path}: no plot in file")
    return plots


def _read_plot(lines: list[str], i: int, path) -> tuple[Plot, int]:
    """Parse one plot starting at header line i; return it and the next line."""
    head: dict[str, str] = {}
    names: list[str] = []
    while i < len(lines):
        m = _HEADER.match(lines[i])
        if not m:
            raise MeasureError(f"{path}: line {i + 1}: unexpected {lines[i][:60]!r} in header")
        key, rest = m.group(1), m.group(2).strip()
        if key in head and key != "Option":
            raise MeasureError(f"{path}: line {i + 1}: header field {key!r} repeated "
                               f"before Values:")
        head[key] = rest
        i += 1
        if key == "Binary":
            raise MeasureError(f"{path}: binary raw file; write it after 'set filetype=ascii'")
        if key == "Values":
            break
        if key == "Variables":
            while i < len(lines) and not _HEADER.match(lines[i]):
                fields = lines[i].split()
                if fields:
                    if len(fields) < 2 or fields[0] != str(len(names)):
                        raise MeasureError(f"{path}: line {i + 1}: bad variable line "
                                           f"{lines[i].strip()!r}")
                    names.append(fields[1])
                i += 1
    where = f"{path}: plot {head.get('Plotname', '?')!r}"
    missing = [k for k in ("Plotname", "Flags", "No. Variables", "No. Points",
                           "Variables", "Values") if k not in head]
    if missing:
        raise MeasureError(f"{where}: incomplete header, missing {', '.join(missing)}")
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except ValueError:
        raise MeasureError(f"{where}: No. Variables / No. Points not integers") from None
    if nvar != len(names):
        raise MeasureError(f"{where}: No. Variables says {nvar}, {len(names)} variables listed")
    if len(set(names)) != len(names):
        raise MeasureError(f"{where}: a variable name is listed twice: {names}")
    if nvar < 1 or npts < 1:
        raise MeasureError(f"{where}: no data ({nvar} variables, {npts} points)")
    is_complex = "complex" in head["Flags"].split()

    tokens: list[tuple[str, int]] = []  # (token, line number)
    while i < len(lines) and not _HEADER.match(lines[i]):
        tokens += [(t, i + 1) for t in lines[i].split()]
        i += 1
    per = nvar + 1
    if len(tokens) != npts * per:
        if len(tokens) % per == 0:
            raise MeasureError(f"{where}: No. Points says {npts}, data holds "
                               f"{len(tokens) // per} points")
        raise MeasureError(f"{where}: data truncated or garbled: {len(tokens)} fields, "
                           f"expected {npts} points x {per} = {npts * per}")
    data = np.empty((nvar, npts), complex if is_complex else float)
    for k in range(npts):
        idx, line = tokens[k * per]
        if idx != str(k):
            raise MeasureError(f"{where}: line {line}: point index {idx!r}, expected {k}")
        for v in range(nvar):
            tok, line = tokens[k * per + 1 + v]
            at = f"{where}: line {line}, {names[v]}"
            if is_complex:
                parts = tok.split(",")
                if len(parts) != 2:
                    raise MeasureError(f"{at}: {tok!r} is not a complex number re,im")
                data[v, k] = complex(_number(parts[0], at), _number(parts[1], at))
            else:
                data[v, k] = _number(tok, at)
    vectors = dict(zip(names, data))
    if is_complex and not np.any(vectors[names[0]].imag):
        vectors[names[0]] = vectors[names[0]].real.copy()
    return Plot(head.get("Title", ""), head["Plotname"], names[0], vectors), i


_FIGURE = re.compile(r"\s*([A-Za-z_@][\w.#@()\[\]]*)\s*=\s*(\S+)(.*)")


def read_figures(path) -> dict[str, float]:
    """The `name = number` lines printed by ngspice (print, meas) as a dict.

    Only the first value counts: in `tdiff = 6.9e-07 targ= 1.7e-06 trig= 1e-06`
    the figure is tdiff. Other lines are ignored; a name given twice keeps the
    last value; a `name = value` line whose value is not a finite number raises.
    """
    figures: dict[str, float] = {}
    for n, line in enumerate(_read_text(path).splitlines(), 1):
        m = _FIGURE.fullmatch(line)
        if m:
            figures[m.group(1)] = _number(m.group(2), f"{path}: line {n}, {m.group(1)}")
    return figures


def _real(name: str, a) -> np.ndarray:
    a = np.asarray(a)
    if np.iscomplexobj(a):
        if np.any(a.imag):
            raise MeasureError(f"{name} is complex; pass its abs, real part or phase")
        a = a.real
    a = np.asarray(a, float).ravel()
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} holds NaN or inf")
    return a


def crossing(x, y, level, edge="rise", occurrence=1) -> float:
    """x where y crosses level (linear interpolation), for the given edge.

    edge is "rise", "fall" or "either", counted along the array order; a sample
    exactly on level counts once, as the end of the segment that reaches it.
    """
    x, y = _real("crossing x", x), _real("crossing y", y)
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"crossing: edge {edge!r} is not rise, fall or either")
    if not isinstance(occurrence, (int, np.integer)) or occurrence < 1:
        raise MeasureError(f"crossing: occurrence {occurrence!r} must be an integer >= 1")
    if len(x) != len(y):
        raise MeasureError(f"crossing: x has {len(x)} points, y has {len(y)}")
    if len(x) < 2:
        raise MeasureError("crossing: fewer than 2 points")
    dx = np.diff(x)
    if not (np.all(dx >= 0) or np.all(dx <= 0)) or not np.any(dx):
        raise MeasureError("crossing: x is not monotonic")
    d = y - float(level)
    rise = (d[:-1] < 0) & (d[1:] >= 0)
    fall = (d[:-1] > 0) & (d[1:] <= 0)
    hits = np.flatnonzero({"rise": rise, "fall": fall, "either": rise | fall}[edge])
    if len(hits) < occurrence:
        raise MeasureError(f"crossing: y crosses {level:g} on a {edge} edge "
                           f"{len(hits)} times, occurrence {occurrence} asked")
    k = hits[occurrence - 1]
    return float(x[k] + (x[k + 1] - x[k]) * -d[k] / (d[k + 1] - d[k]))


def _freq_axis(name: str, freq):
    """(freq, interpolation axis, axis -> Hz): log10(f) when all f > 0, else f."""
    f = _real(f"{name} frequency", freq)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] < 0:
        raise MeasureError(f"{name}: frequency must be >= 0 and strictly increasing")
    if f[0] > 0:
        return f, np.log10(f), lambda x: float(10 ** x)
    return f, f, float


def _db(name: str, f: np.ndarray, h) -> np.ndarray:
    h = np.asarray(h).ravel()
    if len(h) != len(f):
        raise MeasureError(f"{name}: {len(f)} frequencies, {len(h)} response points")
    mag = np.abs(h)
    if not np.all(np.isfinite(mag)):
        raise MeasureError(f"{name}: response holds NaN or inf")
    return 20 * np.log10(np.maximum(mag, 1e-300))


def bandwidth_3db(freq, h) -> float:
    """First frequency where |h| is 3.0103 dB below |h[0]| (log-f interpolation)."""
    f, ax, to_hz = _freq_axis("bandwidth_3db", freq)
    db = _db("bandwidth_3db", f, h)
    try:
        x = crossing(ax, db, db[0] - DB3, "fall")
    except MeasureError:
        raise MeasureError(f"bandwidth_3db: |h| never falls 3 dB below |h[0]| "
                           f"up to {f[-1]:g} Hz") from None
    return to_hz(x)


def loop_margin(freq, loop_gain) -> tuple[float, float]:
    """(f_unity, phase margin in degrees) of a negative-feedback loop gain T.

    T has phase near 0 at low frequency; f_unity is the first fall of |T|
    through 1; the margin is 180 + unwrapped phase of T there.
    """
    f, ax, to_hz = _freq_axis("loop_margin", freq)
    db = _db("loop_margin", f, loop_gain)
    t = np.asarray(loop_gain).ravel()
    if db[0] <= 0:
        raise MeasureError(f"loop_margin: |T| = {db[0]:.2f} dB at {f[0]:g} Hz, "
                           f"starts at or below 1")
    if not np.iscomplexobj(t):
        raise MeasureError("loop_margin: loop gain must be complex (phase needed)")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop_margin: phase of T is {phase[0]:.1f} deg at {f[0]:g} Hz, "
                           f"not near 0: positive-feedback sign, or sweep starts too high?")
    try:
        x = crossing(ax, db, 0.0, "fall")
    except MeasureError:
        raise MeasureError(f"loop_margin: |T| never falls through 1 up to {f[-1]:g} Hz") from None
    pm = 180.0 + float(np.interp(x, ax, phase))
    return to_hz(x), pm


def _two_pole(f, a0, p1, p2, inv_z):
    s = 1j * f
    return a0 * (1 - s * inv_z) / ((1 + s / p1) * (1 + s / p2))


def fit_poles(freq, h) -> dict:
    """Least-squares fit of A0 (1 - s/z) / ((1 + s/p1)(1 + s/p2)) to h(freq).

    Frequencies in Hz. Returns {"a0", "p1_hz", "p2_hz", "z_hz"} with
    0 < p1 <= p2; z > 0 is a right-half-plane zero, z < 0 a left-half-plane
    one; z is inf when the fit puts the zero beyond 1e6 times the top frequency.
    """
    f = _real("fit_poles frequency", freq)
    h = np.asarray(h, complex).ravel()
    if len(h) != len(f) or len(f) < 5:
        raise MeasureError(f"fit_poles: need >= 5 points and equal lengths "
                           f"({len(f)} frequencies, {len(h)} response points)")
    if not np.all(np.isfinite(h)) or np.any(h == 0) or np.any(f <= 0):
        raise MeasureError("fit_poles: response must be finite and non-zero, frequency > 0")
    fmin, fmax = f.min(), f.max()
    h0 = abs(h[np.argmin(f)])

    lo, hi = math.log10(fmin) - 3, math.log10(fmax) + 3

    def resid(p):  # p = a0/|h0|, log10 p1, log10 p2, fmax/z; poles kept in [lo, hi]
        l1, l2 = np.clip(p[1:3], lo, hi)
        m = _two_pole(f, p[0] * h0, 10 ** l1, 10 ** l2, p[3] / fmax)
        r = (m - h) / np.abs(h)
        return np.concatenate([r.real, r.imag])

    a_start = math.copysign(1.0, h[np.argmin(f)].real)
    best = None
    for l1 in np.linspace(lo + 2, hi - 2, 3):
        for l2 in np.linspace(l1, hi - 1, 3):
            for u in (-1.0, 0.0, 1.0):
                r = least_squares(resid, [a_start, l1, l2, u], method="lm", x_scale="jac")
                if best is None or r.cost < best.cost:
                    best = r
    if not best.success or not np.all(np.isfinite(best.x)):
        raise MeasureError(f"fit_poles: least-squares fit did not converge ({best.message})")
    a, l1, l2, u = best.x
    p1, p2 = sorted(10 ** np.clip([l1, l2], lo, hi))
    return {"a0": float(a * h0), "p1_hz": float(p1), "p2_hz": float(p2),
            "z_hz": float(fmax / u) if abs(u) > 1e-6 else math.inf}


def worst(values, key=abs) -> tuple[int, float]:
    """(index, value) of the entry with the largest key(value); first one on ties."""
    values = list(values)
    if not values:
        raise MeasureError("worst: no values")
    keys = [key(v) for v in values]
    if any(k != k for k in keys):
        raise MeasureError("worst: a key is NaN")
    i = max(range(len(keys)), key=keys.__getitem__)
    return i, values[i]


def fit_admittance(freq, y, fmax, tolerance=0.03) -> tuple[float, float]:
    """(G, C) of y = G + j 2 pi f C over freq <= fmax.

    G is the real part at the lowest frequency and C the least-squares fit of
    the imaginary part. The fit must hold within tolerance of |y| at every
    point up to fmax, or MeasureError is raised.
    """
    f = _real("fit_admittance frequency", freq)
    y = np.asarray(y, complex).ravel()
    if len(y) != len(f):
        raise MeasureError(f"fit_admittance: {len(f)} frequencies, {len(y)} admittance points")
    if not np.all(np.isfinite(y)):
        raise MeasureError("fit_admittance: admittance holds NaN or inf")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("fit_admittance: frequency must be > 0 and strictly increasing")
    band = f <= fmax
    if band.sum() < 5:
        raise MeasureError(f"fit_admittance: {band.sum()} points up to {fmax:g} Hz, need >= 5")
    f, y = f[band], y[band]
    w = 2 * np.pi * f
    g = float(y[0].real)
    c = float(np.sum(w * y.imag) / np.sum(w * w))
    misfit = np.abs(y - (g + 1j * w * c)) / np.abs(y)
    if np.max(misfit) > tolerance:
        k = int(np.argmax(misfit))
        raise MeasureError(f"fit_admittance: G + jwC misses by {100 * misfit[k]:.1f}% at "
                           f"{f[k]:g} Hz (tolerance {100 * tolerance:g}%)")
    return g, c
