# ------------------------------------------------------------------------------
# em_fit.py
# Lumped coil and transformer fits to EM results
# ------------------------------------------------------------------------------

import argparse
import datetime
import json
import math
import re
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

F0                = 170e9
BAND              = (140e9, 200e9)
WIDE              = (10e9, 300e9)
BAND_BOUND        = 0.05
WIDE_BOUND        = 0.15
BAND_WEIGHT       = 4.0
PASSIVE_SPAN      = (1e9, 300e9)
PASSIVE_POINTS    = 300
Z0                = 50.0
MIN_POINTS        = 8
MIN_BAND_POINTS   = 3
SCOUT_EVALUATIONS = 300
MAX_EVALUATIONS   = 4000
TOLERANCE         = 1e-10

# a lossless network gives singular values of 1 within rounding, which must
# not read as gain
PASSIVE_TOLERANCE = 1e-9

# the kit's wire load that karvo_coil and karvo_xfmr put on every terminal
CPAD = 4e-15

# a frequency in the JSON matches the Touchstone's within this, because the
# Touchstone carries about seven digits
FREQUENCY_TOLERANCE = 1e-6


class FitError(ValueError):
    """An EM result cannot be read or fitted, or its fit fails a check."""


# ==============================================================================
# Reading the EM result
# ==============================================================================

def load_result(path):
    """The EM run's JSON, checked against the interface's keys."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: cannot read ({error})") from None
    if not isinstance(result, dict):
        raise FitError(f"{path}: not a JSON object")

    required = ("structure", "model", "touchstone", "terminals", "rdc_ohm", "frequencies_ghz")
    missing = [key for key in required if key not in result]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    if result["model"] not in MODELS:
        raise FitError(f"{path}: model '{result['model']}' is neither of {', '.join(MODELS)}")

    model = select_model(result)
    terminals = result["terminals"]
    if not isinstance(terminals, dict) or set(terminals) != set(model.TERMINALS):
        raise FitError(f"{path}: terminals {sorted(terminals)} are not the model's "
                       f"{', '.join(model.TERMINALS)}")
    for name, ports in terminals.items():
        if not ports or not all(isinstance(port, int) and port >= 1 for port in ports):
            raise FitError(f"{path}: terminal {name} needs a list of port numbers from 1")

    rdc = result["rdc_ohm"]
    if not isinstance(rdc, dict) or set(rdc) != set(model.RDC):
        raise FitError(f"{path}: rdc_ohm must give {', '.join(model.RDC)}")
    for name, value in rdc.items():
        if not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise FitError(f"{path}: rdc_ohm {name} = {value!r} is not a positive number")

    frequencies = result["frequencies_ghz"]
    if not isinstance(frequencies, list) or not all(isinstance(f, (int, float)) for f in frequencies):
        raise FitError(f"{path}: frequencies_ghz is not a list of numbers")
    return result


def touchstone_path(result, json_path):
    """The Touchstone named by the JSON, from the working folder or beside the JSON."""
    path = Path(result["touchstone"])
    if path.is_absolute() or path.exists():
        return path
    beside = Path(json_path).parent / path.name
    return beside if beside.exists() else path


def _check_layout(path, ports):
    """Every data word a number, and whole frequency records of them."""
    words = []
    options = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            options += 1
            continue
        if line.startswith("["):
            raise FitError(f"{path}: line {number}: Touchstone 2 keywords are not read here")
        for word in line.split():
            try:
                words.append(float(word))
            except ValueError:
                raise FitError(f"{path}: line {number}: '{word}' is not a number") from None
    if options != 1:
        raise FitError(f"{path}: {options} option lines, one expected")
    record = 1 + 2 * ports * ports
    if not words or len(words) % record:
        raise FitError(f"{path}: {len(words)} numbers do not fill whole frequency records of "
                       f"{record} for {ports} ports, the file is cut or garbled")


def read_touchstone(path, result):
    """Frequencies (Hz) and the port impedance matrix of the EM run, checked."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path}: no such file")
    match = re.search(r"\.s(\d+)p$", path.name, re.IGNORECASE)
    if not match:
        raise FitError(f"{path}: the name does not end in .sNp")
    ports = int(match.group(1))

    listed = sorted(port for group in result["terminals"].values() for port in group)
    if listed != list(range(1, ports + 1)):
        raise FitError(f"{path}: the terminals list ports {listed}, the file has ports 1 to {ports}")

    try:
        _check_layout(path, ports)
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read ({error})") from None
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a bad file
        raise FitError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})") from None

    if network.nports != ports:
        raise FitError(f"{path}: {network.nports} ports read, the name says {ports}")
    frequency = np.asarray(network.f, dtype=float)
    if len(frequency) < MIN_POINTS:
        raise FitError(f"{path}: {len(frequency)} frequencies, at least {MIN_POINTS} needed")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies do not increase")
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.z0)):
        raise FitError(f"{path}: non-finite values")

    expected = np.array(sorted(f for f in result["frequencies_ghz"]
                               if f not in result.get("failed_ghz", []))) * 1e9
    for value in frequency:
        if not np.any(np.abs(expected - value) <= FREQUENCY_TOLERANCE * value):
            raise FitError(f"{path}: {value / 1e9:g} GHz is not in the JSON's frequency list")
    for value in expected:
        if not np.any(np.abs(frequency - value) <= FREQUENCY_TOLERANCE * value):
            raise FitError(f"{path}: {value / 1e9:g} GHz of the JSON's frequency list is missing")

    in_band = np.count_nonzero((frequency >= BAND[0]) & (frequency <= BAND[1]))
    if in_band < MIN_BAND_POINTS or frequency[0] > BAND[0] or frequency[-1] < BAND[1]:
        raise FitError(f"{path}: {in_band} frequencies in {BAND[0] / 1e9:g} to "
                       f"{BAND[1] / 1e9:g} GHz, the band must be covered with at least "
                       f"{MIN_BAND_POINTS}")

    with np.errstate(all="ignore"):
        impedance = network.z
    if not np.all(np.isfinite(impedance)):
        raise FitError(f"{path}: S has a unit eigenvalue, so Z does not exist")
    return frequency, impedance, network.z0[0]


