"""Measurements on ngspice output: edges, frequency, phase, lock, spur, power, bands.

Every function either returns a finite figure or raises MeasureError: a measurement
that cannot be made is never a zero, a NaN or an empty result handed on.
"""
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


# --------------------------------------------------------------------------------
# Input checks shared by the functions below


def _vec(x, name, min_len=1):
    """1-D finite float array of at least min_len values."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{name}: not numeric ({e})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} values, need at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or inf")
    return a


def _increasing(a, name):
    if a.size > 1 and np.any(np.diff(a) <= 0):
        i = int(np.argmax(np.diff(a) <= 0))
        raise MeasureError(f"{name}: not strictly increasing at index {i + 1}")
    return a


def _positive(x, name):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise MeasureError(f"{name}: must be a positive finite number, got {x!r}")
    return v


def _wrap_deg(x):
    """Wrap degrees into (-180, 180]."""
    w = np.mod(np.asarray(x, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(w == -180.0, 180.0, w)


# --------------------------------------------------------------------------------
# ngspice output


def read_wrdata(path, names):
    """Read a wrdata file (wr_singlescale, wr_vecnames): dict name -> array, scale under 'time'.

    Names match case-insensitively (ngspice lower-cases vector names); keys are
    returned as asked. Raises on a missing or empty file, a header that is not
    'time ...', duplicate header names, a non-numeric, non-finite or ragged row, a
    decreasing time, or a requested name that is absent; rows that repeat a time
    (ngspice's steps at a breakpoint, finer than its printed digits) are one instant.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such file")
    lines = p.read_text(errors="replace").splitlines()
    rows = [(i + 1, ln.split()) for i, ln in enumerate(lines) if ln.strip()]
    if not rows:
        raise MeasureError(f"{p}: empty")
    header = [h.lower() for h in rows[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{p}: first header name is {rows[0][1][0]!r}, not 'time' "
                           "(written without wr_vecnames, or not a transient?)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{p}: duplicate names in the header {rows[0][1]} "
                           "(written without wr_singlescale?)")
    data = []
    for lineno, tok in rows[1:]:
        if len(tok) != len(header):
            raise MeasureError(f"{p}:{lineno}: {len(tok)} columns, header has {len(header)}")
        try:
            vals = [float(x) for x in tok]
        except ValueError:
            raise MeasureError(f"{p}:{lineno}: non-numeric row: {' '.join(tok)}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{p}:{lineno}: NaN or inf in row")
        data.append(vals)
    if not data:
        raise MeasureError(f"{p}: header but no data rows")
    arr = np.array(data, dtype=float)
    t = arr[:, 0]
    bad = np.nonzero(np.diff(t) < 0)[0]
    if bad.size:
        raise MeasureError(f"{p}: time not increasing at data row {bad[0] + 2}")
    # ngspice steps at a breakpoint in intervals below the printed precision, so a time
    # can repeat: such rows are one instant, and the last one is kept.
    keep = np.append(np.diff(t) > 0, True)
    arr, t = arr[keep], t[keep]
    out = {"time": t}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{p}: no column {name!r}; header is {rows[0][1]}")
        out[name] = arr[:, header.index(key)]
    return out


_NAME = r"[A-Za-z_][A-Za-z0-9_.#()\[\]:]*"
_FIG_RE = re.compile(r"^\s*(" + _NAME + r")\s*=\s*(.*?)\s*$")
_KV_RE = re.compile(r"([A-Za-z_]\w*)=\s*(\S+)")
# ngspice's own report lines that have the figure form but are no figure.
_NGSPICE_OWN = (re.compile(r"^\s*Stack\s*=\s*\d+\s+bytes\.\s*$"),)


def _number(s):
    try:
        v = float(s)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def parse_figures(text):
    """Parse `name = number` lines (.meas output, echo, print) from an ngspice log.

    A .meas line may carry trailing `targ= trig= at= from= to=` pairs, which are
    checked to be numbers and dropped. A `name = x` line whose value is not a finite
    number (`failed`, `nan`, a number followed by other words) raises; so does a name
    that appears twice with different values. Lines whose left side is not one word
    (e.g. `Doing analysis at TEMP = 27`) are not figures.
    """
    if not isinstance(text, str):
        raise MeasureError(f"parse_figures: expected the log's text, got {type(text).__name__}")
    figs = {}
    for lineno, line in enumerate(text.splitlines(), 1):
        m = _FIG_RE.match(line)
        if not m or any(r.match(line) for r in _NGSPICE_OWN):
            continue
        name, rest = m.group(1), m.group(2)
        tok = rest.split(None, 1)
        value = _number(tok[0]) if tok else None
        if value is None:
            raise MeasureError(f"line {lineno}: {name!r} has no numeric value: {line.strip()!r}")
        tail = tok[1] if len(tok) > 1 else ""
        pairs = _KV_RE.findall(tail)
        if _KV_RE.sub("", tail).strip() or any(_number(v) is None for _, v in pairs):
            raise MeasureError(f"line {lineno}: unexpected text after {name!r}: {line.strip()!r}")
        if name in figs and figs[name] != value:
            raise MeasureError(f"line {lineno}: {name!r} = {value!r} again, "
                               f"earlier {figs[name]!r}")
        figs[name] = value
    return figs


_LOG_FATAL = (
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"^\s*Error\b(?!: measure)", re.I),
    # a deck that ngspice read wrongly: it can still run and exit 0
    re.compile(r"Unable to open|no such command|not a valid|Too (few|many) parameters", re.I),
    re.compile(r"^\s*Undefined parameter|doAnalyses: iteration limit", re.I),
    re.compile(r"\berror:(?! measure)", re.I),
)
_MEAS_FAIL = re.compile(r"^\s*Error: measure\s+(\S+)", re.I)
_SINGULAR = re.compile(r"singular matrix", re.I)
_STEPPING = re.compile(r"^\s*Note: (Starting|.*stepping (completed|failed))|^\s*Warning: .*stepping failed", re.I)


def _op_recovered(rest):
    """A singular matrix in the first Newton try of an operating point is harmless when the
    stepping that follows completes: True if the next stepping notes end in 'completed'."""
    for line in rest:
        if _SINGULAR.search(line) or not line.strip():
            continue
        m = _STEPPING.search(line)
        if not m:
            return False
        if "completed" in line.lower():
            return True
        if "failed" in line.lower():
            return False
    return False


def check_log(text, may_fail=(), analysis=True):
    """Raise unless an ngspice log shows a finished analysis with no error.

    Fatal: 'Timestep too small', 'singular matrix' (unless it is an operating point's first
    try and the gmin or source stepping right after it completes), an aborted run, any 'Error' line,
    a deck line ngspice could not read (a missing file, an unknown command or parameter, a
    wrong count of parameters), no 'No. of Data Rows' line (when analysis is True: an
    operating point run from .control prints none). A failed .meas (`Error: measure NAME`)
    is fatal unless NAME is in may_fail.
    """
    if not isinstance(text, str) or not text.strip():
        raise MeasureError("check_log: empty log")
    allowed = {n.lower() for n in may_fail}
    lines = text.splitlines()
    for lineno, line in enumerate(lines, 1):
        if _SINGULAR.search(line) and _op_recovered(lines[lineno:]):
            continue
        for r in _LOG_FATAL:
            if r.search(line):
                raise MeasureError(f"log line {lineno}: {line.strip()}")
        m = _MEAS_FAIL.match(line)
        if m and m.group(1).lower() not in allowed:
            raise MeasureError(f"log line {lineno}: measure failed: {line.strip()}")
    if analysis and not re.search(r"No\. of Data Rows\s*:\s*[1-9]", text):
        raise MeasureError("log: no analysis finished (no 'No. of Data Rows' line)")


# --------------------------------------------------------------------------------
# Edges, frequency, phase


def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated; direction 'rise' or 'fall'.

    A rise is a step from below level to at-or-above it, a fall the reverse, so
    rises and falls alternate even where a sample sits exactly on the level.
    Returns an array, which may be empty.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"crossings: direction must be 'rise' or 'fall', got {direction!r}")
    t = _vec(t, "t", 2)
    v = _vec(v, "v", 2)
    if t.size != v.size:
        raise MeasureError(f"crossings: {t.size} times against {v.size} values")
    _increasing(t, "t")
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError("crossings: level is not finite")
    below = v < level
    if direction == "rise":
        i = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        i = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = v[i], v[i + 1]
    return t[i] + (level - v0) / (v1 - v0) * (t[i + 1] - t[i])


