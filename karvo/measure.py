# ------------------------------------------------------------------------------
# measure.py
# K, compression and PAE from ngspice output
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A figure cannot be measured from the data given."""


# ------------------------------------------------------------------------------
# Reading wrdata files
# ------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(names, path):
    """Group header names into vectors, a repeated name being (real, imaginary)."""
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if width > 2:
            raise MeasureError(f"{path}: header repeats '{name}' {width} times")
        if any(group[0] == name for group in groups):
            raise MeasureError(f"{path}: header holds '{name}' twice, apart")
        groups.append((name, index, width))
        index += width
    return groups


def read_wrdata(path, min_rows=2):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays by vector name, in header order, the first
    being the scale. A name that fills two adjacent columns is complex.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the file
    # was cut, possibly inside a number that would still parse
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline, the file was cut short")

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]

    # header
    header_line, names = lines[0]
    numeric = [name for name in names if _is_number(name)]
    if numeric:
        raise MeasureError(f"{path}: line {header_line} is not a header of vector names "
                           f"('{numeric[0]}' is a number)")
    groups = _columns(names, path)
    width = len(names)

    # rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != width:
            raise MeasureError(f"{path}: line {number} has {len(tokens)} fields, the header "
                               f"has {width} (file cut or garbled)")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise MeasureError(f"{path}: line {number}: '{bad}' is not a number") from None

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasureError(f"{path}: line {lines[row + 1][0]}: {names[column]} is "
                           f"{table[row, column]}")

    scale = table[:, 0]
    steps = np.diff(scale)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: line {lines[row + 1][0]}: scale {names[0]} does not "
                           f"increase ({scale[row - 1]:.9g} then {scale[row]:.9g})")

    data = {}
    for name, column, count in groups:
        if count == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
    return data


def vector(data, name, path="data"):
    """One vector of a read_wrdata dict, or an error naming those present."""
    if name not in data:
        raise MeasureError(f"{path}: no vector '{name}' (has {', '.join(data)})")
    return data[name]


def smatrix(data, ports=(1, 2), path="data"):
    """N x 2 x 2 S-matrices of the two-port on the given ports, from S_i_j vectors."""
    first, second = ports
    if first == second:
        raise MeasureError(f"{path}: a two-port needs two different ports")
    s = np.empty((len(next(iter(data.values()))), 2, 2), dtype=complex)
    for row, i in enumerate(ports):
        for column, j in enumerate(ports):
            s[:, row, column] = vector(data, f"S_{i}_{j}", path)
    return s


# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------

def _as_two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"S-matrices must be N x 2 x 2, not {s.shape}")
    if not np.isfinite(s).all():
        raise MeasureError("S-matrices hold non-finite values")
    return s


def rollet(s):
    """Rollet K and |delta| of N x 2 x 2 S-matrices, as two arrays of N.

    K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|)
    |delta| = |S11 S22 - S12 S21|
    """
    s = _as_two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))
    if np.isnan(k).any():
        raise MeasureError("Rollet K is undefined where S12 S21 = 0 and the numerator is 0")
    return k, delta


def gmax(s):
    """Maximum gain in dB: MAG where K > 1, MSG elsewhere.

    MAG = |S21/S12| (K - sqrt(K^2 - 1)), MSG = |S21/S12|. The two meet at K = 1.
    """
    s = _as_two_port(s)
    k, _ = rollet(s)
    if (s[:, 0, 1] == 0).any() or (s[:, 1, 0] == 0).any():
        raise MeasureError("maximum gain is undefined where S12 or S21 is 0")
    msg = np.abs(s[:, 1, 0] / s[:, 0, 1])

    # K - sqrt(K^2 - 1) is taken as 1 / (K + sqrt(K^2 - 1)) to avoid the
    # cancellation at large K
    clipped = np.clip(k, 1, None)
    gain = np.where(k > 1, msg / (clipped + np.sqrt(clipped ** 2 - 1)), msg)
    return 10 * np.log10(gain)


def mason_u(s):
    """Mason's unilateral gain in dB.

    U = |S21/S12 - 1|^2 / (2 K |S21/S12| - 2 Re(S21/S12)). It is invariant
    under lossless reciprocal embedding, so it bounds what any passive
    feedback or matching can make of the device.
    """
    s = _as_two_port(s)
    k, _ = rollet(s)
    if (s[:, 0, 1] == 0).any():
        raise MeasureError("Mason's U is undefined where S12 is 0")
    ratio = s[:, 1, 0] / s[:, 0, 1]
    denominator = 2 * k * np.abs(ratio) - 2 * ratio.real
    if (denominator <= 0).any():
        raise MeasureError("Mason's U is undefined where the device is active for any load")
    return 10 * np.log10(np.abs(ratio - 1) ** 2 / denominator)


def db(x):
    """20 log10 |x|, refusing zeros and non-finite values."""
    magnitude = np.abs(np.asarray(x))
    if not np.isfinite(magnitude).all():
        raise MeasureError("non-finite value where a magnitude in dB was asked")
    if (magnitude == 0).any():
        raise MeasureError("zero magnitude where a value in dB was asked")
    return 20 * np.log10(magnitude)


# ------------------------------------------------------------------------------
# Band picks
# ------------------------------------------------------------------------------

# Edges within this relative distance of the sweep ends count as covered,
# because a swept frequency can miss its nominal end in the last digit.
EDGE_TOLERANCE = 1e-6


def _covered(freq, values, lo, hi):
    """Check that the sweep reaches from lo to hi, and clamp both to it."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or values.shape != freq.shape:
        raise MeasureError("a sweep needs at least two points and one value at each")
    if not (np.isfinite(freq).all() and (np.diff(freq) > 0).all()):
        raise MeasureError("sweep frequencies must be finite and increasing")
    if not np.isfinite(values).all():
        raise MeasureError("non-finite values in the sweep")
    if lo < freq[0] * (1 - EDGE_TOLERANCE) or hi > freq[-1] * (1 + EDGE_TOLERANCE):
        where = f"{lo:.6g} Hz" if lo == hi else f"band {lo:.6g} to {hi:.6g} Hz"
        raise MeasureError(f"{where} is not covered by the sweep "
                           f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return freq, values, min(max(lo, freq[0]), freq[-1]), max(min(hi, freq[-1]), freq[0])


def band_values(freq, values, lo, hi):
    """Values at the points inside [lo, hi], with both edges interpolated."""
    if not lo < hi:
        raise MeasureError(f"band {lo:.6g} to {hi:.6g} Hz is empty")
    freq, values, lo, hi = _covered(freq, values, lo, hi)
    inside = (freq > lo) & (freq < hi)
    edges = np.interp([lo, hi], freq, values)
    return np.concatenate([edges[:1], values[inside], edges[1:]])


def band_min(freq, values, lo, hi):
    return float(band_values(freq, values, lo, hi).min())


def band_max(freq, values, lo, hi):
    return float(band_values(freq, values, lo, hi).max())


def value_at(freq, values, f):
    """Linear interpolation at one frequency, which must lie in the sweep."""
    freq, values, f, _ = _covered(freq, values, f, f)
    return float(np.interp(f, freq, values))


# ------------------------------------------------------------------------------
# S-parameter bench figures
# ------------------------------------------------------------------------------

BAND = (165e9, 175e9)
WIDE = (1e9, 300e9)
SPOTS = (160e9, 165e9, 170e9, 175e9, 180e9)


def sp_figures(freq, s, band=BAND, wide=WIDE, spots=SPOTS):
    """Band and stability figures of the amplifier, port 1 in, port 2 out."""
    s = _as_two_port(s)
    s21_db = db(s[:, 1, 0])
    s11_db = db(s[:, 0, 0])
    k, delta = rollet(s)
    if np.isinf(k).any():
        raise MeasureError("Rollet K is infinite where S12 S21 = 0")

    figures = {
        "s21_min_db": band_min(freq, s21_db, *band),
        "s11_max_db": band_max(freq, s11_db, *band),
        "k_min": band_min(freq, k, *wide),
        "delta_max": band_max(freq, delta, *wide),
    }
    for spot in spots:
        figures[f"s21_{spot / 1e9:.0f}_db"] = value_at(freq, s21_db, spot)
    return figures


def stability_figures(freq, s, wide=WIDE, f0=170e9):
    """Least K and greatest |delta| over the wide band, and Gmax at f0, of one two-port."""
    s = _as_two_port(s)
    k, delta = rollet(s)
    if np.isinf(k).any():
        raise MeasureError("Rollet K is infinite where S12 S21 = 0")
    return {
        "k_min": band_min(freq, k, *wide),
        "delta_max": band_max(freq, delta, *wide),
        f"gmax_{f0 / 1e9:.0f}_db": value_at(freq, gmax(s), f0),
    }


def lm_figures(freq, s_lm, s_tied, f0=170e9):
    """Gain of the output stage with L_m against the same stage with its middle node tied."""
    figures = {
        "s21_lm_db": value_at(freq, db(_as_two_port(s_lm)[:, 1, 0]), f0),
        "s21_tied_db": value_at(freq, db(_as_two_port(s_tied)[:, 1, 0]), f0),
    }
    figures["gain_step_db"] = figures["s21_lm_db"] - figures["s21_tied_db"]
    figures["gmax_lm_db"] = value_at(freq, gmax(s_lm), f0)
    figures["gmax_tied_db"] = value_at(freq, gmax(s_tied), f0)
    figures["gmax_step_db"] = figures["gmax_lm_db"] - figures["gmax_tied_db"]
    return figures


def available_gain(freq, s, f0=170e9):
    """Maximum gain of one two-port at f0, with Rollet K and Mason's U beside it.

    gmax_db is the MAG where K > 1. Where K < 1 no MAG exists and gmax_db is
    the MSG, which K then flags.
    """
    s = _as_two_port(s)
    k, _ = rollet(s)
    return {
        "gmax_db": value_at(freq, gmax(s), f0),
        "k": value_at(freq, k, f0),
        "u_db": value_at(freq, mason_u(s), f0),
    }


def stage_figures(freq, s_lm, s_tied, f0=170e9):
    """Maximum gain of the output stage at its own terminals, with L_m and tied."""
    figures = {}
    for name, s in (("lm", s_lm), ("tied", s_tied)):
        gain = available_gain(freq, s, f0)
        figures[f"gmax_{name}_db"] = gain["gmax_db"]
        figures[f"k_{name}"] = gain["k"]
        figures[f"u_{name}_db"] = gain["u_db"]
    figures["gmax_step_db"] = figures["gmax_lm_db"] - figures["gmax_tied_db"]
    figures["u_step_db"] = figures["u_lm_db"] - figures["u_tied_db"]
    return figures


def peak(x, y):
    """Abscissa and value of the greatest y, at the vertex of the parabola through
    the greatest sample and its two neighbours."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or len(x) < 3 or y.shape != x.shape:
        raise MeasureError("a peak needs at least three points and one value at each")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise MeasureError("non-finite values where a peak was asked")
    if (np.diff(x) <= 0).any():
        raise MeasureError("the swept values must increase")

    top = int(np.argmax(y))
    if top in (0, len(x) - 1):
        raise MeasureError(f"the greatest value lies at the end of the sweep ({x[top]:.6g}), "
                           f"so the peak is not bracketed")
    a, b, c = np.polyfit(x[top - 1:top + 2], y[top - 1:top + 2], 2)
    return float(-b / (2 * a)), float(c - b ** 2 / (4 * a))


# ------------------------------------------------------------------------------
# Decay after a kick
# ------------------------------------------------------------------------------

# Below this the kick is taken as missing, not as well damped.
KICK_FLOOR = 1e-6


def kick_decay(time, values, kick, settle=1e-9, window=1.2e-9, lead=5e-12):
    """Decay in dB of the response to a kick at time kick: its peak within settle
    over its peak from settle to window after the kick.

    The response is measured from the value lead before the kick.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or len(time) < 2 or values.shape != time.shape:
        raise MeasureError("a transient needs at least two points and one value at each")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("transient holds non-finite values")
    if (np.diff(time) <= 0).any():
        raise MeasureError("transient time does not increase")
    if not lead > 0:
        raise MeasureError(f"lead must be positive, not {lead:.6g} s")
    if not 0 < settle < window:
        raise MeasureError(f"settle {settle:.6g} s must lie between 0 and the window "
                           f"{window:.6g} s")
    if kick - lead < time[0]:
        raise MeasureError(f"kick at {kick:.6g} s leaves no record before it")
    if time[-1] < kick + window:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the window of the kick "
                           f"at {kick:.6g} s closes (truncated run)")

    response = np.abs(values - np.interp(kick - lead, time, values))
    early = (time >= kick) & (time < kick + settle)
    late = (time >= kick + settle) & (time < kick + window)
    if not (early.any() and late.any()):
        raise MeasureError(f"no time points around the kick at {kick:.6g} s")
    first = response[early].max()
    if first < KICK_FLOOR:
        raise MeasureError(f"response to the kick at {kick:.6g} s peaks at {first:.3g}, "
                           f"the kick is missing")
    last = response[late].max()
    if last == 0:
        raise MeasureError(f"response to the kick at {kick:.6g} s is exactly zero after "
                           f"{settle:.6g} s, the record is suspect")
    return float(20 * np.log10(first / last))