# ==============================================================================
# Terminal reduction and series part
# ==============================================================================

def terminal_z(impedance, terminals, order):
    """Z of the terminals, each sharing its current equally among its ports."""
    ports = impedance.shape[-1]
    share = np.zeros((ports, len(order)))
    for column, name in enumerate(order):
        for port in terminals[name]:
            share[port - 1, column] = 1.0 / len(terminals[name])
    return share.T @ impedance @ share


def terminal_y(z_terminal, frequency=None):
    """Y of the terminals; a singular Z (terminals shorted together) fails."""
    for index, matrix in enumerate(z_terminal):
        if not np.linalg.cond(matrix) < 1e12:
            where = f" at {frequency[index] / 1e9:g} GHz" if frequency is not None else ""
            raise FitError(f"the terminal Z is singular{where}, so terminals are shorted "
                           "together or to the reference")
    return np.linalg.inv(z_terminal)


def series_part(z_terminal, frequency=None):
    """Y with each terminal's shunt to the reference removed, and those shunts."""
    admittance = terminal_y(z_terminal, frequency)
    shunt = admittance.sum(axis=-1)
    series = admittance.copy()
    index = np.arange(admittance.shape[-1])
    series[..., index, index] -= shunt
    return series, shunt


def grounded_z(series, keep):
    """Z of the kept terminals with every other terminal tied to the reference."""
    keep = np.asarray(keep)
    return np.linalg.inv(series[..., keep[:, None], keep[None, :]])


def at(frequency, values, f0=F0):
    """Values at f0, linear between the nearest frequencies."""
    values = np.asarray(values)
    flat = values.reshape(len(frequency), -1)
    real = [np.interp(f0, frequency, column.real) for column in flat.T]
    imag = [np.interp(f0, frequency, column.imag) for column in flat.T]
    return (np.array(real) + 1j * np.array(imag)).reshape(values.shape[1:])


def relative_error(z_fit, z_em):
    """Frobenius norm of the misfit over that of the EM Z, per frequency."""
    difference = (z_fit - z_em).reshape(len(z_em), -1)
    return np.linalg.norm(difference, axis=1) / np.linalg.norm(z_em.reshape(len(z_em), -1), axis=1)


def weights(frequency):
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return np.where(inside, BAND_WEIGHT, 1.0)


def within(frequency, span):
    return (frequency >= span[0] * (1 - FREQUENCY_TOLERANCE)) & \
           (frequency <= span[1] * (1 + FREQUENCY_TOLERANCE))


def _exp(value):
    """exp of a fitted logarithm, bounded so that a wild step stays finite."""
    return math.exp(min(max(value, -90.0), 30.0))


def skin(rsk, lsk, omega):
    return rsk * 1j * omega * lsk / (rsk + 1j * omega * lsk)


# ==============================================================================
# Coil
# ==============================================================================

class Coil:
    TERMINALS = ("a", "b")
    GROUNDED  = ("b",)
    RDC       = ("coil",)
    NETLIST   = ("l0", "rdc", "rsk", "lsk")
    HALF      = False

    @classmethod
    def terminal_caps(cls, values):
        return {name: CPAD for name in cls.TERMINALS}

    @staticmethod
    def series_y(values, frequency):
        """Y of the two terminals, l0 + rdc + (rsk || lsk) between them."""
        omega = 2 * np.pi * np.asarray(frequency)
        z = 1j * omega * values["l0"] + values["rdc"] + skin(values["rsk"], values["lsk"], omega)
        y = 1.0 / z
        return np.stack([np.stack([y, -y], axis=-1), np.stack([-y, y], axis=-1)], axis=-2)

    @staticmethod
    def unpack(x, fixed):
        return {"l0": _exp(x[0]), "rdc": fixed["rdc"], "rsk": _exp(x[1]),
                "lsk": _exp(x[2])}

    @staticmethod
    def fixed(rdc_ohm):
        return {"rdc": rdc_ohm["coil"]}

    @staticmethod
    def starts(frequency, z_em, fixed):
        """Initial points from Z at the band's centre, skin corner near f0/3."""
        z = at(frequency, z_em)[0, 0]
        omega = 2 * np.pi * F0
        starts = []
        for ratio in (3.0, 1.0, 10.0):
            # rsk || lsk with omega lsk = ratio rsk
            real = ratio**2 / (1 + ratio**2)
            imag = ratio / (1 + ratio**2)
            rsk = max((z.real - fixed["rdc"]) / real, 0.05 * fixed["rdc"] + 1e-3)
            l0 = max((z.imag - imag * rsk) / omega, 0.2 * z.imag / omega)
            starts.append(np.log([l0, rsk, ratio * rsk / omega]))
        return starts

    @staticmethod
    def inductance_ok(values):
        return values["l0"] > 0 and values["lsk"] > 0

    @staticmethod
    def figures(frequency, z):
        """L (H) and Q between a and b."""
        omega = 2 * np.pi * np.asarray(frequency)
        series = z[..., 0, 0]
        return {"L": series.imag / omega, "Q": series.imag / series.real}


# ==============================================================================
# Transformer
# ==============================================================================

