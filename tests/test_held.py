# ------------------------------------------------------------------------------
# test_held.py
# Known-answer tests of the held-drive measurements
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from waves import jittered_time, write_wrdata

from karvo import held
from karvo.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

F0 = 170e9
PERIOD = 1 / F0

# drive EMF 0.7 V peak into 50 ohm: Pav = 0.49 / 400 = 1.225 mW
# load voltage 1.6 V peak across 100 ohm: Pout = 2.56 / 200 = 12.8 mW
# supply 175 mW at the chip and 200 mW at the source:
# PAE = 11.575 / 175 = 6.6143 % and 11.575 / 200 = 5.7875 %
EMF = 0.7
VOUT = 1.6
PCHIP = 0.175
PSRC = 0.200


def held_wave(periods=400, points=200, seed=3, rate=2e7, early_gain=1.0):
    """A held-drive record on a jittered grid, with a second harmonic on the
    output and ripple on the supplies, and a junction temperature that rises
    at rate K/s. Before the last 100 periods the output is early_gain times
    its final amplitude. Linear interpolation between the points reads the
    output about 0.2 % low at 65 points a period, so the known-answer tests
    take 200."""
    time = jittered_time(F0, 0, periods, points, seed)
    omega = 2 * np.pi * F0
    late = time >= time[-1] - 100 * PERIOD
    amplitude = VOUT * np.where(late, 1.0, early_gain)
    return {
        "time": time,
        "vs": EMF * np.sin(omega * time),
        "vout": amplitude * np.sin(omega * time - 0.7) + 0.2 * np.sin(2 * omega * time + 0.3),
        "pchip": PCHIP + 0.03 * np.sin(2 * omega * time),
        "psrc": PSRC + 0.01 * np.cos(2 * omega * time),
        "tce": 21.0 + rate * time + 0.01 * np.sin(2 * omega * time),
        "tcb": 26.0 - rate * time,
    }


def figures_of(wave, stop=None, span=100 * PERIOD):
    return held.held_figures(wave["time"], wave["vs"], wave["vout"], wave["pchip"],
                             wave["psrc"], stop=wave["time"][-1] if stop is None else stop,
                             span=span)


# ------------------------------------------------------------------------------
# PAE, powers and gain
# ------------------------------------------------------------------------------

def test_held_figures_known_powers():
    figures = figures_of(held_wave())
    assert figures["pav_dbm"] == pytest.approx(10 * math.log10(1.225), abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(12.8), abs=0.01)
    assert figures["gain_db"] == pytest.approx(10 * math.log10(12.8 / 1.225), abs=0.01)
    assert figures["pdc_chip_mw"] == pytest.approx(175, rel=1e-4)
    assert figures["pdc_src_mw"] == pytest.approx(200, rel=1e-4)
    assert figures["pae_chip_pct"] == pytest.approx(11.575 / 175 * 100, abs=0.01)
    assert figures["pae_src_pct"] == pytest.approx(11.575 / 200 * 100, abs=0.01)


def test_held_figures_take_the_last_span_only():
    # the output was twice as large before the last 100 periods
    figures = figures_of(held_wave(early_gain=2.0))
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(12.8), abs=0.01)

    # a span reaching back into it reads more
    wide = figures_of(held_wave(early_gain=2.0), span=200 * PERIOD)
    assert wide["pout_dbm"] > figures["pout_dbm"] + 2


def test_held_figures_refuse_a_truncated_record():
    wave = held_wave()
    with pytest.raises(MeasureError, match="truncated"):
        figures_of(wave, stop=wave["time"][-1] + 10 * PERIOD)


def test_held_figures_refuse_a_span_longer_than_the_record():
    with pytest.raises(MeasureError, match="before the record"):
        figures_of(held_wave(periods=50))


@pytest.mark.parametrize("name", ["pchip", "psrc"])
def test_held_figures_refuse_an_unpowered_supply(name):
    wave = held_wave()
    wave[name] = -wave[name]
    with pytest.raises(MeasureError, match="must be positive"):
        figures_of(wave)