def frequency(edges):
    """Mean frequency from same-direction edge times: (n - 1) / (last - first)."""
    e = _increasing(_vec(edges, "edges", 2), "edges")
    return (e.size - 1) / (e[-1] - e[0])


def phase_at(ref_edges, out_edges):
    """Output phase (degrees, (-180, 180]) at each reference edge that output edges bracket.

    phase = 360 (t_ref - t_prev_out) / (t_next_out - t_prev_out), wrapped: positive
    when the nearest output edge comes before the reference edge (output leads).
    Returns (times of those reference edges, phases).
    """
    r = _increasing(_vec(ref_edges, "ref_edges", 1), "ref_edges")
    o = _increasing(_vec(out_edges, "out_edges", 2), "out_edges")
    j = np.searchsorted(o, r, side="right")
    ok = (j >= 1) & (j < o.size)
    if not np.any(ok):
        raise MeasureError("phase_at: no reference edge lies between two output edges")
    r, j = r[ok], j[ok]
    prev, nxt = o[j - 1], o[j]
    ph = 360.0 * (r - prev) / (nxt - prev)
    return r, _wrap_deg(ph)


def unwrap_deg(phases):
    """Unwrap a sequence of phases in degrees (steps over 180 taken as wraps)."""
    p = _vec(phases, "phases", 1)
    return np.unwrap(p, period=360.0)


def wander(phases, last):
    """Peak-to-peak (max - min) of the unwrapped phase over the last `last` values (deg)."""
    if int(last) != last:
        raise MeasureError(f"wander: last must be a whole number, got {last!r}")
    last = int(last)
    if last < 2:
        raise MeasureError(f"wander: last must be at least 2, got {last}")
    u = unwrap_deg(phases)
    if u.size < last:
        raise MeasureError(f"wander: {u.size} phases, need the last {last}")
    tail = u[-last:]
    return float(tail.max() - tail.min())


def _window_edges(out_edges, t_from, t_to):
    e = _increasing(_vec(out_edges, "out_edges", 2), "out_edges")
    t_from, t_to = float(t_from), float(t_to)
    if not (math.isfinite(t_from) and math.isfinite(t_to)) or t_to <= t_from:
        raise MeasureError(f"window [{t_from}, {t_to}] is empty or not finite")
    w = e[(e >= t_from) & (e <= t_to)]
    if w.size < 2:
        raise MeasureError(f"{w.size} edges in [{t_from:.4g}, {t_to:.4g}] s, need 2")
    period = (w[-1] - w[0]) / (w.size - 1)
    if w[0] - t_from > 1.5 * period or t_to - w[-1] > 1.5 * period:
        raise MeasureError(f"edges cover only [{w[0]:.4g}, {w[-1]:.4g}] s of the window "
                           f"[{t_from:.4g}, {t_to:.4g}] s (clock stopped or run ended early)")
    return w


def freq_offset_ppm(out_edges, f_target, t_from, t_to):
    """Signed (f_mean - f_target) / f_target in ppm over the edges in [t_from, t_to]."""
    f_target = _positive(f_target, "f_target")
    f = frequency(_window_edges(out_edges, t_from, t_to))
    return (f - f_target) / f_target * 1e6


def freq_err_ppm(out_edges, f_target, t_from, t_to):
    """abs(freq_offset_ppm): mean output frequency's error against f_target, ppm."""
    return abs(freq_offset_ppm(out_edges, f_target, t_from, t_to))