class Transformer:
    TERMINALS = ("p1", "p2", "pct", "s1", "s2", "sct")
    GROUNDED  = ("pct", "sct")
    RDC       = ("primary", "secondary")
    NETLIST   = ("lph", "lsh", "khp", "khs", "kd", "kx", "rdcp", "rdcs", "rskp", "rsks",
                 "lskp", "lsks", "cx")
    HALF      = False

    @classmethod
    def terminal_caps(cls, values):
        return {name: CPAD for name in cls.TERMINALS}

    # halves in the order p1 to pct, pct to p2, s1 to sct, sct to s2; as
    # terminal rows, each half's start then its end
    HALVES = ((0, 2), (2, 1), (3, 5), (5, 4))

    @staticmethod
    def inductance(values):
        """Inductance matrix of the four halves' main inductors."""
        lp, ls = values["lph"], values["lsh"]
        mutual = math.sqrt(lp * ls)
        khp, khs, kd, kx = values["khp"], values["khs"], values["kd"], values["kx"]
        return np.array([
            [lp,          khp * lp,    kd * mutual, kx * mutual],
            [khp * lp,    lp,          kx * mutual, kd * mutual],
            [kd * mutual, kx * mutual, ls,          khs * ls],
            [kx * mutual, kd * mutual, khs * ls,    ls],
        ])

    @classmethod
    def series_y(cls, values, frequency):
        """Nodal Y of the six terminals, the halves and cx, floating."""
        omega = 2 * np.pi * np.asarray(frequency)
        lmatrix = cls.inductance(values)
        loss_p = values["rdcp"] + skin(values["rskp"], values["lskp"], omega)
        loss_s = values["rdcs"] + skin(values["rsks"], values["lsks"], omega)
        losses = np.stack([loss_p, loss_p, loss_s, loss_s], axis=-1)
        branch = 1j * omega[:, None, None] * lmatrix + losses[:, :, None] * np.eye(4)

        incidence = np.zeros((6, 4))
        for column, (start, end) in enumerate(cls.HALVES):
            incidence[start, column] = 1.0
            incidence[end, column] = -1.0
        nodal = incidence @ np.linalg.inv(branch) @ incidence.T

        # interwinding capacitance p1 to s1, p2 to s2
        for first, second in ((0, 3), (1, 4)):
            y = 1j * omega * values["cx"]
            nodal[:, first, first] += y
            nodal[:, second, second] += y
            nodal[:, first, second] -= y
            nodal[:, second, first] -= y
        return nodal

    @staticmethod
    def couplings(khp, khs, k, kc):
        """kd and kx from the differential and common-mode couplings."""
        even = math.sqrt((1 + khp) * (1 + khs))
        odd = math.sqrt((1 - khp) * (1 - khs))
        return (k * even + kc * odd) / 2, (k * even - kc * odd) / 2

    @classmethod
    def unpack(cls, x, fixed):
        khp, khs, k, kc = (math.tanh(value) for value in x[2:6])
        kd, kx = cls.couplings(khp, khs, k, kc)
        return {"lph": _exp(x[0]), "lsh": _exp(x[1]), "khp": khp, "khs": khs,
                "kd": kd, "kx": kx, "rdcp": fixed["rdcp"], "rdcs": fixed["rdcs"],
                "rskp": _exp(x[6]), "rsks": _exp(x[7]),
                "lskp": _exp(x[8]), "lsks": _exp(x[9]), "cx": _exp(x[10])}

    @staticmethod
    def fixed(rdc_ohm):
        return {"rdcp": rdc_ohm["primary"] / 2, "rdcs": rdc_ohm["secondary"] / 2}

    @staticmethod
    def starts(frequency, z_em, fixed):
        """Initial points from the halves' Z at the band's centre."""
        z = at(frequency, z_em)
        omega = 2 * np.pi * F0
        self_p = (z[0, 0] + z[1, 1]) / 2
        self_s = (z[2, 2] + z[3, 3]) / 2

        def coupling(value, first, second):
            ratio = value.imag / math.sqrt(abs(z[first, first].imag * z[second, second].imag))
            return float(np.clip(ratio, -0.9, 0.9))

        # terminal rows p1 p2 s1 s2: a half that ends at its terminal (p2, s2)
        # carries the terminal's current backwards
        khp = -coupling((z[0, 1] + z[1, 0]) / 2, 0, 1)
        khs = -coupling((z[2, 3] + z[3, 2]) / 2, 2, 3)
        kd = coupling((z[0, 2] + z[1, 3]) / 2, 0, 2)
        kx = -coupling((z[0, 3] + z[1, 2]) / 2, 0, 3)
        k = np.clip((kd + kx) / math.sqrt((1 + khp) * (1 + khs)), -0.95, 0.95)
        kc = np.clip((kd - kx) / math.sqrt((1 - khp) * (1 - khs)), -0.95, 0.95)

        starts = []
        for cx in (1e-15, 5e-15, 20e-15):
            point = [0.0, 0.0, math.atanh(khp), math.atanh(khs), math.atanh(k), math.atanh(kc)]
            skins = []
            for self_z, rdc in ((self_p, fixed["rdcp"]), (self_s, fixed["rdcs"])):
                rsk = max((self_z.real - rdc) / 0.9, 0.05 * rdc + 1e-3)
                lh = max((self_z.imag - 0.3 * rsk) / omega, 0.2 * abs(self_z.imag) / omega)
                skins.append((lh, rsk, 3 * rsk / omega))
            point[0], point[1] = math.log(skins[0][0]), math.log(skins[1][0])
            point += [math.log(skins[0][1]), math.log(skins[1][1]),
                      math.log(skins[0][2]), math.log(skins[1][2]), math.log(cx)]
            starts.append(np.array(point))
        return starts

    @classmethod
    def inductance_ok(cls, values):
        if values["lskp"] <= 0 or values["lsks"] <= 0:
            return False
        return bool(np.all(np.linalg.eigvalsh(cls.inductance(values)) > 0))

    @staticmethod
    def figures(frequency, z):
        """Differential lp, ls (H), k, Qp, Qs and the halves' khp, khs."""
        omega = 2 * np.pi * np.asarray(frequency)
        primary = np.array([1.0, -1.0, 0.0, 0.0])
        secondary = np.array([0.0, 0.0, 1.0, -1.0])
        zp = primary @ z @ primary
        zs = secondary @ z @ secondary
        zm = (primary @ z @ secondary + secondary @ z @ primary) / 2
        return {
            "lp":  zp.imag / omega,
            "ls":  zs.imag / omega,
            "k":   zm.imag / np.sqrt(zp.imag * zs.imag),
            "Qp":  zp.imag / zp.real,
            "Qs":  zs.imag / zs.real,
            "khp": -z[..., 0, 1].imag / np.sqrt(z[..., 0, 0].imag * z[..., 1, 1].imag),
            "khs": -z[..., 2, 3].imag / np.sqrt(z[..., 2, 2].imag * z[..., 3, 3].imag),
        }


