# ------------------------------------------------------------------------------
# model.py
# Complex-envelope model of the two-stage amplifier
# ------------------------------------------------------------------------------

"""Amplitudes are complex peak phasors at the carrier, in volts.

a_inc is the incident wave at rfin, half the source EMF, so Pav = |a_inc|^2 /
(2 * 50). vmid is the differential voltage at the output stage's bases (cinp
minus cinn) and vout that across the 100 ohm load, so Pout = |vout|^2 / (2 * 100).
"""

import json
import math
import numbers
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

from karvo.measure import (EDGE_TOLERANCE, MeasureError, dbm, first_drop, fundamental,
                           rapp_p1db, read_wrdata, smatrix, transient, vector, window_mean,
                           windows)

RS          = 50.0      # source, ohm
RL          = 100.0     # differential load, ohm
Z0_INTERNAL = 50.0      # reference of every port between blocks, ohm

SMALL       = 3         # lowest-drive windows that set the small-signal values
FLAT        = 0.5       # greatest gain spread over those windows, dB
MIN_WINDOWS = 8
P_RANGE     = (0.3, 20.0)
RMS_LIMIT   = 0.5       # AM-AM residual, dB rms

SWEEP_STEP  = 0.01      # dB
SWEEP_BELOW = 40.0      # dB under the first stage's own 1 dB point
SWEEP_ABOVE = 6.0       # dB over the driver's own 1 dB point
TONE_POINTS = 128       # envelope samples a period of the two-tone envelope


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _compressed(u, p):
    """Rapp factor 1 / (1 + u^(2p))^(1/(2p)), kept finite for any u >= 0."""
    with np.errstate(divide="ignore"):
        log_u = np.log(u)
    return np.exp(-np.logaddexp(0.0, 2 * p * log_u) / (2 * p))


# ------------------------------------------------------------------------------
# One active stage
# ------------------------------------------------------------------------------

@dataclass
class Stage:
    gain: float        # V/V
    a_sat: float       # V peak
    p: float
    pm_alpha: float    # rad
    pm_beta: float
    i_q: float         # A
    i_2: float         # A
    i_4: float         # A
    u_max: float
    rms_db: float
    rms_deg: float
    rms_ma: float

    def __post_init__(self):
        for field in fields(self):
            setattr(self, field.name, _number(f"stage {field.name}", getattr(self, field.name)))
        for name in ("gain", "a_sat", "p", "u_max"):
            if not getattr(self, name) > 0:
                raise MeasureError(f"stage {name} must be positive, not {getattr(self, name)}")
        if self.pm_beta < 0:
            raise MeasureError(f"stage pm_beta must not be negative, not {self.pm_beta}")

    def phase(self, u):
        u2 = np.asarray(u, dtype=float) ** 2
        return self.pm_alpha * u2 / (1 + self.pm_beta * u2)

    def output(self, y):
        y = np.asarray(y, dtype=complex)
        u = np.abs(y) / self.a_sat
        return y * _compressed(u, self.p) * np.exp(1j * self.phase(u))

    def current(self, y):
        u = np.minimum(np.abs(np.asarray(y, dtype=complex)) / self.a_sat, self.u_max)
        return self.i_q + self.i_2 * u ** 2 + self.i_4 * u ** 4

    def as_dict(self):
        return asdict(self)


# ------------------------------------------------------------------------------
# Stage fit from a ramped-drive transient
# ------------------------------------------------------------------------------

def _rapp_db(a_in, log_gain, log_sat, p):
    """Rapp output amplitude in dB, from the logarithms of g and a_sat."""
    linear = log_gain + np.log(a_in)
    return (20 / math.log(10)) * (linear - np.logaddexp(0.0, 2 * p * (linear - log_sat)) / (2 * p))