def test_held_figures_refuse_nan():
    wave = held_wave()
    wave["vout"][len(wave["vout"]) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        figures_of(wave)


# ------------------------------------------------------------------------------
# Junction drift
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, sign", [("tce", 1), ("tcb", -1)])
def test_drift_of_a_ramp_in_either_direction(name, sign):
    wave = held_wave(rate=2e7)
    rate = held.drift(wave["time"], wave[name], wave["time"][-1], 100 * PERIOD, 200 * PERIOD)
    assert rate == pytest.approx(sign * 2e7, rel=1e-3)


def test_drift_of_a_settled_signal_is_nil():
    wave = held_wave(rate=0)
    rate = held.drift(wave["time"], wave["tce"], wave["time"][-1], 100 * PERIOD, 200 * PERIOD)
    assert abs(rate) < 1e3


def test_drift_refuses_a_short_or_truncated_record():
    wave = held_wave()
    stop = wave["time"][-1]
    with pytest.raises(MeasureError, match="before the record"):
        held.drift(wave["time"], wave["tce"], stop, 100 * PERIOD, 350 * PERIOD)
    with pytest.raises(MeasureError, match="truncated"):
        held.drift(wave["time"], wave["tce"], stop + 1e-12, 100 * PERIOD, 200 * PERIOD)


# ------------------------------------------------------------------------------
# Peak-PAE level of the ramp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_peak_level_in_either_order(order):
    pav = np.array([0.1, 0.2, 0.5, 1.0, 2.0, 4.0])[::order] * 1e-3
    pae = np.array([0.01, 0.03, 0.05, 0.064, 0.06, 0.04])[::order]
    pav_dbm, pae_pct = held.peak_level(SimpleNamespace(pav=pav, pae=pae))
    assert pav_dbm == pytest.approx(0.0, abs=1e-9)
    assert pae_pct == pytest.approx(6.4)


def test_peak_level_refuses_a_peak_at_the_edge():
    with pytest.raises(MeasureError, match="last window"):
        held.peak_level(SimpleNamespace(pav=np.array([1e-3, 2e-3, 3e-3]),
                                        pae=np.array([0.01, 0.02, 0.03])))


def test_peak_level_refuses_garbled_series():
    with pytest.raises(MeasureError, match="equal"):
        held.peak_level(SimpleNamespace(pav=np.array([1e-3, 2e-3]), pae=np.array([0.01])))
    with pytest.raises(MeasureError, match="finite"):
        held.peak_level(SimpleNamespace(pav=np.array([1e-3, np.nan, 3e-3]),
                                        pae=np.array([0.01, 0.02, 0.01])))


# ------------------------------------------------------------------------------
# npn13G2 instances of a netlist
# ------------------------------------------------------------------------------

NETLIST = """\
* a two-level amplifier
.subckt stage in out gnd params: m={2 * 3}
XQ1 out in gnd gnd npn13G2 Nx=1 m=4
XR1 in gnd gnd rsil w=1u l={0.5 * 2}u b=0 m=1
* XQ9 out in gnd gnd npn13G2 Nx=1 m=1
.ends stage
.subckt top in out vcc gnd
Xa in mid gnd
+ stage
Xb mid out gnd stage m=1
XQ2 vcc
+ mid gnd gnd npn13G2 Nx=1
.ends top
Xdut in out vcc 0 top
.control
let x = 1
XQ7 a b c d npn13G2
.endc
.end
"""


def test_instances_of_a_nested_netlist():
    assert sorted(held.instances_of(NETLIST)) == ["xdut.xa.xq1", "xdut.xb.xq1", "xdut.xq2"]


def test_instances_of_refuses_a_netlist_without_any():
    with pytest.raises(MeasureError, match="no instance"):
        held.instances_of(NETLIST.replace("npn13G2", "pnpMPA"))
    with pytest.raises(MeasureError, match="continuation"):
        held.instances_of("+ XQ1 a b c d npn13G2\n")


def test_instances_of_the_top_level():
    text = (ROOT / "cells/karvo_pa.sp").read_text() + "Xpa rfin outp outn iref en vcc 0 karvo_pa\n"
    for name in ("core", "driver", "drive_bias", "cbdiv"):
        text += (ROOT / f"cells/karvo_{name}.sp").read_text()
    nodes = held.instances_of(text)
    assert "xpa.xcore.xq1" in nodes and "xpa.xcore.xq3" in nodes
    assert "xpa.xdrv.xq4" in nodes and "xpa.xcbdiv.xq1" in nodes
    assert len(nodes) == len(set(nodes))


# ------------------------------------------------------------------------------
# Decks, preset and run folders
# ------------------------------------------------------------------------------

def test_level_deck_sets_include_length_and_nodes():
    text = (ROOT / "benches/held.sp").read_text()
    deck = held.level_deck(text, "level_low.sp", 65e-9, 5e-9, ["xpa.xcore.xq1", "xpa.xdrv.xq3"])
    assert ".include level_low.sp" in deck and "held_preset.sp" not in deck
    assert re.search(r"^\.param held_step=0\.09p held_stop=65n held_span=1n held_gap=5n$", deck,
                     flags=re.M)
    assert "meas tran tjl_1 avg v(xpa.xdrv.xq3.t)" in deck
    assert held.deck_times(deck) == pytest.approx((65e-9, 5e-9))


def test_level_deck_refuses_a_deck_without_its_lines():
    text = (ROOT / "benches/held.sp").read_text()
    with pytest.raises(SystemExit):
        held.level_deck(text.replace(".include held_preset.sp", ""), "level_low.sp", 65e-9, 5e-9)
    with pytest.raises(SystemExit):
        held.level_deck(re.sub(r"held_gap=\S+", "", text), "level_low.sp", 65e-9, 5e-9)


def test_preset_names_its_generator_and_every_node():
    text = held.preset_text(0.8411, {"xpa.xcore.xq1": 21.4681, "xpa.xcore.xq3": 25.8}, 65e-9)
    head = text.splitlines()[:4]
    assert any("Generated by make held (karvo/held.py)" in line for line in head)
    assert ".param held_pav=0.8411" in text
    values = dict(re.findall(r"^\.ic v\((\S+)\.t\)\s*=\s*(\S+)$", text, flags=re.M))
    assert values == {"xpa.xcore.xq1": "21.468", "xpa.xcore.xq3": "25.800"}
    assert text.endswith("\n")


def write_run(folder, wave, log):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "held.txt", {name: wave[name] for name in
                                       ("time", "vs", "vout", "pchip", "psrc", "tce", "tcb")})
    (folder / "run.log").write_text(log)