# ==============================================================================
# Half transformer
# ==============================================================================

class HalfTransformer:
    """One side of a transformer drawn as two mirrored halves.

    The secondary ends on gnd, which is the reference of every port, so the
    row sums of the terminal Y carry the secondary's current through kd and
    are not the terminals' shunts. The shunts of p1 and s1 are fitted with
    the windings instead, and that of pct is what its row sum holds beyond
    the fitted network.
    """

    TERMINALS = ("p1", "pct", "s1")
    GROUNDED  = ("pct",)
    RDC       = ("primary", "secondary")
    NETLIST   = Transformer.NETLIST + ("cs", "cpct")
    HALF      = True

    @staticmethod
    def series_y(values, frequency):
        """Nodal Y of p1, pct and s1: both halves, kd and cx, no shunts."""
        omega = 2 * np.pi * np.asarray(frequency)
        lp, ls = values["lph"], values["lsh"]
        mutual = values["kd"] * math.sqrt(lp * ls)
        loss_p = values["rdcp"] + skin(values["rskp"], values["lskp"], omega)
        loss_s = values["rdcs"] + skin(values["rsks"], values["lsks"], omega)
        branch = 1j * omega[:, None, None] * np.array([[lp, mutual], [mutual, ls]])
        branch = branch + np.stack([loss_p, loss_s], axis=-1)[:, :, None] * np.eye(2)

        # primary p1 to pct, secondary s1 to gnd
        incidence = np.array([[1.0, 0.0], [-1.0, 0.0], [0.0, 1.0]])
        nodal = incidence @ np.linalg.inv(branch) @ incidence.T
        y = 1j * omega * values["cx"]
        nodal[:, 0, 0] += y
        nodal[:, 2, 2] += y
        nodal[:, 0, 2] -= y
        nodal[:, 2, 0] -= y
        return nodal

    @classmethod
    def fit_y(cls, values, frequency):
        """The series part with the fitted shunts of p1 and s1."""
        omega = 2 * np.pi * np.asarray(frequency)
        shunts = np.array([values["cp1"], 0.0, values["cs"]])
        return cls.series_y(values, frequency) + 1j * omega[:, None, None] * np.diag(shunts)

    @classmethod
    def terminal_caps(cls, values):
        return {"p1": 0.0, "pct": values["cpct"], "s1": values["cs"]}

    @staticmethod
    def unpack(x, fixed):
        return {"lph": _exp(x[0]), "lsh": _exp(x[1]), "khp": 0.0, "khs": 0.0,
                "kd": math.tanh(x[2]), "kx": 0.0, "rdcp": fixed["rdcp"], "rdcs": fixed["rdcs"],
                "rskp": _exp(x[3]), "rsks": _exp(x[4]),
                "lskp": _exp(x[5]), "lsks": _exp(x[6]), "cx": _exp(x[7]),
                "cp1": _exp(x[8]), "cs": _exp(x[9])}

    @staticmethod
    def fixed(rdc_ohm):
        return {"rdcp": rdc_ohm["primary"], "rdcs": rdc_ohm["secondary"]}

    @staticmethod
    def starts(frequency, z_em, fixed):
        """Initial points from the Z of p1 and s1 at the band's centre."""
        z = at(frequency, z_em)
        omega = 2 * np.pi * F0
        ratio = ((z[0, 1] + z[1, 0]) / 2).imag / math.sqrt(abs(z[0, 0].imag * z[1, 1].imag))
        kd = float(np.clip(ratio, -0.9, 0.9))
        skins = []
        for self_z, rdc in ((z[0, 0], fixed["rdcp"]), (z[1, 1], fixed["rdcs"])):
            rsk = max((self_z.real - rdc) / 0.9, 0.05 * rdc + 1e-3)
            lh = max((self_z.imag - 0.3 * rsk) / omega, 0.2 * abs(self_z.imag) / omega)
            skins.append((lh, rsk, 3 * rsk / omega))
        starts = []
        for cp1 in (3e-15, 15e-15, 50e-15):
            for cs in (3e-15, 15e-15):
                starts.append(np.array([
                    math.log(skins[0][0]), math.log(skins[1][0]), math.atanh(kd),
                    math.log(skins[0][1]), math.log(skins[1][1]),
                    math.log(skins[0][2]), math.log(skins[1][2]),
                    math.log(1e-15), math.log(cp1), math.log(cs)]))
        return starts

    @staticmethod
    def inductance_ok(values):
        return (values["lph"] > 0 and values["lsh"] > 0 and abs(values["kd"]) < 1
                and values["lskp"] > 0 and values["lsks"] > 0)

    @staticmethod
    def figures(frequency, z):
        """Differential lp, ls (H), k, Qp and Qs of the two mirrored halves."""
        omega = 2 * np.pi * np.asarray(frequency)
        zp, zs = z[..., 0, 0], z[..., 1, 1]
        zm = (z[..., 0, 1] + z[..., 1, 0]) / 2
        return {
            "lp": 2 * zp.imag / omega,
            "ls": 2 * zs.imag / omega,
            "k":  zm.imag / np.sqrt(zp.imag * zs.imag),
            "Qp": zp.imag / zp.real,
            "Qs": zs.imag / zs.real,
        }


MODELS = {"coil": Coil, "xfmr": Transformer}


def select_model(result):
    """The model class for the JSON's model and half keys."""
    if result.get("half", False):
        if result["model"] != "xfmr":
            raise FitError(f"a half structure must be a transformer, not '{result['model']}'")
        return HalfTransformer
    return MODELS[result["model"]]


# ==============================================================================
# Fit and checks
# ==============================================================================

def kept(model):
    return [index for index, name in enumerate(model.TERMINALS) if name not in model.GROUNDED]