# ------------------------------------------------------------------------------
# Compression and PAE from a ramped-drive transient
# ------------------------------------------------------------------------------

@dataclass
class Compression:
    op1db_dbm: float
    psat_dbm: float
    pae_peak_pct: float
    gain_ss_db: float
    ip1db_dbm: float
    time: np.ndarray      # window centres, s
    pav: np.ndarray       # available input power, W
    pout: np.ndarray      # output power, W
    pdc: np.ndarray       # mean supply power, W
    gain_db: np.ndarray   # transducer gain, dB
    pae: np.ndarray       # power-added efficiency, fraction

    def figures(self):
        return {
            "op1db_dbm": self.op1db_dbm,
            "psat_dbm": self.psat_dbm,
            "pae_peak_pct": self.pae_peak_pct,
            "gain_ss_db": self.gain_ss_db,
            "ip1db_dbm": self.ip1db_dbm,
        }


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def _integral(time, values, at):
    """Trapezoidal integral of a piecewise-linear signal from time[0] to each point of at."""
    steps = np.diff(time)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)])
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    dt = at - time[index]
    slope = (values[index + 1] - values[index]) / steps[index]
    return cumulative[index] + values[index] * dt + 0.5 * slope * dt ** 2


def windows(start, stop, f0, periods, needed):
    """Starts of the windows of a whole number of periods of f0 from start to stop,
    and their span."""
    span = periods * (1 / f0)
    count = int(math.floor((stop - start) / span + 1e-9))
    if count < needed:
        raise MeasureError(f"{count} windows of {periods} periods fit from {start:.6g} "
                           f"to {stop:.6g} s, at least {needed} are needed")
    return start + span * np.arange(count), span