def fit_stage(time, v_in, v_out, i_sup, f0, start, stop, periods=4, samples=64):
    """Rapp AM-AM, AM-PM and supply current of one stage from one ramped-drive transient."""
    # inputs
    time, v_in, v_out, i_sup = transient(time=time, v_in=v_in, v_out=v_out, i_sup=i_sup)
    f0, start, stop = _number("f0", f0), _number("start", start), _number("stop", stop)
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, not {f0}")
    if time[-1] < stop - 1e-3 / f0:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the stop time "
                           f"{stop:.6g} s (truncated run)")
    if not time[0] <= start < stop:
        raise MeasureError(f"start {start:.6g} s lies outside the record "
                           f"({time[0]:.6g} to {stop:.6g} s)")

    # windows
    begins, span = windows(start, stop, f0, periods, MIN_WINDOWS)
    phasor_in = fundamental(time, v_in, begins, f0, periods, samples)
    phasor_out = fundamental(time, v_out, begins, f0, periods, samples)
    current = window_mean(time, i_sup, begins, span)
    a_in, a_out = np.abs(phasor_in), np.abs(phasor_out)
    for name, values in (("drive", a_in), ("output", a_out), ("supply current", current)):
        bad = np.nonzero(values <= 0)[0]
        if len(bad):
            raise MeasureError(f"no {name} in the window at {begins[bad[0]]:.6g} s")

    # drive order
    # Windows are sorted by drive, so a falling ramp reads as a rising one.
    order = np.argsort(a_in, kind="stable")
    a_in, a_out, current = a_in[order], a_out[order], current[order]
    ratio = phasor_out[order] / phasor_in[order]

    # small-signal gain
    gain_small = float(np.mean(np.abs(ratio[:SMALL])))
    drop = 20 * np.log10(gain_small / np.abs(ratio))
    spread = float(np.ptp(drop[:SMALL]))
    if spread > FLAT:
        raise MeasureError(f"gain varies by {spread:.3g} dB over the {SMALL} lowest-drive "
                           f"windows, so the small-signal gain is unsettled (move start)")

    # compression reached
    if drop.max() < 1:
        raise MeasureError(f"gain falls at most {drop.max():.3f} dB below its small-signal "
                           f"value, the Rapp fit is undecided, drive harder")

    # AM-AM
    measured_db = 20 * np.log10(a_out)
    fit = least_squares(lambda x: _rapp_db(a_in, *x) - measured_db,
                        [math.log(gain_small), math.log(a_out.max()), 2.0],
                        bounds=([-np.inf, -np.inf, P_RANGE[0]], [np.inf, np.inf, P_RANGE[1]]))
    if not fit.success or not np.isfinite(fit.x).all():
        raise MeasureError(f"Rapp fit did not converge ({fit.message})")
    gain, a_sat, p = math.exp(fit.x[0]), math.exp(fit.x[1]), float(fit.x[2])
    rms_db = float(np.sqrt(np.mean(fit.fun ** 2)))
    if rms_db > RMS_LIMIT:
        raise MeasureError(f"Rapp fit leaves {rms_db:.3f} dB rms, more than {RMS_LIMIT} dB")
    u = gain * a_in / a_sat

    # AM-PM
    reference = np.mean(ratio[:SMALL] / np.abs(ratio[:SMALL]))
    phase = np.unwrap(np.angle(ratio * np.conj(reference)))
    u2 = u ** 2
    start_alpha = float(np.dot(u2 / (1 + u2), phase) / np.dot(u2 / (1 + u2), u2 / (1 + u2)))
    bend = least_squares(lambda x: x[0] * u2 / (1 + x[1] * u2) - phase, [start_alpha, 1.0],
                         bounds=([-np.inf, 0.0], [np.inf, np.inf]))
    if not bend.success or not np.isfinite(bend.x).all():
        raise MeasureError(f"AM-PM fit did not converge ({bend.message})")
    rms_deg = float(np.degrees(np.sqrt(np.mean(bend.fun ** 2))))

    # supply current
    basis = np.column_stack([np.ones_like(u), u2, u2 ** 2])
    terms, *_ = np.linalg.lstsq(basis, current, rcond=None)
    rms_ma = float(1e3 * np.sqrt(np.mean((basis @ terms - current) ** 2)))

    return Stage(gain=gain, a_sat=a_sat, p=p, pm_alpha=float(bend.x[0]), pm_beta=float(bend.x[1]),
                 i_q=float(terms[0]), i_2=float(terms[1]), i_4=float(terms[2]),
                 u_max=float(u.max()), rms_db=rms_db, rms_deg=rms_deg, rms_ma=rms_ma)


# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