def model_z(model, values, frequency):
    """Z of the series part's kept terminals, the grounded ones tied to the reference."""
    return grounded_z(model.series_y(values, frequency), kept(model))


def fitted_z(model, values, frequency):
    """Z of the network the fit follows, which holds a half's own shunts."""
    nodal = model.fit_y(values, frequency) if model.HALF else model.series_y(values, frequency)
    return grounded_z(nodal, kept(model))


def fit(model, frequency, z_em, rdc_ohm):
    """Least-squares fit of the model's free values to Re and Im of the EM Z."""
    fixed = model.fixed(rdc_ohm)
    scale = np.linalg.norm(z_em.reshape(len(z_em), -1), axis=1)
    weight = weights(frequency) / scale

    def residual(x):
        try:
            with np.errstate(all="ignore"):
                misfit = fitted_z(model, model.unpack(x, fixed), frequency) - z_em
        except np.linalg.LinAlgError:
            return np.full(2 * z_em.size, 1e3)
        misfit = (misfit.reshape(len(z_em), -1) * weight[:, None]).ravel()
        values = np.concatenate([misfit.real, misfit.imag])
        return np.where(np.isfinite(values), values, 1e3)

    # every start runs briefly and only the best is carried to convergence,
    # because a start on the wrong side of a resonance crawls
    def solve(start, evaluations):
        return least_squares(residual, start, method="trf", x_scale="jac",
                             max_nfev=evaluations, xtol=TOLERANCE, ftol=TOLERANCE, gtol=TOLERANCE)

    trials = [solve(start, SCOUT_EVALUATIONS) for start in model.starts(frequency, z_em, fixed)]
    best = min(trials, key=lambda trial: trial.cost)
    if best.status == 0:
        best = solve(best.x, MAX_EVALUATIONS)
    if best.status <= 0:
        raise FitError(f"the fit did not converge ({best.message})")
    values = model.unpack(best.x, fixed)
    if not model.inductance_ok(values):
        raise FitError("the fitted inductance matrix is not positive definite")
    return values


def fit_errors(frequency, z_fit, z_em):
    """Largest relative error in the band and over the wide span."""
    error = relative_error(z_fit, z_em)
    band = within(frequency, BAND)
    wide = within(frequency, WIDE)
    return {
        "band": (float(error[band].max()), float(frequency[band][np.argmax(error[band])])),
        "wide": (float(error[wide].max()), float(frequency[wide][np.argmax(error[wide])])),
    }


def largest_singular_value(model, values, z0=Z0, span=PASSIVE_SPAN, points=PASSIVE_POINTS):
    """Largest singular value of S, with the shunts the model carries at its terminals."""
    frequency = np.linspace(span[0], span[1], points)
    omega = 2 * np.pi * frequency
    caps = model.terminal_caps(values)
    nodal = model.series_y(values, frequency)
    nodal = nodal + 1j * omega[:, None, None] * np.diag([caps[name] for name in model.TERMINALS])
    identity = np.eye(len(model.TERMINALS))
    scattering = np.linalg.solve(identity + z0 * nodal, identity - z0 * nodal)
    sigma = np.linalg.svd(scattering, compute_uv=False)[:, 0]
    if not np.all(np.isfinite(sigma)):
        raise FitError("S of the fitted model is not finite")
    worst = int(np.argmax(sigma))
    return float(sigma[worst]), float(frequency[worst])


# ==============================================================================
# Run
# ==============================================================================

class Outcome:
    """What a run found, step by step, for the record."""

    def __init__(self, json_path, command):
        self.json_path = Path(json_path)
        self.command = command
        self.result = None
        self.model = None
        self.frequency = None
        self.z_em = None
        self.shunts = None
        self.values = None
        self.errors = None
        self.passivity = None
        self.failures = []

    @property
    def passed(self):
        return self.values is not None and not self.failures


def fit_half(outcome, frequency, z_terminal):
    """Fit a half with its shunts, then take them off the EM Y."""
    model = outcome.model
    omega = 2 * np.pi * frequency
    admittance = terminal_y(z_terminal, frequency)
    keep = kept(model)
    values = fit(model, frequency, grounded_z(admittance, keep), outcome.result["rdc_ohm"])

    # pct's shunt is what its row sum holds beyond the fitted network
    rest = admittance.sum(axis=-1)[:, 1] - model.fit_y(values, frequency).sum(axis=-1)[:, 1]
    values["cpct"] = float(at(frequency, rest).imag / (2 * np.pi * F0))
    outcome.values = values
    outcome.shunts = {"p1": values["cp1"], "pct": values["cpct"], "s1": values["cs"]}

    shunts = np.array([values["cp1"], 0.0, values["cs"]])
    series = admittance - 1j * omega[:, None, None] * np.diag(shunts)
    outcome.z_em = grounded_z(series, keep)


def run(json_path, command=""):
    outcome = Outcome(json_path, command)
    try:
        outcome.result = load_result(json_path)
        outcome.model = select_model(outcome.result)
        failed = outcome.result.get("failed_ghz", [])
        if failed:
            raise FitError("the EM run failed at " +
                           ", ".join(f"{value:g}" for value in failed) + " GHz")
        path = touchstone_path(outcome.result, json_path)
        frequency, impedance, _ = read_touchstone(path, outcome.result)
        outcome.frequency = frequency

        model = outcome.model
        z_terminal = terminal_z(impedance, outcome.result["terminals"], model.TERMINALS)
        if model.HALF:
            fit_half(outcome, frequency, z_terminal)
        else:
            series, shunt = series_part(z_terminal, frequency)
            shunt_f0 = at(frequency, shunt)
            outcome.shunts = {name: float(shunt_f0[index].imag / (2 * np.pi * F0))
                              for index, name in enumerate(model.TERMINALS)}
            outcome.z_em = grounded_z(series, kept(model))
            outcome.values = fit(model, frequency, outcome.z_em, outcome.result["rdc_ohm"])

        errors = fit_errors(frequency, model_z(model, outcome.values, frequency), outcome.z_em)
        outcome.errors = errors
        if errors["band"][0] > BAND_BOUND:
            outcome.failures.append(f"the fit error in the band is {100 * errors['band'][0]:.2f} %, "
                                    f"above {100 * BAND_BOUND:g} %")
        if errors["wide"][0] > WIDE_BOUND:
            outcome.failures.append(f"the fit error over the wide span is "
                                    f"{100 * errors['wide'][0]:.2f} %, above {100 * WIDE_BOUND:g} %")

        outcome.passivity = largest_singular_value(model, outcome.values)
        if outcome.passivity[0] > 1.0 + PASSIVE_TOLERANCE:
            outcome.failures.append(f"the fitted model is not passive, the largest singular value "
                                    f"of S is {outcome.passivity[0]:.6f} at "
                                    f"{outcome.passivity[1] / 1e9:g} GHz")
    except FitError as error:
        outcome.failures.append(str(error))
    return outcome