def start_error(phases, settled):
    """abs of the wrapped difference between the first phase and the settled one (deg)."""
    p = _vec(phases, "phases", 1)
    s = float(settled)
    if not math.isfinite(s):
        raise MeasureError("start_error: settled phase is not finite")
    return float(abs(_wrap_deg(p[0] - s)))


# --------------------------------------------------------------------------------
# Reference spur from edge times


def spur_dbc(out_edges, f_out, f_ref, harmonics=3, trend=1):
    """Reference spur (dBc) from edge times: returns (worst, [dBc at m f_ref, m = 1..]).

    trend: order of the polynomial in k fitted beside the sinusoids (1: a line; 3 takes a
    loop's slow settling out of a short window, which a line would leak into m = 1).

    The edges used span an integer number M >= 2 of reference periods from the first.
    Their times are fitted by least squares to t_k = a + k / f_fit plus cos/sin at
    m f_ref (m = 1..harmonics) together, so the frequency fit does not absorb part of
    the sinusoid over few periods; TIE_m is the amplitude of the m-th pair. The phase
    modulation is beta = 2 pi f_out |TIE_m| and each sideband is 20 log10(beta / 2).
    """
    f_out = _positive(f_out, "f_out")
    f_ref = _positive(f_ref, "f_ref")
    harmonics, trend = int(harmonics), int(trend)
    if not 1 <= trend <= 4:
        raise MeasureError(f"spur_dbc: trend order must be 1 to 4, got {trend}")
    if harmonics < 1:
        raise MeasureError(f"spur_dbc: harmonics must be at least 1, got {harmonics}")
    if harmonics * f_ref >= f_out / 2:
        raise MeasureError(f"spur_dbc: {harmonics} x f_ref is not below f_out / 2; "
                           "the edges cannot resolve it")
    e = _increasing(_vec(out_edges, "out_edges", 2), "out_edges")
    periods = int(math.floor((e[-1] - e[0]) * f_ref + 1e-6))
    if periods < 2:
        raise MeasureError(f"spur_dbc: edges span {(e[-1] - e[0]) * f_ref:.3g} reference "
                           "periods, need 2")
    t = e[e - e[0] < periods / f_ref - 0.5 / f_out] - e[0]
    k = np.arange(t.size, dtype=float)
    f_fit = (t.size - 1) / t[-1]
    if abs(f_fit / f_out - 1) > 0.01:
        raise MeasureError(f"spur_dbc: edges run at {f_fit:.6g} Hz, not near f_out "
                           f"{f_out:.6g} Hz (mixed edge directions or the wrong clock?)")
    y = t - k / f_out  # the ideal grid taken out first keeps the fit well conditioned
    cols = [(k / k[-1]) ** p for p in range(trend + 1)]
    for m in range(1, harmonics + 1):
        w = 2 * math.pi * m * f_ref * t
        cols += [np.cos(w), np.sin(w)]
    a = np.column_stack(cols)
    scale = np.abs(a).max(axis=0)
    coef, *_ = np.linalg.lstsq(a / scale, y, rcond=None)
    coef = coef / scale
    per = []
    for m in range(harmonics):
        tie = math.hypot(coef[trend + 1 + 2 * m], coef[trend + 2 + 2 * m])
        beta = 2 * math.pi * f_out * tie
        if not (beta > 0 and math.isfinite(beta)):
            raise MeasureError(f"spur_dbc: no measurable TIE at {m + 1} x f_ref")
        per.append(20 * math.log10(beta / 2))
    return max(per), per


# --------------------------------------------------------------------------------
# Supply power


def avg_power(t, i_supply, vdd, t_from, t_to):
    """Mean power (W) a supply delivers over [t_from, t_to]: -vdd * mean(i), trapezoid.

    ngspice's source current flows from + through the source, so a supply that
    delivers power reads negative. Raises if the window leaves the data or the power
    is not positive (a sign or probe error).
    """
    t = _increasing(_vec(t, "t", 2), "t")
    i = _vec(i_supply, "i_supply", 2)
    if t.size != i.size:
        raise MeasureError(f"avg_power: {t.size} times against {i.size} currents")
    vdd = _positive(vdd, "vdd")
    t_from, t_to = float(t_from), float(t_to)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError(f"avg_power: window [{t_from:.4g}, {t_to:.4g}] s is not inside "
                           f"the data [{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    ii = np.concatenate(([np.interp(t_from, t, i)], i[inside], [np.interp(t_to, t, i)]))
    mean_i = float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2 / (t_to - t_from))
    p = -vdd * mean_i
    if not p > 0:
        raise MeasureError(f"avg_power: {p:.4g} W is not positive: the supply does not "
                           "deliver power (sign, probe or source wrong)")
    return p


# --------------------------------------------------------------------------------
# Ring bands: coverage, overlap, gain


def band_table(rows):
    """Rows (band, vctrl, f_hz) -> {band: (vctrl array, f array)}, sorted by vctrl.

    Raises on no rows, a malformed or non-finite row, f <= 0, or a (band, vctrl)
    given twice.
    """
    tab = {}
    n = 0
    for r in rows:
        n += 1
        try:
            band, vc, f = r
            vc, f = float(vc), float(f)
        except (TypeError, ValueError):
            raise MeasureError(f"band_table: row {n} is not (band, vctrl, f_hz): {r!r}") from None
        if not (math.isfinite(vc) and math.isfinite(f)) or f <= 0:
            raise MeasureError(f"band_table: row {n} has a bad value: {r!r}")
        tab.setdefault(band, {})
        if vc in tab[band]:
            raise MeasureError(f"band_table: band {band} has vctrl {vc} twice")
        tab[band][vc] = f
    if not tab:
        raise MeasureError("band_table: no rows")
    out = {}
    for band, pts in tab.items():
        v = np.array(sorted(pts))
        out[band] = (v, np.array([pts[x] for x in v]))
    return out


def _f_at(v, f, x, band):
    """f at vctrl x by linear interpolation between the band's points; x must be spanned."""
    if not (v[0] <= x <= v[-1]):
        raise MeasureError(f"band {band}: points span vctrl {v[0]:.4g}..{v[-1]:.4g} V, "
                           f"not {x:.4g} V")
    return float(np.interp(x, v, f))


