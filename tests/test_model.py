# ------------------------------------------------------------------------------
# test_model.py
# Known-answer tests of the behavioural model
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

import waves
from waves import jittered_time

from karvo.measure import MeasureError, rapp, rapp_p1db, read_wrdata, vector
from karvo.model import Model, Stage, fit_stage, network

F0 = 170e9
GRID = np.linspace(100e9, 240e9, 141)

# stage of the synthetic transient
TRUE = dict(gain=3.0, a_sat=0.8, p=2.5, pm_alpha=0.4, pm_beta=0.6,
            i_q=0.020, i_2=0.006, i_4=-0.0004)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def transient(u_top=3.0, span_db=40.0, falling=False, quiet=20, periods=400, points=48,
              amam=None, seed=2):
    """Ramped 170 GHz drive through the stage TRUE, on a jittered time grid.

    The drive rises in dB over span_db up to a linear output of u_top a_sat, or
    falls from there. The supply current carries a ripple at 2 f0, which the
    window means must drop.
    """
    period = 1 / F0
    time = jittered_time(F0, quiet, periods, points, seed)
    stop = time[-1]

    onset = quiet * period
    fraction = np.clip((time - onset) / (periods * period), 0, 1)
    level = -span_db * (fraction if falling else 1 - fraction)
    drive = u_top * TRUE["a_sat"] / TRUE["gain"] * 10 ** (level / 20)
    drive = np.where(time >= onset, drive, 0.0)

    u = TRUE["gain"] * drive / TRUE["a_sat"]
    amplitude = (amam or (lambda a: rapp(a, TRUE["gain"], TRUE["a_sat"], TRUE["p"])))(drive)
    shift = TRUE["pm_alpha"] * u ** 2 / (1 + TRUE["pm_beta"] * u ** 2)
    omega = 2 * np.pi * F0
    v_in = drive * np.sin(omega * time)
    v_out = amplitude * np.sin(omega * time - 0.9 + shift)
    i_sup = (TRUE["i_q"] + TRUE["i_2"] * u ** 2 + TRUE["i_4"] * u ** 4
             + 0.004 * np.sin(2 * omega * time + 0.3))
    return dict(time=time, v_in=v_in, v_out=v_out, i_sup=i_sup, f0=F0, start=onset, stop=stop)


def stage(a_sat, p, gain=1.0, pm_alpha=0.0, pm_beta=0.0, i_q=0.02, i_2=0.0, i_4=0.0, u_max=10.0):
    return Stage(gain=gain, a_sat=a_sat, p=p, pm_alpha=pm_alpha, pm_beta=pm_beta, i_q=i_q,
                 i_2=i_2, i_4=i_4, u_max=u_max, rms_db=0.0, rms_deg=0.0, rms_ma=0.0)


# a stage that stays linear within 1e-12 at the drives used here
LINEAR = stage(a_sat=1e3, p=2.0)


def two_port(s11=0.0, s12=0.0, s21=1.0, s22=0.0, z0=(50, 50), freq=GRID):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    for (row, column), value in (((0, 0), s11), ((0, 1), s12), ((1, 0), s21), ((1, 1), s22)):
        s[:, row, column] = value(freq) if callable(value) else value
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=list(z0))


def flat_model(driver_stage, output_stage, driver_s21=4.0, i_bias=0.0):
    """Matched blocks, so h1 = driver_s21 and h2 = sqrt(100 / 50) sqrt(2) = 2."""
    return Model(two_port(), two_port(s21=driver_s21), two_port(), two_port(s21=math.sqrt(2)),
                 two_port(z0=(50, 100)), driver_stage, output_stage, i_bias=i_bias, vdd=2.5)


def write_wrdata(path, columns):
    return waves.write_wrdata(path, columns, digits=12)


def sp_columns(blocks):
    """S_i_j columns of two-ports numbered (1, 2), (3, 4) and so on."""
    columns = {"frequency": blocks[0].f}
    for index, block in enumerate(blocks):
        ports = (2 * index + 1, 2 * index + 2)
        for row, i in enumerate(ports):
            for column, j in enumerate(ports):
                columns[f"S_{i}_{j}"] = block.s[:, row, column]
    return columns


def sloped(centre, slope):
    return lambda f: centre * (1 + slope * (f - F0) / F0)


def tilted(centre, nepers_per_ghz):
    return lambda f: centre * np.exp(nepers_per_ghz * (f - F0) / 1e9)