# ==============================================================================
# Record
# ==============================================================================

def _heading(text, rule="-"):
    return [text, rule * len(text), ""]


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return [line(header), "|" + "|".join("-" * (w + 2) for w in widths) + "|",
            *(line(row) for row in rows), ""]


def _paragraph(text, width=78):
    lines, current = [], ""
    for word in text.split():
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    return lines + [current, ""] if current else [""]


# name, unit, scale to that unit
UNITS = {
    "l0": ("pH", 1e12), "lsk": ("pH", 1e12), "lph": ("pH", 1e12), "lsh": ("pH", 1e12),
    "lskp": ("pH", 1e12), "lsks": ("pH", 1e12), "rdc": ("ohm", 1), "rsk": ("ohm", 1),
    "rdcp": ("ohm", 1), "rdcs": ("ohm", 1), "rskp": ("ohm", 1), "rsks": ("ohm", 1),
    "khp": ("", 1), "khs": ("", 1), "kd": ("", 1), "kx": ("", 1), "cx": ("fF", 1e15),
    "cs": ("fF", 1e15), "cpct": ("fF", 1e15),
}

MEANINGS = {
    "l0":   "main inductance",
    "rdc":  "DC resistance, fixed",
    "rsk":  "skin branch resistance",
    "lsk":  "skin branch inductance",
    "lph":  "primary half, main inductance",
    "lsh":  "secondary half, main inductance",
    "khp":  "coupling of the primary halves",
    "khs":  "coupling of the secondary halves",
    "kd":   "coupling of stacked halves (p1 with s1)",
    "kx":   "coupling of crossed halves (p1 with s2)",
    "rdcp": "primary half, DC resistance, fixed",
    "rdcs": "secondary half, DC resistance, fixed",
    "rskp": "primary half, skin branch resistance",
    "rsks": "secondary half, skin branch resistance",
    "lskp": "primary half, skin branch inductance",
    "lsks": "secondary half, skin branch inductance",
    "cx":   "interwinding capacitance, each side",
    "cs":   "secondary end to gnd, each side",
    "cpct": "primary centre tap to gnd, each half",
}


def _structure(outcome):
    result = outcome.result
    lines = _heading("1 Structure")
    lines += _paragraph(f"The structure is drawn by {result.get('drawing', 'an unnamed script')} "
                        f"and fitted as a {'coil' if outcome.model is Coil else 'transformer'}. "
                        "Its drawn dimensions are listed below.")
    dimensions = result.get("dimensions_um", {})
    if dimensions:
        lines += _table(("Dimension", "Value (um)"),
                        [(name, f"{value:g}" if isinstance(value, (int, float)) else value)
                         for name, value in dimensions.items()])
    else:
        lines += ["The JSON gives no dimensions.", ""]
    notes = result.get("notes", [])
    if notes:
        lines += _paragraph("The EM geometry differs from the drawing as follows.")
        for note in notes:
            wrapped = _paragraph(note, width=74)
            lines += ["  - " + wrapped[0]] + ["    " + line for line in wrapped[1:-1]]
        lines.append("")
    return lines


def _run(outcome):
    result = outcome.result
    mesh = result.get("mesh", {})
    frequencies = sorted(result["frequencies_ghz"])
    failed = result.get("failed_ghz", [])
    terminals = result["terminals"]
    lines = _heading("2 EM run")
    lines += _paragraph("The EM run is summarized in the table below, from its JSON.")
    span = (f"{len(frequencies)} from {frequencies[0]:g} to {frequencies[-1]:g}"
            if frequencies else "none")
    rows = [
        ("Touchstone", result["touchstone"]),
        ("Ports", sum(len(ports) for ports in terminals.values())),
        ("Ports a terminal", ", ".join(f"{name} {len(ports)}" for name, ports in terminals.items())),
        ("Mesh on metal (um)", mesh.get("metal_um", "not given")),
        *([("Mesh on gnd metal (um)", mesh["gnd_metal_um"])] if "gnd_metal_um" in mesh else []),
        ("Tetrahedra", mesh.get("tetrahedra", "not given")),
        ("Frequencies (GHz)", span),
        ("Failed frequencies (GHz)", ", ".join(f"{f:g}" for f in failed) if failed else "none"),
        ("Threads", result.get("threads", "not given")),
        ("Run time (s)", result.get("run_seconds", "not given")),
        ("Peak memory (GB)", result.get("peak_memory_gb", "not given")),
    ]
    rdc = ", ".join(f"{name} {value:g}" for name, value in result["rdc_ohm"].items())
    rows.append(("DC resistance from sheet resistance (ohm)", rdc))
    lines += _table(("Item", "Value"), rows)
    lines += _paragraph("Frequencies (GHz): " + ", ".join(f"{f:g}" for f in frequencies) + ".")
    return lines