def _monotonic_in(v, f, vlo, vhi, band):
    sel = (v > vlo) & (v < vhi)
    ff = np.concatenate(([_f_at(v, f, vlo, band)], f[sel], [_f_at(v, f, vhi, band)]))
    d = np.diff(ff)
    if not (np.all(d > 0) or np.all(d < 0)):
        raise MeasureError(f"band {band}: frequency is not monotonic in vctrl over "
                           f"{vlo:.4g}..{vhi:.4g} V")
    return ff


def coverage(table, vlo, vhi):
    """Each band's (f_min, f_max) over vctrl in [vlo, vhi], the overall reach and overlaps.

    Returns dict: 'bands' {band: (f_min, f_max)}, 'cover_lo', 'cover_hi' (Hz),
    'overlap_min_pct' and 'overlaps' [(lower band, upper band, pct)] for adjacent
    bands in order of centre frequency (f_min + f_max) / 2. overlap = (f_max of the
    lower - f_min of the upper) / their mean * 100, negative for a gap.
    """
    vlo, vhi = float(vlo), float(vhi)
    if not (math.isfinite(vlo) and math.isfinite(vhi)) or vhi <= vlo:
        raise MeasureError(f"coverage: window {vlo}..{vhi} V is empty")
    if not isinstance(table, dict) or not table:
        raise MeasureError("coverage: empty band table")
    bands = {}
    for band, (v, f) in table.items():
        ff = _monotonic_in(v, f, vlo, vhi, band)
        bands[band] = (float(min(ff[0], ff[-1])), float(max(ff[0], ff[-1])))
    if len(bands) < 2:
        raise MeasureError("coverage: overlap needs at least two bands")
    order = sorted(bands, key=lambda b: (bands[b][0] + bands[b][1]) / 2)
    overlaps = []
    for lo_b, hi_b in zip(order, order[1:]):
        top, bottom = bands[lo_b][1], bands[hi_b][0]
        overlaps.append((lo_b, hi_b, (top - bottom) / ((top + bottom) / 2) * 100))
    return {
        "bands": bands,
        "cover_lo": min(b[0] for b in bands.values()),
        "cover_hi": max(b[1] for b in bands.values()),
        "overlap_min_pct": min(o[2] for o in overlaps),
        "overlaps": overlaps,
    }


def _union(cov):
    spans = sorted(cov["bands"].values())
    merged = [list(spans[0])]
    for a, b in spans[1:]:
        if a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    return [tuple(m) for m in merged]


def gaps(cov, lo_hz, hi_hz):
    """Frequency intervals inside [lo_hz, hi_hz] that no band reaches; [] when covered."""
    lo, hi = float(lo_hz), float(hi_hz)
    if not hi > lo:
        raise MeasureError(f"gaps: range {lo}..{hi} Hz is empty")
    holes, x = [], lo
    for a, b in _union(cov):
        if b < x:
            continue
        if a > x:
            holes.append((x, min(a, hi)))
        x = max(x, b)
        if x >= hi:
            break
    if x < hi:
        holes.append((x, hi))
    return [h for h in holes if h[1] > h[0]]


def span_around(cov, f_hz):
    """The continuous covered interval (lo, hi) that holds f_hz; raises if f_hz is in a gap."""
    f = float(f_hz)
    for a, b in _union(cov):
        if a <= f <= b:
            return a, b
    raise MeasureError(f"span_around: {f:.6g} Hz is in no band")


def _band_window(v, vlo, vhi):
    lo = v[0] if vlo is None else float(vlo)
    hi = v[-1] if vhi is None else float(vhi)
    if not hi > lo:
        raise MeasureError(f"window {lo}..{hi} V is empty")
    return lo, hi


def _crossing(v, f, f_target, lo, hi, band):
    """(vctrl, df/dvctrl) where the band's f passes f_target inside [lo, hi]."""
    for i in range(v.size - 1):
        if (f[i] - f_target) * (f[i + 1] - f_target) <= 0 and f[i + 1] != f[i]:
            slope = (f[i + 1] - f[i]) / (v[i + 1] - v[i])
            vc = v[i] + (f_target - f[i]) / slope
            if lo <= vc <= hi:
                return float(vc), float(slope)
    raise MeasureError(f"band {band} does not reach {f_target:.6g} Hz in {lo:.4g}..{hi:.4g} V")


def _pick_band(table, f_target, vlo, vhi):
    """The band whose window holds f_target nearest its centre (f_min + f_max) / 2."""
    if not isinstance(table, dict) or not table:
        raise MeasureError("empty band table")
    best = None
    for band, (v, f) in table.items():
        lo, hi = _band_window(v, vlo, vhi)
        ff = _monotonic_in(v, f, lo, hi, band)
        fmin, fmax = min(ff[0], ff[-1]), max(ff[0], ff[-1])
        if fmin <= f_target <= fmax:
            d = abs(f_target - (fmin + fmax) / 2)
            if best is None or d < best[0]:
                best = (d, band)
    if best is None:
        raise MeasureError(f"no band reaches {f_target:.6g} Hz in its window")
    return best[1]


def kvco_at(table, f_target, vlo=None, vhi=None):
    """(kvco, kvco / f_target, band) at f_target, in the band whose window holds it
    nearest the band's centre.

    kvco is df/dvctrl (Hz/V, signed) between the two points around f_target; the window
    is vctrl in [vlo, vhi] (default: each band's swept range).
    """
    f_target = _positive(f_target, "f_target")
    band = _pick_band(table, f_target, vlo, vhi)
    v, f = table[band]
    _, slope = _crossing(v, f, f_target, *_band_window(v, vlo, vhi), band)
    return slope, slope / f_target, band


def vctrl_at(table, f_target, vlo=None, vhi=None):
    """(vctrl, band): the control voltage for f_target in the band kvco_at picks."""
    f_target = _positive(f_target, "f_target")
    band = _pick_band(table, f_target, vlo, vhi)
    v, f = table[band]
    vc, _ = _crossing(v, f, f_target, *_band_window(v, vlo, vhi), band)
    return vc, band