# blocks with reflections, loss, phase and a slope, to embed and recover
def known_blocks():
    turn = lambda f: np.exp(-2j * np.pi * f / 400e9)
    balun = two_port(s11=0.15 + 0.05j, s12=lambda f: 0.85 * turn(f), s21=lambda f: 0.85 * turn(f),
                     s22=-0.1j)
    driver = two_port(s11=0.3 - 0.2j, s12=0.04j, s21=lambda f: sloped(3.0, -1.5)(f) * turn(f),
                      s22=0.25 + 0.3j)
    interstage = two_port(s11=-0.2, s12=lambda f: 0.8j * turn(f), s21=lambda f: 0.8j * turn(f),
                          s22=0.1 + 0.1j)
    core = two_port(s11=0.2j, s12=0.03, s21=lambda f: sloped(2.2, -1.0)(f) * turn(f),
                    s22=-0.3 + 0.1j)
    outmatch = two_port(s11=0.1, s12=lambda f: 0.9 * turn(f), s21=lambda f: 0.9 * turn(f),
                        s22=0.05j, z0=(50, 100))
    return balun, driver, interstage, core, outmatch


def write_run(folder, driver_stage, output_stage):
    balun, driver, interstage, core, outmatch = known_blocks()
    write_wrdata(folder / "passives.txt", sp_columns([balun, interstage, outmatch]))
    write_wrdata(folder / "driver_sp.txt", sp_columns([balun ** driver ** interstage]))
    write_wrdata(folder / "output_sp.txt", sp_columns([interstage ** core ** outmatch]))
    record = {"driver_stage": driver_stage.as_dict(), "output_stage": output_stage.as_dict(),
              "i_bias": 0.003, "vdd": 2.5, "f0": F0, "stage_gain": True}
    (folder / "model.json").write_text(json.dumps(record))
    return folder