def _shunts(outcome):
    lines = _heading("3 Terminal shunts")
    if outcome.model.HALF:
        lines += _paragraph(
            "The ports of a terminal share its current equally and the terminal's voltage is "
            "their mean. The secondary ends on gnd, which is the reference of every port, so "
            "the row sums of the terminal Y carry the secondary's current through kd and do not "
            "give the shunts. The shunts of p1 and s1 are fitted with the windings instead, and "
            "the shunt of pct is what its row sum holds beyond the fitted network at "
            f"{F0 / 1e9:g} GHz. The shunt of p1 is removed, because the bus capacitance stays "
            "with the extraction. The shunts of s1 and pct are in no extraction, so they go "
            "into the model as terminal capacitances (cs and cpct). They are listed below.")
        rows = [("p1", f"{outcome.shunts['p1'] * 1e15:.2f}", "removed, with the extraction"),
                ("pct", f"{outcome.shunts['pct'] * 1e15:.2f}", "cpct, in the model"),
                ("s1", f"{outcome.shunts['s1'] * 1e15:.2f}", "cs, in the model")]
        lines += _table(("Terminal", "Shunt (fF)", "Use"), rows)
        return lines
    lines += _paragraph(
        "The ports of a terminal share its current equally and the terminal's voltage is their "
        "mean. Each terminal's admittance to the reference (its row sum of the terminal Y) is "
        "removed, because that capacitance stays with the extraction. The capacitance removed "
        f"at {F0 / 1e9:g} GHz is listed below.")
    lines += _table(("Terminal", "Removed shunt (fF)"),
                    [(name, f"{value * 1e15:.2f}") for name, value in outcome.shunts.items()])
    return lines


def _fit_section(outcome):
    model = outcome.model
    lines = _heading("4 Fit")
    if model.HALF:
        lines += _paragraph(
            "The structure is one of two mirrored half-transformers, each beside its half of "
            "the core and referenced to the local gnd. The halves are more than 110 um apart, "
            "so khp, khs and kx are zero in the model. With pct tied to gnd, the Z of p1 and "
            "s1 is fitted with a primary half from p1 to pct and a secondary half from s1 to "
            "gnd, each a main inductor in series with rdc and rsk || jw lsk, the main "
            "inductors coupled by kd, cx from p1 to s1, and the shunts of p1 and s1. rdc of "
            "each half is its own sheet resistance. The fit covers Re Z and Im Z of every "
            f"element from {WIDE[0] / 1e9:g} to {WIDE[1] / 1e9:g} GHz, the points from "
            f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz weighted {BAND_WEIGHT:g} times. A "
            "tap lead in series with pct is folded into the primary half. The fitted values "
            "are listed below.")
    elif model is Coil:
        lines += _paragraph(
            "The series Z between a and b is fitted with Z = jw l0 + rdc + (rsk || jw lsk). "
            "rdc is fixed from the sheet resistance, and l0, rsk and lsk are fitted to Re Z and "
            f"Im Z from {WIDE[0] / 1e9:g} to {WIDE[1] / 1e9:g} GHz, the points from "
            f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz weighted {BAND_WEIGHT:g} times. "
            "The fitted values are listed below.")
    else:
        lines += _paragraph(
            "With pct and sct tied to the reference, the series part leaves a 4x4 Z of p1, p2, "
            "s1 and s2. Each winding is fitted as two halves, each a main inductor in series "
            "with rdc and rsk || jw lsk, and the main inductors are coupled by khp, khs, kd and "
            "kx. cx joins p1 to s1 and p2 to s2. rdc of each half is half the winding's sheet "
            "resistance. The fit covers Re Z and Im Z of every element from "
            f"{WIDE[0] / 1e9:g} to {WIDE[1] / 1e9:g} GHz, the points from {BAND[0] / 1e9:g} to "
            f"{BAND[1] / 1e9:g} GHz weighted {BAND_WEIGHT:g} times, and keeps the inductance "
            "matrix positive definite. A tap lead in series with a centre tap cannot be told "
            "from the halves' coupling at the terminals, so khp and khs are fitted with the tap "
            "leads folded in. The fitted values are listed below.")
    rows = []
    for name in model.NETLIST:
        unit, scale = UNITS[name]
        rows.append((name, f"{outcome.values[name] * scale:.4g}", unit, MEANINGS[name]))
    lines += _table(("Name", "Value", "Unit", "Meaning"), rows)

    if model.HALF:
        values = outcome.values
        lines += _paragraph(
            f"The two halves give lp = 2 lph = {2 * values['lph'] * 1e12:.2f} pH, "
            f"ls = 2 lsh = {2 * values['lsh'] * 1e12:.2f} pH and k = kd = {values['kd']:.4f}, "
            f"with rdc of {2 * values['rdcp']:.4g} ohm (primary) and "
            f"{2 * values['rdcs']:.4g} ohm (secondary) differential.")
        if values["kd"] < 0:
            lines += _paragraph(
                "kd is negative because the secondary runs against the primary from its "
                "ports, so s1 is in antiphase with p1. The differential model can take k = |kd| "
                "with outp and outn of the secondary exchanged.")
    if model is Transformer:
        values = outcome.values
        lp = 2 * values["lph"] * (1 + values["khp"])
        ls = 2 * values["lsh"] * (1 + values["khs"])
        k = (values["kd"] + values["kx"]) / math.sqrt((1 + values["khp"]) * (1 + values["khs"]))
        lines += _paragraph(
            f"The main inductors give lp = 2 lph (1 + khp) = {lp * 1e12:.2f} pH, "
            f"ls = 2 lsh (1 + khs) = {ls * 1e12:.2f} pH and "
            f"k = (kd + kx) / sqrt((1 + khp)(1 + khs)) = {k:.4f}.")

    em = model.figures([F0], at(outcome.frequency, outcome.z_em)[None])
    fitted = model.figures([F0], model_z(model, outcome.values, [F0]))
    lines += _paragraph(f"The figures at {F0 / 1e9:g} GHz from the EM Z and from the fit are "
                        "compared below. Inductances are Im Z / w and Q is Im Z / Re Z, "
                        "differential for a transformer with the other winding open.")
    rows = []
    for name in em:
        scale, unit = (1e12, "pH") if name in ("L", "lp", "ls") else (1, "")
        rows.append((name, unit, f"{em[name][0] * scale:.4g}", f"{fitted[name][0] * scale:.4g}"))
    lines += _table(("Figure", "Unit", "EM", "Fit"), rows)
    return lines