# --------------------------------------------------------------------------------
# The lock run on transistors alone: the ring's frequency once settled, its count
# between samples and the sign of the correction


def _kicked(starts, ends, skip):
    """True for each period [starts, ends] that overlaps a window (a, b) of skip."""
    out = np.zeros(starts.size, dtype=bool)
    for w in skip:
        try:
            a, b = (float(x) for x in w)
        except (TypeError, ValueError):
            raise MeasureError(f"skip window {w!r} is not a pair of times") from None
        if not (math.isfinite(a) and math.isfinite(b)) or b < a:
            raise MeasureError(f"skip window ({a!r}, {b!r}) is not an interval")
        out |= (ends > a) & (starts < b)
    return out


def settled_frequency(edges, group=4, tol_ppm=50.0, min_groups=4, skip=()):
    """(f, t_from): the mean frequency of same-direction edges from the point where the
    oscillator has stopped moving, and that point's time.

    The periods that overlap a window of `skip` ((start, end) pairs: the sampler's kicks,
    which step the ring's phase once a reference cycle) are left out; the others are taken
    in groups of `group` periods, in order; the settled part is the longest tail of groups
    whose frequencies all lie within tol_ppm of one another (max - min), so a slow drift
    fails as well as a jump. It must hold min_groups groups at least, else the run is too
    short for a settled frequency and this raises.
    """
    e = _increasing(_vec(edges, "edges", 2), "edges")
    group, min_groups = int(group), int(min_groups)
    if group < 1 or min_groups < 2:
        raise MeasureError(f"settled_frequency: group {group} and min_groups {min_groups} "
                           "must be at least 1 and 2")
    tol = _positive(tol_ppm, "tol_ppm") * 1e-6
    starts, periods = e[:-1], np.diff(e)
    keep = ~_kicked(starts, e[1:], skip)
    starts, periods = starts[keep], periods[keep]
    n = periods.size // group
    if n < min_groups:
        raise MeasureError(f"settled_frequency: {e.size} edges ({periods.size} periods clear of "
                           f"the skipped windows) make {n} groups of {group} periods, need {min_groups}")
    first = periods.size - n * group           # the last period closes the last group
    f = np.array([group / periods[first + j * group:first + (j + 1) * group].sum() for j in range(n)])
    s = n - 1
    while s > 0:
        tail = f[s - 1:]
        if tail.max() - tail.min() > tol * np.median(tail):
            break
        s -= 1
    t_from = float(starts[first + s * group])
    if n - s < min_groups:
        raise MeasureError(f"settled_frequency: only the last {n - s} groups of {group} periods "
                           f"(from {t_from:.4g} s) agree within {tol_ppm} ppm, "
                           f"need {min_groups}: the oscillator is still moving; groups' "
                           f"ppm against the last: {np.round((f / f[-1] - 1) * 1e6, 1).tolist()}")
    tail = periods[first + s * group:]
    return float(tail.size / tail.sum()), t_from


def ring_phase_deg(out_edges, instants):
    """The oscillator's phase (degrees, [0, 360)) at each instant, from its rising edges:
    360 (t - t_prev) / (t_next - t_prev). Every instant must lie between two edges."""
    o = _increasing(_vec(out_edges, "out_edges", 2), "out_edges")
    t = _vec(instants, "instants", 1)
    j = np.searchsorted(o, t, side="right")
    if np.any(j < 1) or np.any(j >= o.size):
        bad = t[(j < 1) | (j >= o.size)][0]
        raise MeasureError(f"ring_phase_deg: instant {bad:.4g} s is not between two edges "
                           f"[{o[0]:.4g}, {o[-1]:.4g}] s (the oscillator stopped?)")
    return np.mod(360.0 * (t - o[j - 1]) / (o[j] - o[j - 1]), 360.0)


def circular_median_deg(phases):
    """The median of phases (degrees) taken around their circular mean, in [0, 360)."""
    p = _vec(phases, "phases", 1)
    z = np.mean(np.exp(1j * np.radians(p)))
    if abs(z) < 0.5:
        raise MeasureError(f"circular_median_deg: the phases spread over the circle "
                           f"(resultant {abs(z):.2f}); no common phase")
    mean = math.degrees(math.atan2(z.imag, z.real))
    return float(np.mod(mean + np.median(_wrap_deg(p - mean)), 360.0))


def start_errors_deg(phases, held, lock_deg, slope_v_per_deg):
    """(offset_deg, errors_deg): the ring's phase error at each sampling instant.

    phases: the ring's phase at the sampling clock's edges (ring_phase_deg); lock_deg: its
    phase at the tap's falling zero crossing, the loop's stable point; held: the
    sampler's held voltage at each edge; slope_v_per_deg: the tap's falling
    slope at its crossing, a positive V per degree of the ring. The sampler takes its value
    a fixed delay before its clock's edge: offset_deg is that delay (the circular median
    over the samples of phase - lock + held / slope, since a positive held voltage is a
    sample before the crossing). errors_deg = phase - offset - lock, wrapped: positive when
    the ring leads, which the loop corrects by lowering VCTRL.
    """
    p = _vec(phases, "phases", 1)
    h = _vec(held, "held", 1)
    if p.size != h.size:
        raise MeasureError(f"start_errors_deg: {p.size} phases against {h.size} held values")
    slope = _positive(slope_v_per_deg, "slope_v_per_deg")
    lock = float(lock_deg)
    if not math.isfinite(lock):
        raise MeasureError("start_errors_deg: lock_deg is not finite")
    offset = circular_median_deg(p - lock + h / slope)
    return float(_wrap_deg(offset)), _wrap_deg(p - offset - lock)