LOG = """\
pae_chip_pct = 6.614
pae_src_pct = 5.788
pout_dbm = 11.07
tj_ce_k             =  2.100000e+01 from=  1.0e-08 to=  1.1e-08
tj_ce_k = 21.0
tj_cb_k = 26.0
tj_ce_drift_k_ns = 0.02
tj_cb_drift_k_ns = -0.02
tj_drift_k_ns = 0.02
"""


def test_run_figures_from_a_run_folder(tmp_path):
    wave = held_wave(periods=1000, points=64, rate=2e7)
    write_run(tmp_path, wave, LOG)
    figures = held.run_figures(tmp_path, 1000 * PERIOD, 400 * PERIOD)
    assert figures["pae_chip_pct"] == pytest.approx(6.614, abs=0.03)
    assert figures["tj_ce_drift_k_ns"] == pytest.approx(0.02, rel=1e-3)
    assert figures["tj_cb_drift_k_ns"] == pytest.approx(-0.02, rel=1e-3)
    assert figures["deck_pae_src_pct"] == pytest.approx(5.788)
    assert held.disagreements(figures) == []


def test_disagreement_with_the_deck_is_reported(tmp_path):
    wave = held_wave(periods=1000, points=64, rate=2e7)
    write_run(tmp_path, wave, LOG.replace("pae_chip_pct = 6.614", "pae_chip_pct = 13.2"))
    problems = held.disagreements(held.run_figures(tmp_path, 1000 * PERIOD, 400 * PERIOD))
    assert len(problems) == 1 and "pae_chip_pct" in problems[0]


def test_run_figures_refuse_a_cut_waveform(tmp_path):
    wave = held_wave(periods=1000, points=64)
    write_run(tmp_path, wave, LOG)
    path = tmp_path / "held.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasureError, match="cut short"):
        held.run_figures(tmp_path, 1000 * PERIOD, 400 * PERIOD)


def test_run_figures_refuse_a_garbled_waveform(tmp_path):
    wave = held_wave(periods=1000, points=64)
    write_run(tmp_path, wave, LOG)
    path = tmp_path / "held.txt"
    lines = path.read_text().splitlines(True)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        held.run_figures(tmp_path, 1000 * PERIOD, 400 * PERIOD)


def test_run_figures_refuse_a_run_that_stopped_early(tmp_path):
    wave = held_wave(periods=1000, points=64)
    write_run(tmp_path, wave, LOG)
    with pytest.raises(MeasureError, match="truncated"):
        held.run_figures(tmp_path, 1200 * PERIOD, 400 * PERIOD)


def test_run_figures_refuse_a_log_with_measure_lines_only(tmp_path):
    wave = held_wave(periods=1000, points=64)
    write_run(tmp_path, wave, LOG.replace("tj_ce_k = 21.0\n", ""))
    with pytest.raises(MeasureError, match="no line for tj_ce_k"):
        held.run_figures(tmp_path, 1000 * PERIOD, 400 * PERIOD)


def test_run_figures_refuse_a_log_without_figures(tmp_path):
    wave = held_wave(periods=1000, points=64)
    write_run(tmp_path, wave, "pae_chip_pct = 6.614\n")
    with pytest.raises(MeasureError, match="no line for"):
        held.run_figures(tmp_path, 1000 * PERIOD, 400 * PERIOD)
