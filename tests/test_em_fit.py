# ------------------------------------------------------------------------------
# test_em_fit.py
# Lumped fits to synthetic EM results
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
import skrf

from karvo import em_fit
from karvo.em_fit import Coil, FitError, HalfTransformer, Transformer

FREQUENCIES_GHZ = [10, 30, 50, 70, 90, 110, 130, 140, 150, 160, 170, 180, 190, 200,
                   220, 240, 260, 280, 300]

COIL = {"l0": 24e-12, "rdc": 0.35, "rsk": 1.6, "lsk": 6e-12}
COIL_PORTS = {"a": [1, 2, 3, 4], "b": [5, 6, 7]}

XFMR = {"lph": 14e-12, "lsh": 12e-12, "khp": 0.32, "khs": 0.28, "kd": 0.62, "kx": 0.18,
        "rdcp": 0.20, "rdcs": 0.25, "rskp": 1.1, "rsks": 1.4, "lskp": 3e-12, "lsks": 4e-12,
        "cx": 6e-15}
XFMR_PORTS = {"p1": [1, 2, 3], "p2": [4, 5, 6], "pct": [7], "s1": [8, 9], "s2": [10, 11],
              "sct": [12]}

# the secondary runs against the primary, so kd is negative
HALF = {"lph": 9e-12, "lsh": 8e-12, "kd": -0.55, "rdcp": 0.10, "rdcs": 0.12, "rskp": 0.9,
        "rsks": 1.1, "lskp": 2.5e-12, "lsks": 3e-12, "cx": 3e-15}
HALF_PORTS = {"p1": [1, 2, 3, 4, 5, 6], "pct": [7], "s1": [8]}


# ------------------------------------------------------------------------------
# Synthetic EM results
# ------------------------------------------------------------------------------

def port_shunts(terminals):
    """A different shunt at every port, 3 to 14 fF."""
    ports = sum(len(group) for group in terminals.values())
    return np.linspace(3e-15, 14e-15, ports)


def synthetic(folder, model, values, terminals, name="case", frequencies_ghz=FREQUENCIES_GHZ,
              rdc_ohm=None):
    """Touchstone and JSON of a lumped model whose terminals are split into ports."""
    frequency = np.array(frequencies_ghz, dtype=float) * 1e9
    omega = 2 * np.pi * frequency
    shunts = port_shunts(terminals)
    ports = len(shunts)

    # every port of a terminal lands on the terminal's node
    join = np.zeros((ports, len(model.TERMINALS)))
    for column, terminal in enumerate(model.TERMINALS):
        for port in terminals[terminal]:
            join[port - 1, column] = 1.0
    terminal_shunts = join.T @ shunts

    nodal = model.series_y(values, frequency)
    nodal = nodal + 1j * omega[:, None, None] * np.diag(terminal_shunts)
    z_ports = join @ np.linalg.inv(nodal) @ join.T
    identity = np.eye(ports)
    scattering = (z_ports - 50 * identity) @ np.linalg.inv(z_ports + 50 * identity)

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=scattering, z0=50)
    network.write_touchstone(str(folder / name), form="ri", skrf_comment=False)
    touchstone = folder / f"{name}.s{ports}p"
    assert touchstone.exists()

    if rdc_ohm is None and model is Coil:
        rdc_ohm = {"coil": values["rdc"]}
    elif rdc_ohm is None:
        halves = 1 if model.HALF else 2
        rdc_ohm = {"primary": halves * values["rdcp"], "secondary": halves * values["rdcs"]}
    result = {
        "structure": name, "model": "coil" if model is Coil else "xfmr", "half": model.HALF,
        "touchstone": str(touchstone), "drawing": "layout/synthetic.py",
        "dimensions_um": {"width": 6.0}, "terminals": terminals, "rdc_ohm": rdc_ohm,
        "mesh": {"metal_um": 3.0, "tetrahedra": 1000}, "frequencies_ghz": list(frequencies_ghz),
        "failed_ghz": [], "threads": 2, "run_seconds": 1.0, "peak_memory_gb": 0.1,
        "notes": ["Synthetic network, no geometry."],
    }
    path = folder / f"{name}.json"
    path.write_text(json.dumps(result))
    return path, touchstone, dict(zip(model.TERMINALS, terminal_shunts))


def fit_and_read(tmp_path, json_path):
    record = tmp_path / "record" / "em_case"
    status = em_fit.main([str(json_path), "--record", str(record)])
    return status, record.with_name("em_case.txt"), record.with_name("em_case.png")


# ------------------------------------------------------------------------------
# Recovery of known values
# ------------------------------------------------------------------------------

def fitted(tmp_path, model, known, ports):
    """Fit a synthetic run of model and check that every value comes back."""
    json_path, _, shunts = synthetic(tmp_path, model, known, ports)
    status, text, picture = fit_and_read(tmp_path, json_path)
    assert status == 0, text.read_text()
    assert picture.exists()

    values = em_fit.read_record(text)
    assert set(values) == set(model.NETLIST)
    for name, value in known.items():
        assert values[name] == pytest.approx(value, rel=0.01), name
    return json_path, values, shunts