def fundamental(time, values, begins, f0, periods, samples):
    """Complex peak phasor at f0 in each window, by a one-bin DFT.

    Linear interpolation is kept on purpose, because a spline rings on the
    nearly coincident time points that ngspice leaves at breakpoints.
    """
    points = samples * periods
    grid = begins[:, np.newaxis] + np.arange(points) * ((1 / f0) / samples)
    kernel = np.exp(-2j * np.pi * periods * np.arange(points) / points) * (2 / points)
    return np.interp(grid, time, values) @ kernel


def window_mean(time, values, begins, span):
    """Mean of a piecewise-linear signal over each window."""
    return (_integral(time, values, begins + span) - _integral(time, values, begins)) / span


def transient(**signals):
    """The arrays of one transient as floats, time first: equal lengths, finite, time rising."""
    names = list(signals)
    arrays = [np.asarray(signals[name], dtype=float) for name in names]
    if any(x.ndim != 1 for x in arrays) or len({len(x) for x in arrays}) != 1:
        raise MeasureError(f"{', '.join(names[:-1])} and {names[-1]} differ in length")
    if len(arrays[0]) < 2:
        raise MeasureError(f"transient has {len(arrays[0])} points")
    for name, x in zip(names, arrays):
        if not np.isfinite(x).all():
            raise MeasureError(f"transient {name} holds non-finite values")
    if (np.diff(arrays[0]) <= 0).any():
        raise MeasureError("transient time does not increase")
    return arrays