def lock_counts(instants, out_edges, lock_deg, t_out):
    """The oscillator's rising edges between successive sampling instants, each window
    shifted from the instant to half an output period from the lock point (the ring's
    edge lies lock_deg before an instant in lock), so that a locked loop counts N with a
    margin of half a cycle either way and a slip counts N - 1 or N + 1."""
    t = _increasing(_vec(instants, "instants", 2), "instants")
    o = _increasing(_vec(out_edges, "out_edges", 2), "out_edges")
    t_out = _positive(t_out, "t_out")
    lock = float(lock_deg)
    if not math.isfinite(lock):
        raise MeasureError("lock_counts: lock_deg is not finite")
    b = t - np.mod(lock, 360.0) / 360.0 * t_out + t_out / 2
    if o[0] > b[0] or o[-1] < b[-1]:
        raise MeasureError(f"lock_counts: the edges [{o[0]:.4g}, {o[-1]:.4g}] s do not cover "
                           f"the windows [{b[0]:.4g}, {b[-1]:.4g}] s")
    n = np.searchsorted(o, b, side="right")
    return np.diff(n).astype(int)


def count_error(counts, n):
    """max |count - n| over the windows: 0 in lock, 1 or more after a slip."""
    c = _vec(counts, "counts", 1)
    if np.any(c != np.round(c)) or np.any(c < 0):
        raise MeasureError(f"count_error: counts must be whole numbers >= 0, got {c.tolist()}")
    return int(np.max(np.abs(c - int(n))))


def lock_count_error(ring_counts, div_counts, n):
    """The lock run's count error (second review R5-11): the larger of the ring's counts
    between sampling instants and the divider's counts between its own edges, each as
    count_error against n. Both lists must hold a count."""
    return max(count_error(ring_counts, n), count_error(div_counts, n))


def correction_sign(start_err_deg, step_v, min_err_deg=1.0, min_step_v=0.0):
    """1 when VCTRL moved against the starting phase error (a leading ring, a positive
    error, needs VCTRL lower), -1 when it moved with it, 0 when it moved by min_step_v or
    less. A starting error under min_err_deg gives no sign to judge and raises."""
    try:
        err, step = float(start_err_deg), float(step_v)
    except (TypeError, ValueError):
        raise MeasureError(f"correction_sign: error {start_err_deg!r} or step {step_v!r} "
                           "is not a number") from None
    if not (math.isfinite(err) and math.isfinite(step)):
        raise MeasureError(f"correction_sign: error {start_err_deg!r} or step {step_v!r} "
                           "is not finite")
    if abs(err) < _positive(min_err_deg, "min_err_deg"):
        raise MeasureError(f"correction_sign: a starting error of {err:.3g} degrees is under "
                           f"{min_err_deg} degrees; its sign cannot be judged")
    if abs(step) <= float(min_step_v):
        return 0
    return 1 if err * step < 0 else -1


def expected_vctrl_step(held, gm, d, t_ref, c1, r, last_on=True):
    """VCTRL's step (V) at a sampling instant after the pump's pulses on `held` (V, one a
    reference cycle): the plate's share gm d t_ref / C1 times their sum, plus, with
    last_on, the last pulse's current through R (a pulse still on at the instant; a pump
    whose pulse ends before the next sample leaves only the plate's share)."""
    h = _vec(held, "held", 1)
    gm, d, t_ref, c1, r = (_positive(x, name) for x, name in
                           ((gm, "gm"), (d, "d"), (t_ref, "t_ref"), (c1, "c1"), (r, "r")))
    return float(gm * (d * t_ref / c1 * h.sum() + (r * h[-1] if last_on else 0.0)))


def edge_line(edges, t_from, t_to, period_guess, skip=()):
    """(t0, period): the straight line t = t0 + period * j through a periodic edge train's
    edges inside [t_from, t_to], each numbered j from its distance to the first edge of the
    window over period_guess, which must be within a quarter period (no edge missed or
    doubled). Least squares; raises with fewer than four edges. A period that overlaps a
    window of `skip` ((start, end) pairs: the sampler's kicks) splits the edges into
    segments, each with its own offset and one common period; t0 is the last segment's
    (the line the edges follow from the last kick on), and that segment must hold two
    edges at least."""
    e = _increasing(_vec(edges, "edges", 1), "edges")
    guess = _positive(period_guess, "period_guess")
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size < 4:
        raise MeasureError(f"edge_line: {e.size} edges in [{t_from:.4g}, {t_to:.4g}] s, need 4")
    steps = np.diff(e) / guess
    if np.any(np.abs(steps - 1.0) > 0.25):
        raise MeasureError(f"edge_line: edge spacings {np.round(steps, 3).tolist()} periods "
                           "are not one period each (a missed or extra edge)")
    j = np.arange(e.size, dtype=float)
    seg = np.concatenate(([0], np.cumsum(_kicked(e[:-1], e[1:], skip))))
    segs = np.unique(seg)
    if np.count_nonzero(seg == segs[-1]) < 2:
        raise MeasureError("edge_line: the last segment after a skipped window holds under two edges")
    cols = [j] + [(seg == k).astype(float) for k in segs]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), e, rcond=None)
    return float(coef[-1]), float(coef[0])


def lock_start_ref(t_iso, period, div_edge, t_min, hold_delay, refck_delay, aim_deg,
                   n=16, t_ref=4e-9):
    """The lock part's first reference edge, from a free-running ring's extrapolated
    falling tap crossings t_iso + period * k (the loop's stable point).

    The sampling instant (the edge plus hold_delay) is placed aim_deg of an output period
    past a crossing; of the n crossings a reference period allows, the one that puts a
    divided edge (div_edge + m * n * period) nearest a REFCK edge (the reference edge plus
    refck_delay) is taken, and then whole periods of n crossings are added until the edge
    comes at t_min or later. Returns (t_edge, gap_s), gap_s the divided edge's distance
    from REFCK (signed, divided edge minus REFCK)."""
    period = _positive(period, "period")
    t_ref = _positive(t_ref, "t_ref")
    n = int(n)
    for name, x in (("t_iso", t_iso), ("div_edge", div_edge), ("t_min", t_min),
                    ("hold_delay", hold_delay), ("refck_delay", refck_delay), ("aim_deg", aim_deg)):
        if not math.isfinite(float(x)):
            raise MeasureError(f"lock_start_ref: {name} is not finite")
    if n < 1 or abs(n * period / t_ref - 1) > 0.01:
        raise MeasureError(f"lock_start_ref: {n} periods of {period:.4g} s are not one reference "
                           f"period ({t_ref:.4g} s) within 1 %")

    def gap(t_edge):
        g = (div_edge - (t_edge + refck_delay)) % (n * period)
        return g - n * period if g > n * period / 2 else g

    base = t_iso + aim_deg / 360.0 * period - hold_delay
    k0 = math.ceil((t_min - base) / period)
    k = min(range(k0, k0 + n), key=lambda j: abs(gap(base + j * period)))
    t_edge = base + k * period
    return float(t_edge), float(gap(t_edge))