def test_coil_recovers_known_values(tmp_path):
    json_path, _, shunts = fitted(tmp_path, Coil, COIL, COIL_PORTS)
    outcome = em_fit.run(json_path)
    for terminal, known in shunts.items():
        assert outcome.shunts[terminal] == pytest.approx(known, rel=0.01)
    assert outcome.errors["band"][0] < 1e-3


def test_transformer_recovers_known_values(tmp_path):
    json_path, _, shunts = fitted(tmp_path, Transformer, XFMR, XFMR_PORTS)
    outcome = em_fit.run(json_path)
    for terminal, known in shunts.items():
        assert outcome.shunts[terminal] == pytest.approx(known, rel=0.01)


def test_half_transformer_recovers_known_values(tmp_path):
    json_path, values, shunts = fitted(tmp_path, HalfTransformer, HALF, HALF_PORTS)
    for name in ("khp", "khs", "kx"):
        assert values[name] == 0.0
    assert values["cs"] == pytest.approx(shunts["s1"], rel=0.01)
    assert values["cpct"] == pytest.approx(shunts["pct"], rel=0.01)

    outcome = em_fit.run(json_path)
    assert outcome.shunts["p1"] == pytest.approx(shunts["p1"], rel=0.01)

    # the row sums hold the secondary's current, far from the shunts
    z_terminal = em_fit.terminal_z(skrf.Network(str(outcome.result["touchstone"])).z,
                                   HALF_PORTS, HalfTransformer.TERMINALS)
    _, rows = em_fit.series_part(z_terminal)
    row_p1 = em_fit.at(outcome.frequency, rows)[0].imag / (2 * np.pi * em_fit.F0)
    assert abs(row_p1 - shunts["p1"]) > 0.5 * shunts["p1"]


def test_transformer_differential_figures():
    # the skin branches shorted and cx negligible
    values = dict(XFMR, rskp=1e-9, rsks=1e-9, cx=1e-21)
    z = em_fit.model_z(Transformer, values, [1e9])
    figures = Transformer.figures([1e9], z)
    assert figures["lp"][0] == pytest.approx(2 * XFMR["lph"] * (1 + XFMR["khp"]), rel=1e-3)
    assert figures["ls"][0] == pytest.approx(2 * XFMR["lsh"] * (1 + XFMR["khs"]), rel=1e-3)
    k = (XFMR["kd"] + XFMR["kx"]) / math.sqrt((1 + XFMR["khp"]) * (1 + XFMR["khs"]))
    assert figures["k"][0] == pytest.approx(k, rel=1e-3)
    assert figures["khp"][0] == pytest.approx(XFMR["khp"], rel=1e-3)


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def failing(tmp_path, json_path, reason):
    status, text, _ = fit_and_read(tmp_path, json_path)
    assert status != 0
    record = " ".join(text.read_text().split())
    assert "Verdict: fail" in record
    assert reason in record
    with pytest.raises(FitError):
        em_fit.read_record(text)


def replace_word(touchstone, line, word, text):
    """Put text in place of one word of the Touchstone's given data line."""
    lines = touchstone.read_text().splitlines(keepends=True)
    data = [index for index, entry in enumerate(lines) if entry.strip()[:1].isdigit()]
    words = lines[data[line]].split()
    words[word] = text
    lines[data[line]] = " ".join(words) + "\n"
    touchstone.write_text("".join(lines))


def test_garbled_touchstone_fails(tmp_path):
    json_path, touchstone, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    replace_word(touchstone, 5, 3, "0.1x3")
    failing(tmp_path, json_path, "is not a number")


def test_truncated_touchstone_fails(tmp_path):
    json_path, touchstone, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    text = touchstone.read_text()
    touchstone.write_text(text[: int(len(text) * 0.6)])
    failing(tmp_path, json_path, "cut or garbled")


def test_touchstone_cut_at_a_record_fails(tmp_path):
    json_path, touchstone, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    network = skrf.Network(str(touchstone))
    network[:-3].write_touchstone(str(touchstone.with_suffix("")), form="ri", skrf_comment=False)
    failing(tmp_path, json_path, "is missing")


def test_non_finite_touchstone_fails(tmp_path):
    json_path, touchstone, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    replace_word(touchstone, 2, 1, "nan")
    failing(tmp_path, json_path, "non-finite")


def test_port_count_mismatch_fails(tmp_path):
    json_path, _, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    result = json.loads(json_path.read_text())
    result["terminals"]["b"].append(8)
    json_path.write_text(json.dumps(result))
    failing(tmp_path, json_path, "ports 1 to 7")