def first_drop(gain_db, target, *curves):
    """Each curve where gain_db first falls to target, interpolated between its points."""
    gain_db = np.asarray(gain_db, dtype=float)
    compressed = np.nonzero(gain_db <= target)[0]
    if len(compressed) == 0:
        raise MeasureError(f"gain never falls 1 dB below {target + 1:.3f} dB")
    last = int(compressed[0])
    if last == 0:
        raise MeasureError("gain is already 1 dB down at the first point")
    fraction = (gain_db[last - 1] - target) / (gain_db[last - 1] - gain_db[last])
    return [float(curve[last - 1] + fraction * (curve[last] - curve[last - 1]))
            for curve in curves]


def compression(time, vs, vout, psup, stop, start=None, f0=170e9, rs=50.0, rl=100.0,
                periods=4, small=3, min_windows=8, flat_db=0.5, samples=64):
    """OP1dB, Psat, peak PAE and small-signal gain from one ramped-drive transient.

    vs is the open-circuit EMF of the source (rs), vout the voltage across the
    load (rl) and psup the instantaneous supply power. The record from start to
    stop is cut into windows of a whole number of periods of f0. Without a
    start, the windows begin where vs first leaves zero.
    """
    # inputs
    time, vs, vout, psup = transient(time=time, vs=vs, vout=vout, psup=psup)
    for name, x in (("stop", stop), ("f0", f0), ("rs", rs), ("rl", rl)):
        if not (math.isfinite(x) and x > 0):
            raise MeasureError(f"{name} must be a positive number, not {x}")
    if periods < 1 or small < 1 or samples < 8:
        raise MeasureError("periods, small and samples are too few")

    period = 1 / f0
    if time[-1] < stop - 1e-3 * period:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the stop time "
                           f"{stop:.6g} s (truncated run)")

    if start is None:
        moving = np.nonzero(np.abs(vs) > 0)[0]
        if len(moving) == 0:
            raise MeasureError("vs is zero throughout, there is no drive")
        start = time[moving[0]]
    if not (math.isfinite(start) and time[0] <= start < stop):
        raise MeasureError(f"start {start:.6g} s lies outside the record "
                           f"({time[0]:.6g} to {stop:.6g} s)")

    # windows
    begins, span = windows(start, stop, f0, periods, max(min_windows, small + 2))
    vs_phasor = fundamental(time, vs, begins, f0, periods, samples)
    vout_phasor = fundamental(time, vout, begins, f0, periods, samples)

    # powers
    pav = np.abs(vs_phasor) ** 2 / (8 * rs)
    pout = np.abs(vout_phasor) ** 2 / (2 * rl)
    pdc = window_mean(time, psup, begins, span)
    centres = begins + span / 2

    quiet = np.nonzero(pav <= 0)[0]
    if len(quiet):
        raise MeasureError(f"no drive in the window at {centres[quiet[0]]:.6g} s, "
                           f"start lies in the quiet part")
    dead = np.nonzero(pout <= 0)[0]
    if len(dead):
        raise MeasureError(f"no output in the window at {centres[dead[0]]:.6g} s")
    unpowered = np.nonzero(pdc <= 0)[0]
    if len(unpowered):
        raise MeasureError(f"mean supply power is {pdc[unpowered[0]]:.4g} W in the window "
                           f"at {centres[unpowered[0]]:.6g} s, it must be positive")

    gain_db = 10 * np.log10(pout / pav)
    pae = (pout - pav) / pdc

    # small-signal gain
    lowest = np.argsort(pav, kind="stable")[:small]
    gain_ss_db = float(10 * np.log10(np.mean(pout[lowest] / pav[lowest])))
    spread = float(np.ptp(gain_db[lowest]))
    if spread > flat_db:
        raise MeasureError(f"gain varies by {spread:.3g} dB over the {small} lowest-drive "
                           f"windows, so the small-signal gain is unsettled (move start)")

    # first 1 dB drop
    pout_dbm, pav_dbm = dbm(pout), dbm(pav)
    try:
        op1db, ip1db = first_drop(gain_db, gain_ss_db - 1, pout_dbm, pav_dbm)
    except MeasureError as error:
        raise MeasureError(f"{error} (least {gain_db.min():.3f} dB), OP1dB undecided, "
                           f"drive harder") from None

    result = Compression(
        op1db_dbm=float(op1db),
        psat_dbm=float(pout_dbm.max()),
        pae_peak_pct=float(100 * pae.max()),
        gain_ss_db=gain_ss_db,
        ip1db_dbm=float(ip1db),
        time=centres, pav=pav, pout=pout, pdc=pdc, gain_db=gain_db, pae=pae,
    )
    for name, value in result.figures().items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return result