def pulse_timing(t, v, level, starts, t_ref):
    """(duty, delay): a pulse train's mean high time over t_ref and its mean rise after each
    of the instants `starts` (the next rise after each), for the pulses that lie inside the
    waveform. Raises when no whole pulse follows a start."""
    t = _increasing(_vec(t, "t", 2), "t")
    s = _vec(starts, "starts", 1)
    t_ref = _positive(t_ref, "t_ref")
    rise, fall = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    highs, delays = [], []
    for t0 in s:
        r = rise[rise > t0]
        if not r.size or r[0] - t0 > t_ref:
            continue
        f = fall[fall > r[0]]
        if not f.size:
            continue
        highs.append(f[0] - r[0])
        delays.append(r[0] - t0)
    if not highs:
        raise MeasureError("pulse_timing: no whole pulse follows a start")
    return float(np.mean(highs) / t_ref), float(np.mean(delays))


def model_gap_pct(measured, modelled):
    """The largest gap between two phase-step responses over their common cycles, as a
    share (%) of the step (the measured first value), both in the same units and signs."""
    a = _vec(measured, "measured", 2)
    b = _vec(modelled, "modelled", 2)
    if a.size != b.size:
        raise MeasureError(f"model_gap_pct: {a.size} measured against {b.size} modelled cycles")
    if abs(a[0]) < 1e-12:
        raise MeasureError("model_gap_pct: the step is zero")
    return float(np.max(np.abs(a - b)) / abs(a[0]) * 100.0)


_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def lpf_values(text):
    """(R, C1, C2) of ip/lpf.sp's filter as written, before the corner's rscale and cscale:
    the devices R1 {<R>*rscale}, C1 {<C1>*cscale}, C2 {<C2>*cscale}. Raises unless each is
    there once in that form."""
    out = []
    for name, scale in (("R1", "rscale"), ("C1", "cscale"), ("C2", "cscale")):
        found = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.eE+-]+)(meg|[fpnumkg]?)\s*\*\s*{scale}\s*\}}",
                           text)
        if len(found) != 1:
            raise MeasureError(f"lpf_values: {len(found)} lines '{name} a b {{value*{scale}}}', not one")
        value = _number(found[0][0])
        if value is None or value <= 0:
            raise MeasureError(f"lpf_values: {name}'s value {found[0][0]!r} is not a positive number")
        out.append(value * _SPICE_SCALE.get(found[0][1].lower(), 1.0))
    return tuple(out)


# Settling: a loop's settled value from its tail (second review R3-1)
#
# A loop is locked when its phase sits within 1 degree of its settled value. The last
# cycles of a run do not give that value (a slow tail still moves them), so it comes from
# a fit of the tail, y = y_inf + a exp(-(t - t_end) / tau), and from the sampler's held
# error, which goes to its lock value as the phase does.


def _tail_basis(t, tau):
    return np.exp(-(t - t[-1]) / tau)


def _tail_lsq(t, y, tau):
    """(sum of squared residuals, y_inf, a) of the best y_inf + a exp(-(t - t_end) / tau)."""
    e = _tail_basis(t, tau)
    a_mat = np.column_stack((np.ones_like(t), e))
    coef, *_ = np.linalg.lstsq(a_mat, y, rcond=None)
    r = y - a_mat @ coef
    return float(r @ r), float(coef[0]), float(coef[1])


def exp_tail(t, y, tau_min=None, tau_max=None, points=240):
    """Least-squares fit of y = y_inf + a exp(-(t - t_end) / tau) (t_end the last time).

    tau is searched on a logarithmic grid from tau_min (default: the window / 100) to
    tau_max (default: 10 x the window), then refined by golden section between the grid
    points beside the best. Returns dict y_inf, a (the fit's distance from y_inf at t_end),
    tau, rms (residual). When the exponential moves the fit by less than 3 x the residual
    over the window the tail has settled: tau is None, y_inf the mean and a 0. Raises when
    the best tau is the largest allowed (a ramp: where it ends cannot be told from this
    window), or on fewer than 6 points, a time that does not increase, NaN or inf.
    """
    t = _increasing(_vec(t, "t", 6), "t")
    y = _vec(y, "y", 6)
    if t.size != y.size:
        raise MeasureError(f"exp_tail: {t.size} times against {y.size} values")
    span = float(t[-1] - t[0])
    lo = span / 100 if tau_min is None else _positive(tau_min, "tau_min")
    hi = 10 * span if tau_max is None else _positive(tau_max, "tau_max")
    if not hi > lo:
        raise MeasureError(f"exp_tail: tau range {lo:.4g}..{hi:.4g} is empty")
    y0 = float(np.mean(y))
    flat_rms = float(np.sqrt(np.mean((y - y0) ** 2)))
    grid = np.geomspace(lo, hi, int(points))
    sse = np.array([_tail_lsq(t, y, tau)[0] for tau in grid])
    k = int(np.argmin(sse))
    # golden section on log(tau) between the neighbours of the best grid point
    a_, b_ = math.log(grid[max(k - 1, 0)]), math.log(grid[min(k + 1, grid.size - 1)])
    g = (math.sqrt(5) - 1) / 2
    c_, d_ = b_ - g * (b_ - a_), a_ + g * (b_ - a_)
    fc, fd = _tail_lsq(t, y, math.exp(c_))[0], _tail_lsq(t, y, math.exp(d_))[0]
    for _ in range(60):
        if fc < fd:
            b_, d_, fd = d_, c_, fc
            c_ = b_ - g * (b_ - a_)
            fc = _tail_lsq(t, y, math.exp(c_))[0]
        else:
            a_, c_, fc = c_, d_, fd
            d_ = a_ + g * (b_ - a_)
            fd = _tail_lsq(t, y, math.exp(d_))[0]
    tau = math.exp((a_ + b_) / 2)
    s, y_inf, a = _tail_lsq(t, y, tau)
    rms = math.sqrt(s / t.size)
    move = abs(a) * (math.exp(span / tau) - 1)        # the exponential's travel over the window
    if move < 3 * max(rms, 1e-12 * max(1.0, abs(y0))) or flat_rms <= 1e-12 * max(1.0, abs(y0)):
        return {"y_inf": y0, "a": 0.0, "tau": None, "rms": flat_rms}
    if k == grid.size - 1 and tau >= 0.9 * hi:
        raise MeasureError(f"exp_tail: the best time constant is the largest allowed "
                           f"({hi:.4g}): the tail is a ramp over this window, its end unknown")
    return {"y_inf": y_inf, "a": a, "tau": tau, "rms": rms}