def test_frequency_missing_from_json_fails(tmp_path):
    json_path, _, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    result = json.loads(json_path.read_text())
    result["frequencies_ghz"].remove(150)
    json_path.write_text(json.dumps(result))
    failing(tmp_path, json_path, "150 GHz is not in the JSON's frequency list")


def test_failed_frequency_fails(tmp_path):
    json_path, _, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    result = json.loads(json_path.read_text())
    result["failed_ghz"] = [160]
    json_path.write_text(json.dumps(result))
    failing(tmp_path, json_path, "the EM run failed at 160 GHz")


def test_too_few_frequencies_fail(tmp_path):
    json_path, _, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS, frequencies_ghz=[150, 170, 190])
    failing(tmp_path, json_path, "at least")


def test_shorted_ports_fail(tmp_path):
    json_path, touchstone, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    network = skrf.Network(str(touchstone))
    network.s = -np.tile(np.eye(7), (len(network.f), 1, 1)).astype(complex)
    network.write_touchstone(str(touchstone.with_suffix("")), form="ri", skrf_comment=False)
    failing(tmp_path, json_path, "the terminal Z is singular at 10 GHz")


def test_decreasing_frequencies_fail(tmp_path):
    json_path, touchstone, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    lines = touchstone.read_text().splitlines()
    option = next(index for index, line in enumerate(lines) if line.startswith("#"))
    words = " ".join(line for line in lines[option + 1:] if not line.startswith("!")).split()
    size = 1 + 2 * 7 * 7
    records = [words[start:start + size] for start in range(0, len(words), size)]
    records[3], records[4] = records[4], records[3]
    touchstone.write_text("\n".join(lines[:option + 1] + [" ".join(r) for r in records]) + "\n")
    failing(tmp_path, json_path, "do not increase")


# ------------------------------------------------------------------------------
# Checks on the fit
# ------------------------------------------------------------------------------

def test_non_passive_model_fails():
    passive, _ = em_fit.largest_singular_value(Coil, COIL)
    assert passive <= 1.0 + em_fit.PASSIVE_TOLERANCE
    active, _ = em_fit.largest_singular_value(Coil, dict(COIL, rdc=-0.5, rsk=0.1))
    assert active > 1.0

    active, _ = em_fit.largest_singular_value(Transformer, dict(XFMR, rskp=-1.0))
    assert active > 1.0


def test_inductance_matrix_must_be_positive_definite():
    assert Transformer.inductance_ok(XFMR)
    assert not Transformer.inductance_ok(dict(XFMR, kd=0.95, kx=0.9))
    assert not Transformer.inductance_ok(dict(XFMR, kd=0.9, kx=-0.5))


def test_non_passive_fit_fails_the_run(tmp_path, monkeypatch):
    json_path, _, _ = synthetic(tmp_path, Coil, COIL, COIL_PORTS)
    original = em_fit.fit

    def negative(model, frequency, z_em, rdc_ohm):
        return dict(original(model, frequency, z_em, rdc_ohm), rdc=-0.5)

    monkeypatch.setattr(em_fit, "fit", negative)
    failing(tmp_path, json_path, "not passive")


def bridged(tmp_path):
    """A coil with a capacitor across it, which the series model cannot follow."""
    class Bridged(Coil):
        @staticmethod
        def series_y(values, frequency):
            nodal = Coil.series_y(values, frequency)
            y = 1j * 2 * np.pi * np.asarray(frequency) * 25e-15
            return nodal + y[:, None, None] * np.array([[1, -1], [-1, 1]])

    json_path, _, _ = synthetic(tmp_path, Bridged, COIL, COIL_PORTS, name="bridged",
                                rdc_ohm={"coil": COIL["rdc"]})
    result = json.loads(json_path.read_text())
    result["model"] = "coil"
    json_path.write_text(json.dumps(result))
    return json_path


def test_fit_error_outside_bound_fails(tmp_path):
    failing(tmp_path, bridged(tmp_path), "above 15 %")


def test_bounds_are_the_module_constants(tmp_path, monkeypatch):
    json_path = bridged(tmp_path)
    monkeypatch.setattr(em_fit, "BAND_BOUND", 10.0)
    monkeypatch.setattr(em_fit, "WIDE_BOUND", 10.0)
    status, text, _ = fit_and_read(tmp_path, json_path)
    assert status == 0, text.read_text()


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_read_record_needs_a_passing_verdict(tmp_path):
    record = tmp_path / "em_case.txt"
    record.write_text("EM fit\n\nVerdict: fail\n\nValues for the netlist\n"
                      "---------------------\n\nl0 = 1e-12\n")
    with pytest.raises(FitError):
        em_fit.read_record(record)

    record.write_text("EM fit\n\nVerdict: pass\n\nValues for the netlist\n"
                      "---------------------\n\nl0    = 2.4e-11\nrdc   = 0.35\n")
    assert em_fit.read_record(record) == {"l0": 2.4e-11, "rdc": 0.35}

    with pytest.raises(FitError):
        em_fit.read_record(tmp_path / "missing.txt")