def network(data, ports, z0, name):
    """Two-port skrf network of the given ports of a read_wrdata dict."""
    freq = np.asarray(vector(data, "frequency", name)).real
    s = smatrix(data, ports, name)
    if len(freq) < 2 or not (np.isfinite(freq).all() and (np.diff(freq) > 0).all()):
        raise MeasureError(f"{name}: frequencies must be finite, increasing and at least two")
    if not np.isfinite(s).all():
        raise MeasureError(f"{name}: S-parameters hold non-finite values")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s,
                        z0=[_number(f"{name} z0", z) for z in z0], name=name)


def _port_impedance(name, block, port):
    z0 = block.z0[:, port]
    if np.any(z0.imag != 0) or np.ptp(z0.real) > 0:
        raise MeasureError(f"{name}: port {port + 1} reference must be real and "
                           f"constant in frequency")
    return float(z0[0].real)


def _interpolate(freq, values, f):
    f = np.asarray(f, dtype=float)
    if not np.isfinite(f).all():
        raise MeasureError("frequency is not finite")
    if (f < freq[0] * (1 - EDGE_TOLERANCE)).any() or (f > freq[-1] * (1 + EDGE_TOLERANCE)).any():
        raise MeasureError(f"{f.min():.6g} to {f.max():.6g} Hz is not covered by the networks "
                           f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return np.interp(f, freq, values.real) + 1j * np.interp(f, freq, values.imag)


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

class Model:
    BLOCKS = ("balun", "driver", "interstage", "core", "outmatch")

    def __init__(self, balun, driver, interstage, core, outmatch, driver_stage, output_stage,
                 i_bias, vdd, f0=170e9, stage_gain=False):
        blocks = dict(zip(self.BLOCKS, (balun, driver, interstage, core, outmatch)))
        for name, block in blocks.items():
            if not isinstance(block, skrf.Network) or block.nports != 2:
                raise MeasureError(f"{name} must be a two-port network")
        freq = balun.f
        for name, block in blocks.items():
            if block.f.shape != freq.shape or not np.allclose(block.f, freq, rtol=1e-9, atol=0):
                raise MeasureError(f"{name} is not on the balun's frequency grid")
            if not np.isfinite(block.s).all():
                raise MeasureError(f"{name}: S-parameters hold non-finite values")
        for name, stage in (("driver_stage", driver_stage), ("output_stage", output_stage)):
            if not isinstance(stage, Stage):
                raise MeasureError(f"{name} must be a Stage")

        # reference impedances
        if _port_impedance("balun", balun, 0) != RS:
            raise MeasureError(f"balun port 1 must be referred to {RS:g} ohm")
        if _port_impedance("outmatch", outmatch, 1) != RL:
            raise MeasureError(f"outmatch port 2 must be referred to {RL:g} ohm")
        inner = [_port_impedance("balun", balun, 1), _port_impedance("outmatch", outmatch, 0)]
        for name in ("driver", "interstage", "core"):
            inner += [_port_impedance(name, blocks[name], port) for port in (0, 1)]
        if not inner[0] > 0 or any(z != inner[0] for z in inner):
            raise MeasureError(f"ports between blocks differ in reference "
                               f"({sorted(set(inner))} ohm)")

        self.balun, self.driver, self.interstage, self.core, self.outmatch = blocks.values()
        self.driver_stage, self.output_stage = driver_stage, output_stage
        self.i_bias = _number("i_bias", i_bias)
        self.vdd = _number("vdd", vdd)
        self.f0 = _number("f0", f0)
        if not self.vdd > 0:
            raise MeasureError(f"vdd must be positive, not {self.vdd}")
        self.z0m = inner[0]
        self.freq = freq

        # small-signal transfers on the grid
        self.chain = balun ** driver ** interstage ** core ** outmatch
        front = balun ** driver ** interstage
        back = core ** outmatch
        gamma = back.s[:, 0, 0]
        self._h1 = (math.sqrt(self.z0m / RS) * front.s[:, 1, 0] * (1 + gamma)
                    / (1 - front.s[:, 1, 1] * gamma))
        h12 = math.sqrt(RL / RS) * self.chain.s[:, 1, 0]
        if (self._h1 == 0).any():
            raise MeasureError("vmid / a_inc is zero on the grid")
        self._h2 = h12 / self._h1

        # carrier level from the stages' own transients
        # The .sp analysis and a transient of the same stage differ by up to
        # 0.4 dB at 170 GHz, and OP1dB is compared with a transient, so with
        # stage_gain the networks give only the shape against frequency.
        self.stage_gain = bool(stage_gain)
        if self.stage_gain:
            h1, h2 = self.gains(self.f0)
            self._h1 = self._h1 * driver_stage.gain / abs(h1)
            self._h2 = self._h2 * output_stage.gain / abs(h2)
        self.gains(self.f0)

    # fitted from block simulations
    @classmethod
    def fit(cls, passives, driver_sp, output_sp, driver_stage, output_stage, i_bias, vdd,
            f0=170e9, stage_gain=True):
        balun = network(passives, (1, 2), (RS, RS), "balun")
        interstage = network(passives, (3, 4), (Z0_INTERNAL, Z0_INTERNAL), "interstage")
        outmatch = network(passives, (5, 6), (Z0_INTERNAL, RL), "outmatch")
        front = network(driver_sp, (1, 2), (RS, Z0_INTERNAL), "driver_sp")
        back = network(output_sp, (1, 2), (Z0_INTERNAL, RL), "output_sp")
        for other in (front, back):
            if other.f.shape != balun.f.shape or not np.allclose(other.f, balun.f, rtol=1e-9,
                                                                  atol=0):
                raise MeasureError(f"{other.name} is not on the passives' frequency grid")

        driver = balun.inv ** front ** interstage.inv
        core = interstage.inv ** back ** outmatch.inv
        return cls(balun, driver, interstage, core, outmatch, driver_stage, output_stage,
                   i_bias, vdd, f0, stage_gain)

    def as_dict(self):
        return {
            "driver_stage": self.driver_stage.as_dict(),
            "output_stage": self.output_stage.as_dict(),
            "i_bias": self.i_bias,
            "vdd": self.vdd,
            "f0": self.f0,
            "stage_gain": self.stage_gain,
        }

    @classmethod
    def from_run(cls, folder):
        folder = Path(folder)
        path = folder / "model.json"
        try:
            record = json.loads(path.read_text())
        except FileNotFoundError:
            raise MeasureError(f"{path}: no such file") from None
        except (OSError, UnicodeDecodeError, ValueError) as error:
            raise MeasureError(f"{path}: cannot read ({error})") from None
        if not isinstance(record, dict):
            raise MeasureError(f"{path}: not a JSON object")
        missing = [key for key in ("driver_stage", "output_stage", "i_bias", "vdd", "f0",
                                   "stage_gain") if key not in record]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)}")
        if not isinstance(record["stage_gain"], bool):
            raise MeasureError(f"{path}: stage_gain is not true or false")
        stages = []
        for key in ("driver_stage", "output_stage"):
            if not isinstance(record[key], dict):
                raise MeasureError(f"{path}: {key} is not a JSON object")
            try:
                stages.append(Stage(**record[key]))
            except TypeError as error:
                raise MeasureError(f"{path}: {key}: {error}") from None

        return cls.fit(read_wrdata(folder / "passives.txt"),
                       read_wrdata(folder / "driver_sp.txt"),
                       read_wrdata(folder / "output_sp.txt"),
                       *stages, record["i_bias"], record["vdd"], record["f0"],
                       record["stage_gain"])

    # small signal

    def gains(self, f=None):
        """(h1, h2) at f: h1 = vmid / a_inc, h2 = vout / vmid."""
        f = self.f0 if f is None else f
        h1 = _interpolate(self.freq, self._h1, f)
        h2 = _interpolate(self.freq, self._h2, f)
        if np.ndim(h1) == 0:
            return complex(h1), complex(h2)
        return h1, h2

    def gain_db(self, f=None):
        h1, h2 = self.gains(f)
        return 10 * np.log10(np.abs(h1 * h2) ** 2 / 2)

    # single tone

    def respond(self, a_inc, f=None):
        """(vmid, vout, i_sup) for an incident wave a_inc at f."""
        h1, h2 = self.gains(f)
        first = h1 * np.asarray(a_inc, dtype=complex)
        vmid = self.driver_stage.output(first)
        second = h2 * vmid
        vout = self.output_stage.output(second)
        i_sup = self.driver_stage.current(first) + self.output_stage.current(second) - self.i_bias
        return vmid, vout, i_sup

    def sweep(self, pav_dbm, f=None):
        pav_dbm = np.atleast_1d(np.asarray(pav_dbm, dtype=float))
        if pav_dbm.ndim != 1 or not np.isfinite(pav_dbm).all():
            raise MeasureError("available powers must be a finite list in dBm")
        pav = 1e-3 * 10 ** (pav_dbm / 10)
        a_inc = np.sqrt(2 * RS * pav)
        h1, h2 = self.gains(f)
        _, vout, i_sup = self.respond(a_inc, f)
        if (i_sup <= 0).any():
            raise MeasureError(f"supply current falls to {1e3 * i_sup.min():.4g} mA")
        pout = np.abs(vout) ** 2 / (2 * RL)
        if (pout <= 0).any():
            raise MeasureError("no output power")
        return {
            "pav_dbm": pav_dbm,
            "pout_dbm": dbm(pout),
            "gain_db": 10 * np.log10(pout / pav),
            "phase_deg": np.degrees(np.unwrap(np.angle(vout / (a_inc * h1 * h2)))),
            "isup_ma": 1e3 * i_sup,
            "pae_pct": 100 * (pout - pav) / (self.vdd * i_sup),
        }

    def op1db_dbm(self, f=None):
        """Output power at 1 dB below the small-signal gain."""
        h1, h2 = self.gains(f)

        # sweep span from each stage's own 1 dB point
        # The whole amplifier is at least as compressed as its driver alone,
        # so the sweep ends a little past the driver's own 1 dB point.
        own = [rapp_p1db(1.0, stage.a_sat, stage.p) * 10 ** (1 / 20) / abs(h)
               for stage, h in ((self.driver_stage, h1), (self.output_stage, h1 * h2))]
        low = float(dbm(min(own) ** 2 / (2 * RS))) - SWEEP_BELOW
        high = float(dbm(own[0] ** 2 / (2 * RS))) + SWEEP_ABOVE
        result = self.sweep(np.arange(low, high + SWEEP_STEP, SWEEP_STEP), f)

        # first 1 dB drop
        try:
            op1db, = first_drop(result["gain_db"], float(self.gain_db(f)) - 1,
                                result["pout_dbm"])
        except MeasureError as error:
            raise MeasureError(f"{error}, sweep from {low:.2f} to {high:.2f} dBm available, "
                               f"OP1dB undecided") from None
        return op1db

    def quiescent_ma(self):
        return float(1e3 * self.respond(0.0)[2])

    # two tones

    def two_tone_products(self, pav_dbm, spacing, f=None):
        """Output power in dBm of each tone and each third-order product."""
        f = self.f0 if f is None else _number("f", f)
        spacing = _number("spacing", spacing)
        pav_dbm = _number("pav_dbm", pav_dbm)
        if not 0 < spacing < f:
            raise MeasureError(f"tone spacing {spacing:.6g} Hz must be positive and below f")

        # One envelope period is 2 / spacing, so bin k lies at f + k spacing / 2
        # and the tones sit in bins -1 and 1.
        bins = np.fft.fftfreq(TONE_POINTS, 1 / TONE_POINTS)
        h1, h2 = self.gains(f + bins * spacing / 2)
        amplitude = math.sqrt(2 * RS * 1e-3 * 10 ** (pav_dbm / 10))
        tones = np.zeros(TONE_POINTS, dtype=complex)
        tones[[1, -1]] = amplitude

        # stages
        vmid = self.driver_stage.output(np.fft.ifft(tones * h1) * TONE_POINTS)
        vout = self.output_stage.output(np.fft.ifft(np.fft.fft(vmid) * h2))
        spectrum = np.fft.fft(vout) / TONE_POINTS

        power = np.abs(spectrum) ** 2 / (2 * RL)
        products = {"tone_lower": power[-1], "tone_upper": power[1],
                    "im3_lower": power[-3], "im3_upper": power[3]}
        for name, value in products.items():
            if not value > 0:
                raise MeasureError(f"{name} has no power at {pav_dbm:.2f} dBm a tone")
        return {name: float(dbm(value)) for name, value in products.items()}

    def two_tone(self, pav_dbm, spacing, f=None):
        """(tone, IM3) in dBm at the output, the weaker tone and the stronger product."""
        products = self.two_tone_products(pav_dbm, spacing, f)
        return (min(products["tone_lower"], products["tone_upper"]),
                max(products["im3_lower"], products["im3_upper"]))