def abcd_h(front, back, z_load):
    """vmid / a_inc from ABCD parameters: a 50 ohm source of EMF 2 a_inc, front,
    then back loaded by z_load."""
    a, b, c, d = (back.a[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    z_in = (a * z_load + b) / (c * z_load + d)
    a, b, c, d = (front.a[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    return 2 / (a + b / z_in + 50 * (c + d / z_in))


# ------------------------------------------------------------------------------
# Stage fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("falling", [False, True])
def test_fit_stage_recovers_rapp_ampm_and_current(falling):
    fitted = fit_stage(**transient(falling=falling))

    assert fitted.gain == pytest.approx(TRUE["gain"], rel=0.01)
    assert fitted.a_sat == pytest.approx(TRUE["a_sat"], rel=0.01)
    assert fitted.p == pytest.approx(TRUE["p"], rel=0.01)
    assert fitted.pm_alpha == pytest.approx(TRUE["pm_alpha"], rel=0.02)
    assert fitted.pm_beta == pytest.approx(TRUE["pm_beta"], rel=0.05)
    assert fitted.i_q == pytest.approx(TRUE["i_q"], rel=0.01)
    assert fitted.i_2 == pytest.approx(TRUE["i_2"], rel=0.02)
    assert fitted.i_4 == pytest.approx(TRUE["i_4"], rel=0.05)
    # the last window's centre lies 0.2 dB under the top of the ramp
    assert fitted.u_max == pytest.approx(3.0 * 10 ** (-0.2 / 20), rel=0.002)
    assert fitted.rms_db < 0.01 and fitted.rms_deg < 0.1 and fitted.rms_ma < 0.01

    # 1 dB point of the fitted curve against the closed form of the true one
    loss = lambda y: 20 * np.log10(abs(fitted.output(y)) / y) + 1
    y = brentq(loss, 1e-3, 10)
    assert abs(fitted.output(y)) == pytest.approx(
        rapp_p1db(TRUE["gain"], TRUE["a_sat"], TRUE["p"]), rel=0.01)


def test_stage_output_phase_and_current_hand_values():
    # u = 1: |z| = a_sat / 2^(1/(2p)), phase alpha / (1 + beta), current clipped at u_max
    known = stage(a_sat=0.5, p=2.0, pm_alpha=0.3, pm_beta=0.5, i_q=0.01, i_2=0.004, i_4=-0.001,
                  u_max=1.5)
    z = known.output(0.5j)
    assert abs(z) == pytest.approx(0.5 / 2 ** 0.25, rel=1e-12)
    assert np.angle(z) == pytest.approx(math.pi / 2 + 0.2, rel=1e-12)
    assert known.current(0.5) == pytest.approx(0.013, rel=1e-12)
    assert known.current(5.0) == pytest.approx(known.current(0.75), rel=1e-12)
    assert Stage(**known.as_dict()) == known


def test_fit_stage_refuses_bad_records():
    good = transient()
    cases = {
        "length": dict(good, v_out=good["v_out"][:-1]),
        "non-finite": dict(good, i_sup=np.where(np.arange(len(good["time"])) == 500, np.nan,
                                                good["i_sup"])),
        "increase": dict(good, time=good["time"][::-1]),
        "truncated": dict(good, stop=good["stop"] * 1.05),
        "windows": dict(good, stop=good["start"] + 7 * 4 / F0),
    }
    for match, record in cases.items():
        with pytest.raises(MeasureError, match=match):
            fit_stage(**record)


def test_fit_stage_refuses_record_cut_short():
    record = transient()
    cut = record["time"] < 0.8 * record["stop"]
    for name in ("time", "v_in", "v_out", "i_sup"):
        record[name] = record[name][cut]
    with pytest.raises(MeasureError, match="truncated"):
        fit_stage(**record)


def transient_columns(record):
    return {"time": record["time"], "v_in": record["v_in"], "v_out": record["v_out"],
            "i_sup": record["i_sup"]}


def fit_file(path, record):
    data = read_wrdata(path)
    return fit_stage(*(vector(data, name, path) for name in ("time", "v_in", "v_out", "i_sup")),
                     record["f0"], record["start"], record["stop"])


def test_fit_stage_reads_its_wrdata_file(tmp_path):
    record = transient(periods=200)
    path = tmp_path / "stage.txt"
    write_wrdata(path, transient_columns(record))
    assert fit_file(path, record).a_sat == pytest.approx(TRUE["a_sat"], rel=0.01)


@pytest.mark.parametrize("damage, match", [
    (lambda lines: lines[:len(lines) * 3 // 4], "truncated"),
    (lambda lines: lines[:len(lines) // 2] + [lines[len(lines) // 2][:30]], "cut"),
    (lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:], "not a number"),
    (lambda lines: [" ".join(line.split()[:3]) for line in lines], "i_sup"),
], ids=("short", "cut", "word", "column"))
def test_fit_stage_refuses_damaged_wrdata(tmp_path, damage, match):
    record = transient(periods=200)
    path = tmp_path / "stage.txt"
    write_wrdata(path, transient_columns(record))
    lines = damage(path.read_text().splitlines())
    path.write_text("\n".join(lines) + ("" if match == "cut" else "\n"))
    with pytest.raises(MeasureError, match=match):
        fit_file(path, record)


def test_fit_stage_refuses_unsettled_small_signal():
    # output doubled over the first two windows, as if the networks still rang
    record = transient()
    early = record["time"] < record["start"] + 8 / F0
    record["v_out"] = np.where(early, 2 * record["v_out"], record["v_out"])
    with pytest.raises(MeasureError, match="unsettled"):
        fit_stage(**record)


def test_fit_stage_refuses_drive_without_compression():
    # at u = 0.5 the true curve is 0.14 dB down
    with pytest.raises(MeasureError, match="undecided"):
        fit_stage(**transient(u_top=0.5))


def test_fit_stage_refuses_curve_that_is_not_rapp():
    # gain flat to a_sat / g, then an output that folds back as 1 / a^2
    knee = TRUE["a_sat"] / TRUE["gain"]
    fold = lambda a: TRUE["gain"] * np.where(a < knee, a, knee ** 3 / np.maximum(a, knee) ** 2)
    with pytest.raises(MeasureError, match="rms"):
        fit_stage(**transient(amam=fold))


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------

# Blocks are matched, so h1 = 4 and h2 = 2. The 1 dB point of a Rapp stage
# sits at an output of a_sat (10^(p/10) - 1)^(1/(2p)) 10^(-1/20), and the
# linear stage passes it on at its own gain.
#   driver a_sat 0.5 V at vmid: vout = 2 x 0.5 x 0.779416 = 0.779416 V (p = 2),
#     2 x 0.5 x 0.999749 = 0.999749 V (p = 20); Pout = vout^2 / 200
#     = 3.0374 mW (4.8251 dBm) and 4.9975 mW (6.9875 dBm)
#   output stage a_sat 0.8 V at vout: 0.8 x 0.779416 = 0.623533 V (p = 2),
#     0.8 x 0.999749 = 0.799799 V (p = 20), so 1.9440 mW (2.8869 dBm) and
#     3.1984 mW (5.0493 dBm)
@pytest.mark.parametrize("limiting, p, expected", [
    ("driver", 2.0, 4.8251), ("driver", 20.0, 6.9875),
    ("output", 2.0, 2.8869), ("output", 20.0, 5.0493),
])
def test_cascade_op1db_hand_value(limiting, p, expected):
    if limiting == "driver":
        model = flat_model(stage(a_sat=0.5, p=p), LINEAR)
    else:
        model = flat_model(LINEAR, stage(a_sat=0.8, p=p))
    h1, h2 = model.gains()
    assert h1 == pytest.approx(4.0, rel=1e-12) and h2 == pytest.approx(2.0, rel=1e-12)
    assert model.gain_db() == pytest.approx(10 * math.log10(64 / 2), abs=1e-9)
    assert model.op1db_dbm() == pytest.approx(expected, abs=0.05)


def test_supply_current_and_pae():
    # driver at u = 0.5: 20 + 8 x 0.25 = 22 mA; vmid = 0.25 / 1.0625^(1/4)
    # = 0.246239 V, so the output stage sits at u = 2 x 0.246239 / 4 = 0.123120
    # and draws 30 + 16 x 0.015158 = 30.2425 mA; less 5 mA of shared bias,
    # 47.2425 mA in all
    driver_stage = stage(a_sat=0.5, p=2.0, pm_alpha=0.3, i_q=0.020, i_2=0.008)
    output_stage = stage(a_sat=4.0, p=2.0, pm_alpha=-0.2, i_q=0.030, i_2=0.016)
    model = flat_model(driver_stage, output_stage, i_bias=0.005)
    assert model.quiescent_ma() == pytest.approx(45.0, rel=1e-12)

    a_inc = 0.25 / 4
    vmid, vout, i_sup = model.respond(a_inc)
    assert abs(vmid) == pytest.approx(0.25 / (1 + 0.5 ** 4) ** 0.25, rel=1e-12)
    assert i_sup == pytest.approx(0.0472425, rel=1e-5)

    result = model.sweep([10 * math.log10(a_inc ** 2 / 100 / 1e-3)])
    pav, pout = a_inc ** 2 / 100, abs(vout) ** 2 / 200
    assert result["isup_ma"][0] == pytest.approx(1e3 * i_sup, rel=1e-9)
    assert result["pae_pct"][0] == pytest.approx(100 * (pout - pav) / (2.5 * i_sup), rel=1e-9)

    # AM-PM: 0.3 x 0.5^2 - 0.2 x 0.123120^2 = 0.071968 rad
    assert result["phase_deg"][0] == pytest.approx(math.degrees(0.071968), abs=1e-4)


def test_sweep_refuses_supply_current_below_zero():
    model = flat_model(LINEAR, stage(a_sat=0.8, p=2.0, i_q=0.01), i_bias=0.05)
    with pytest.raises(MeasureError, match="supply current"):
        model.sweep([-20.0])


# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("alpha", [0.0, 0.5])
def test_two_tone_im3_hand_value(alpha):
    # Weak drive on p = 1: z = y (1 + (j alpha - 1/2) |y|^2 / a_sat^2). For two
    # tones of A at the linear output, |y|^2 y holds 3 A^3 at each tone and A^3
    # at each product, so a tone is A |1 + 3 (j alpha - 1/2) A^2 / a_sat^2| and
    # a product A^3 |j alpha - 1/2| / a_sat^2. At -50 dBm a tone, A = 8 x 0.00316
    # = 0.0253 V and A / a_sat = 0.0316.
    a_sat = 0.8
    model = flat_model(LINEAR, stage(a_sat=a_sat, p=1.0, pm_alpha=alpha))
    pav_dbm = -50.0
    linear = 8 * math.sqrt(100 * 1e-3 * 10 ** (pav_dbm / 10))
    tone = linear * abs(1 + 3 * (1j * alpha - 0.5) * linear ** 2 / a_sat ** 2)
    im3 = linear ** 3 * abs(1j * alpha - 0.5) / a_sat ** 2
    pout_tone, pout_im3 = model.two_tone(pav_dbm, 1e9)
    assert pout_tone == pytest.approx(10 * math.log10(tone ** 2 / 200 / 1e-3), abs=0.001)
    assert pout_im3 == pytest.approx(10 * math.log10(im3 ** 2 / 200 / 1e-3), abs=0.02)


def test_two_tone_worst_in_both_orders():
    # A driver gain rising with frequency, 0.87 dB a side at 0.5 GHz, makes the
    # upper tone and the upper product the larger; the mirrored slope swaps them.
    results = {}
    for slope in (0.2, -0.2):
        model = Model(two_port(), two_port(s21=tilted(4.0, slope)), two_port(),
                      two_port(s21=math.sqrt(2)), two_port(z0=(50, 100)),
                      stage(a_sat=0.5, p=2.0, pm_alpha=0.3), stage(a_sat=1.0, p=3.0),
                      i_bias=0.0, vdd=2.5)
        products = model.two_tone_products(-20.0, 1e9)
        results[slope] = model.two_tone(-20.0, 1e9)

        upper = slope > 0
        assert (products["im3_upper"] > products["im3_lower"] + 0.5) == upper
        assert (products["im3_lower"] > products["im3_upper"] + 0.5) == (not upper)
        assert results[slope][0] == min(products["tone_lower"], products["tone_upper"])
        assert results[slope][1] == max(products["im3_lower"], products["im3_upper"])
    assert results[0.2] == pytest.approx(results[-0.2], abs=1e-6)


def test_two_tone_refuses_spectrum_off_grid():
    # 128 envelope points reach 64 x 1.25 GHz = 80 GHz either side of 170 GHz
    model = flat_model(LINEAR, stage(a_sat=0.8, p=2.0))
    with pytest.raises(MeasureError, match="not covered"):
        model.two_tone(-10.0, 2.5e9)


# ------------------------------------------------------------------------------
# Networks and de-embedding
# ------------------------------------------------------------------------------

def test_deembedding_returns_embedded_blocks_and_gains():
    balun, driver, interstage, core, outmatch = known_blocks()
    passives = sp_columns([balun, interstage, outmatch])
    driver_sp = sp_columns([balun ** driver ** interstage])
    output_sp = sp_columns([interstage ** core ** outmatch])
    model = Model.fit(passives, driver_sp, output_sp, LINEAR, LINEAR, 0.0, 2.5,
                      stage_gain=False)

    assert np.allclose(model.driver.s, driver.s, atol=1e-10)
    assert np.allclose(model.core.s, core.s, atol=1e-10)
    assert np.allclose(model.chain.s, (balun ** driver ** interstage ** core ** outmatch).s,
                       atol=1e-10)
    assert list(model.chain.z0[0]) == [50, 100]
    through = (balun ** driver ** interstage) ** interstage.inv ** (interstage ** core ** outmatch)
    assert np.allclose(model.chain.s, through.s, atol=1e-10)

    # h1 and h1 h2 against ABCD parameters
    h1, h2 = model.gains(GRID)
    front, back = balun ** driver ** interstage, core ** outmatch
    assert np.allclose(h1, abcd_h(front, back, 100.0), rtol=1e-9)
    assert np.allclose(h1 * h2, abcd_h(model.chain, two_port(s21=1.0, s12=1.0, z0=(100, 100)),
                                       100.0), rtol=1e-9)
    assert np.allclose(h1 * h2, math.sqrt(2) * model.chain.s[:, 1, 0], rtol=1e-12)


def test_stage_gain_sets_carrier_level_and_keeps_shape():
    balun, driver, interstage, core, outmatch = known_blocks()
    passives = sp_columns([balun, interstage, outmatch])
    driver_sp = sp_columns([balun ** driver ** interstage])
    output_sp = sp_columns([interstage ** core ** outmatch])
    first, second = stage(1.0, 2.0, gain=1.7), stage(1.0, 2.0, gain=3.1)
    networks = Model.fit(passives, driver_sp, output_sp, first, second, 0.0, 2.5,
                         stage_gain=False)
    scaled = Model.fit(passives, driver_sp, output_sp, first, second, 0.0, 2.5)

    h1, h2 = scaled.gains()
    assert abs(h1) == pytest.approx(1.7, rel=1e-12)
    assert abs(h2) == pytest.approx(3.1, rel=1e-12)
    assert scaled.gain_db() == pytest.approx(20 * math.log10(1.7 * 3.1) - 10 * math.log10(2))

    # shape and phase from the networks
    for scaled_h, network_h in zip(scaled.gains(GRID), networks.gains(GRID)):
        assert np.allclose(scaled_h / network_h, scaled_h[0] / network_h[0], rtol=1e-12)
        assert np.allclose(np.angle(scaled_h), np.angle(network_h), atol=1e-12)
    assert abs(networks.gains()[0]) != pytest.approx(1.7, rel=0.01)


def test_gains_do_not_depend_on_internal_reference():
    # the same blocks referred to 25 ohm between them
    blocks = known_blocks()
    direct = Model(*blocks, LINEAR, LINEAR, 0.0, 2.5)
    renormalized = [block.copy() for block in blocks]
    for index, block in enumerate(renormalized):
        block.renormalize([50 if index == 0 else 25, 100 if index == 4 else 25])
    model = Model(*renormalized, LINEAR, LINEAR, 0.0, 2.5)
    assert model.z0m == 25
    for ours, theirs in zip(model.gains(GRID), direct.gains(GRID)):
        assert np.allclose(ours, theirs, rtol=1e-9)


def test_gains_interpolate_inside_grid_only():
    balun, driver, interstage, core, outmatch = known_blocks()
    model = Model(balun, driver, interstage, core, outmatch, LINEAR, LINEAR, 0.0, 2.5)
    below, above = model.gains(GRID[20]), model.gains(GRID[21])
    middle = model.gains((GRID[20] + GRID[21]) / 2)
    for index in (0, 1):
        assert middle[index] == pytest.approx((below[index] + above[index]) / 2, rel=1e-12)
    for outside in (GRID[0] * 0.99, GRID[-1] * 1.01):
        with pytest.raises(MeasureError, match="not covered"):
            model.gains(outside)


def test_model_refuses_mismatched_references():
    blocks = list(known_blocks())
    blocks[4] = two_port(z0=(50, 50))
    with pytest.raises(MeasureError, match="100 ohm"):
        Model(*blocks, LINEAR, LINEAR, 0.0, 2.5)
    blocks = list(known_blocks())
    blocks[2] = two_port(z0=(50, 75))
    with pytest.raises(MeasureError, match="differ in reference"):
        Model(*blocks, LINEAR, LINEAR, 0.0, 2.5)


def test_network_refuses_missing_vector():
    columns = sp_columns([two_port(s21=2.0)])
    del columns["S_2_1"]
    with pytest.raises(MeasureError, match="S_2_1"):
        network(columns, (1, 2), (50, 50), "driver_sp")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

DRIVER = stage(a_sat=0.6, p=2.0, pm_alpha=0.2, pm_beta=0.4, i_q=0.02, i_2=0.005)
OUTPUT = stage(a_sat=1.2, p=3.0, pm_alpha=-0.1, pm_beta=0.2, i_q=0.045, i_2=0.02, i_4=-0.001)


def test_from_run_matches_direct_fit(tmp_path):
    model = Model.from_run(write_run(tmp_path, DRIVER, OUTPUT))
    balun, driver, interstage, core, outmatch = known_blocks()
    direct = Model(balun, driver, interstage, core, outmatch, DRIVER, OUTPUT, 0.003, 2.5,
                   stage_gain=True)
    assert model.as_dict() == direct.as_dict()
    assert model.op1db_dbm() == pytest.approx(direct.op1db_dbm(), abs=1e-6)
    assert np.allclose(model.gains(GRID)[0], direct.gains(GRID)[0], rtol=1e-9)


def cut_mid_line(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def put_word(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan_value", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_vector(path):
    lines = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, name in enumerate(lines[0]) if name != "S_2_1"]
    path.write_text("\n".join(" ".join(line[index] for index in keep) for line in lines) + "\n")


@pytest.mark.parametrize("name, damage, match", [
    ("driver_sp.txt", cut_mid_line, "cut"),
    ("output_sp.txt", put_word, "not a number"),
    ("driver_sp.txt", drop_vector, "S_2_1"),
    ("passives.txt", Path.unlink, "no such file"),
    ("model.json", lambda path: path.write_text('{"driver_stage": {"gain": 1.0,'), "cannot read"),
    ("model.json", lambda path: path.write_text(path.read_text().replace('"vdd"', '"vcc"')),
     "vdd"),
    ("model.json", lambda path: path.write_text(path.read_text().replace('"p": 2.0', '"q": 2.0')),
     "driver_stage"),
    ("model.json", lambda path: path.write_text(path.read_text().replace('"p": 3.0', '"p": "3"')),
     "number"),
], ids=("cut", "word", "column", "file", "json", "key", "field", "string"))
def test_from_run_refuses_damaged_files(tmp_path, name, damage, match):
    write_run(tmp_path, DRIVER, OUTPUT)
    damage(tmp_path / name)
    with pytest.raises(MeasureError, match=match):
        Model.from_run(tmp_path)