def settled_phase(t, phases, window):
    """The phase's settled value from an exponential fit of its last `window` seconds
    (unwrapped degrees). Returns dict end (the last phase), settled, err (abs(end -
    settled)), tau (None when the tail has settled), rms, points."""
    t = _increasing(_vec(t, "t", 6), "t")
    p = unwrap_deg(phases)
    if t.size != p.size:
        raise MeasureError(f"settled_phase: {t.size} times against {p.size} phases")
    window = _positive(window, "window")
    sel = t >= t[-1] - window
    if np.count_nonzero(sel) < 6:
        raise MeasureError(f"settled_phase: {np.count_nonzero(sel)} phases in the last "
                           f"{window:.4g} s, need 6")
    fit = exp_tail(t[sel], p[sel])
    end = float(p[-1])
    return {"end": end, "settled": fit["y_inf"], "err": abs(end - fit["y_inf"]),
            "tau": fit["tau"], "rms": fit["rms"], "points": int(np.count_nonzero(sel))}


def held_slope(phases, held, span_deg):
    """Held error against output phase (V/deg): the least-squares slope over the samples
    whose phase lies within span_deg of the last one (where the sampler is linear).
    Raises on fewer than 5 such samples, a phase range under 2 degrees there, or a
    correlation under 0.9 (no measurable slope)."""
    p = unwrap_deg(phases)
    h = _vec(held, "held", 1)
    if p.size != h.size:
        raise MeasureError(f"held_slope: {p.size} phases against {h.size} held values")
    span_deg = _positive(span_deg, "span_deg")
    sel = np.abs(p - p[-1]) <= span_deg
    x, y = p[sel], h[sel]
    if x.size < 5 or x.max() - x.min() < 2.0:
        raise MeasureError(f"held_slope: {x.size} samples within {span_deg} deg of the end "
                           f"span {x.max() - x.min() if x.size else 0:.3g} deg; need 5 over 2 deg")
    r = np.corrcoef(x, y)[0, 1]
    if not abs(r) >= 0.9:
        raise MeasureError(f"held_slope: held error and phase correlate by {r:.3f} only")
    return float(np.polyfit(x, y, 1)[0])


def settled_from_held(t, phases, held, window, span_deg=20.0):
    """The phase's settled value from the sampler's held error: the held error's lock value
    from an exponential fit of its last `window` seconds, the phase's distance from its
    settled value = (held_end - held_lock) / slope (held_slope). Returns dict end, settled,
    err, held_end, held_lock, slope (V/deg), tau."""
    t = _increasing(_vec(t, "t", 6), "t")
    p = unwrap_deg(phases)
    h = _vec(held, "held", 6)
    if not (t.size == p.size == h.size):
        raise MeasureError(f"settled_from_held: {t.size} times, {p.size} phases, {h.size} held")
    window = _positive(window, "window")
    slope = held_slope(p, h, span_deg)
    sel = t >= t[-1] - window
    if np.count_nonzero(sel) < 6:
        raise MeasureError(f"settled_from_held: {np.count_nonzero(sel)} samples in the last "
                           f"{window:.4g} s, need 6")
    fit = exp_tail(t[sel], h[sel])
    end = float(p[-1])
    settled = end - (float(h[-1]) - fit["y_inf"]) / slope
    return {"end": end, "settled": settled, "err": abs(end - settled), "held_end": float(h[-1]),
            "held_lock": fit["y_inf"], "slope": slope, "tau": fit["tau"]}


def crossing_slope(t, v, t_from, half_width=15e-12):
    """Mean slope (V/s) of v at its rising crossings of zero after t_from: the linear term of
    a cubic fitted to the points within half_width of each crossing (a tap's differential
    voltage: the sampler's gain follows it, second review R3-3). Raises on no crossing
    after t_from or fewer than 5 points beside one."""
    t = _increasing(_vec(t, "t", 2), "t")
    v = _vec(v, "v", 2)
    if t.size != v.size:
        raise MeasureError(f"crossing_slope: {t.size} times against {v.size} values")
    tc = crossings(t, v, 0.0, "rise")
    tc = tc[tc >= float(t_from)]
    if not tc.size:
        raise MeasureError(f"crossing_slope: no rising crossing after {float(t_from):.4g} s")
    slopes = []
    for c in tc:
        sel = np.abs(t - c) <= half_width
        if np.count_nonzero(sel) < 5:
            raise MeasureError(f"crossing_slope: {np.count_nonzero(sel)} points within "
                               f"{half_width:.3g} s of the crossing at {c:.4g} s, need 5")
        x = (t[sel] - c) / half_width
        slopes.append(np.polyfit(x, v[sel], 3)[-2] / half_width)
    return float(np.mean(slopes))