def _checks(outcome):
    lines = _heading("5 Checks")
    if outcome.model and outcome.model.HALF:
        carried = "pct carrying cpct and s1 carrying cs"
    else:
        carried = f"every terminal carrying {CPAD * 1e15:g} fF (cpad)"
    lines += _paragraph(
        "The fit error is the Frobenius norm of the fitted Z less the EM Z over that of the EM "
        "Z, at each frequency, both without the removed shunts. The model is passive when S "
        f"of the fitted network, {carried} to the reference, has no singular value above 1 "
        f"at {Z0:g} ohm from {PASSIVE_SPAN[0] / 1e9:g} to {PASSIVE_SPAN[1] / 1e9:g} GHz "
        f"({PASSIVE_POINTS} points). The checks are listed below.")
    rows = []
    if outcome.errors:
        for key, span, bound in (("band", BAND, BAND_BOUND), ("wide", WIDE, WIDE_BOUND)):
            error, where = outcome.errors[key]
            rows.append((f"largest fit error, {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz",
                         f"{100 * error:.2f} % at {where / 1e9:g} GHz", f"{100 * bound:g} % max",
                         "met" if error <= bound else "missed"))
    if outcome.passivity:
        sigma, where = outcome.passivity
        rows.append(("largest singular value of S", f"{sigma:.6f} at {where / 1e9:g} GHz",
                     "1 max", "met" if sigma <= 1 + PASSIVE_TOLERANCE else "missed"))
    if rows:
        lines += _table(("Check", "Figure", "Bound", "Result"), rows)
    return lines


def write_record(outcome, record):
    record = Path(record)
    name = outcome.result["structure"] if outcome.result else outcome.json_path.stem
    title = f"EM fit of {name}"
    lines = [title, "=" * len(title), ""]
    lines += _paragraph(f"Made by `{outcome.command}` on {datetime.date.today().isoformat()}.")

    if outcome.result:
        lines += _structure(outcome) + _run(outcome)
    if outcome.shunts:
        lines += _shunts(outcome)
    if outcome.values:
        lines += _fit_section(outcome)
    lines += _checks(outcome)

    lines += _heading("Verdict")
    if outcome.passed:
        lines += ["Verdict: pass", ""]
        if outcome.values and record.with_suffix(".png").exists():
            lines += _paragraph(f"The plot {record.with_suffix('.png').name} shows the EM run "
                                "against the fit.")
    else:
        lines += ["Verdict: fail", ""]
        lines += _paragraph("The run fails because " + "; ".join(outcome.failures) + ".")

    lines += _heading("Values for the netlist")
    if outcome.passed:
        lines += _paragraph("The values below are in SI units, per half for a transformer.")
        if outcome.model.HALF:
            lines += _paragraph("They are those of one half, the other being its mirror.")
        lines += [f"{key:<5} = {outcome.values[key]:.6e}" for key in outcome.model.NETLIST]
    else:
        lines += ["None, because the run failed."]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines).rstrip("\n") + "\n")


def read_record(path):
    """The netlist values of a passing record, by name in SI units."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    if "Verdict: pass" not in text.splitlines():
        raise FitError(f"{path}: the record's verdict is not pass")
    _, found, tail = text.partition("\nValues for the netlist\n")
    if not found:
        raise FitError(f"{path}: no section 'Values for the netlist'")

    values = {}
    for line in tail.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FitError(f"{path}: '{line.strip()}' does not give a number") from None
    if not values:
        raise FitError(f"{path}: no values for the netlist")
    return values


# ==============================================================================
# Plot
# ==============================================================================

def plot(outcome, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model = outcome.model
    frequency = outcome.frequency
    dense = np.linspace(frequency[0], frequency[-1], 400)
    em = model.figures(frequency, outcome.z_em)
    fitted = model.figures(dense, model_z(model, outcome.values, dense))

    if model is Coil:
        panels = [("L (pH)", [("L", 1e12)]), ("Q", [("Q", 1)])]
        figure, axes = plt.subplots(1, 2, figsize=(8.0, 5.0), dpi=100)
    else:
        panels = [("lp (pH)", [("lp", 1e12)]), ("ls (pH)", [("ls", 1e12)]),
                  ("k", [("k", 1)]), ("Q", [("Qp", 1), ("Qs", 1)])]
        figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.0), dpi=100, sharex=True)
    axes = np.ravel(axes)

    for axis, (label, curves) in zip(axes, panels):
        for index, (name, scale) in enumerate(curves):
            colour = f"C{index}"
            axis.plot(frequency / 1e9, em[name] * scale, "o", color=colour, markersize=4,
                      label=f"{name} EM")
            axis.plot(dense / 1e9, fitted[name] * scale, "-", color=colour, label=f"{name} fit")
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    for axis in axes[-2:]:
        axis.set_xlabel("Frequency (GHz)")
    figure.suptitle(f"{outcome.result['structure']}: EM against the lumped fit", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.em_fit")
    parser.add_argument("json", help="the EM run's JSON (build/em/NAME.json)")
    parser.add_argument("--record", required=True, help="record path without suffix")
    args = parser.parse_args(argv)

    record = Path(args.record)
    if record.suffix in (".txt", ".png"):
        record = record.with_suffix("")
    command = f"python -m karvo.em_fit {args.json} --record {args.record}"
    outcome = run(args.json, command)

    record.parent.mkdir(parents=True, exist_ok=True)
    picture = record.with_name(record.name + ".png")
    if outcome.values is not None:
        try:
            plot(outcome, picture)
        except Exception as error:  # a plot that fails must not leave a passing record
            outcome.failures.append(f"the plot failed ({type(error).__name__}: {error})")
    text = record.with_name(record.name + ".txt")
    write_record(outcome, text)

    print(text.read_text())
    return 0 if outcome.passed else 1


if __name__ == "__main__":
    sys.exit(main())