# ------------------------------------------------------------------------------
# Middle-node inductance
# ------------------------------------------------------------------------------

LM_RANGE = (10e-12, 80e-12)


def read_figures(path, names):
    """The last value of each 'name = number' line of a log, for the names asked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in names:
            if not _is_number(match[2]):
                raise MeasureError(f"{path}: '{line.strip()}' is not a number")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{path}: {', '.join(bad)} is not finite")
    return {name: found[name] for name in names}


def lm_from_caps(cm1, cm2, f=170e9):
    """Middle-node inductance L_m = (Cm1 + Cm2) / (w^2 Cm1 Cm2), in H.

    Cm1 is the common-base emitter side to AC ground, Cm2 the common-emitter
    collector side.
    """
    for name, value in (("Cm1", cm1), ("Cm2", cm2), ("f", f)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value}")
    omega = 2 * math.pi * f
    lm = (cm1 + cm2) / (omega ** 2 * cm1 * cm2)
    lo, hi = LM_RANGE
    if not lo <= lm <= hi:
        raise MeasureError(f"L_m = {lm * 1e12:.2f} pH lies outside {lo * 1e12:.0f} to "
                           f"{hi * 1e12:.0f} pH")
    return lm


# ------------------------------------------------------------------------------
# Rapp AM-AM curve
# ------------------------------------------------------------------------------

def _check_rapp(gain, a_sat, p):
    for name, value in (("gain", gain), ("a_sat", a_sat), ("p", p)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"Rapp {name} must be positive, not {value}")


def rapp(a_in, gain, a_sat, p):
    """Rapp AM-AM: a_out = g a_in / (1 + (g a_in / a_sat)^(2p))^(1/(2p))."""
    _check_rapp(gain, a_sat, p)
    linear = gain * np.asarray(a_in, dtype=float)
    return linear / (1 + np.abs(linear / a_sat) ** (2 * p)) ** (1 / (2 * p))


def rapp_p1db(gain, a_sat, p):
    """Output amplitude at the 1 dB compression point of rapp().

    a_out = a_sat (10^(p/10) - 1)^(1/(2p)) 10^(-1/20). The input amplitude
    there is a_out / (g 10^(-1/20)).
    """
    _check_rapp(gain, a_sat, p)
    return a_sat * (10 ** (p / 10) - 1) ** (1 / (2 * p)) * 10 ** (-1 / 20)
