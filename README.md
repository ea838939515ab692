# Karvo

Karvo is a D-band power amplifier IP for the transmit path of a 170 GHz
point-to-point backhaul radio in IHP SG13G2. It is a two-stage differential
cascode of npn13G2 devices. A series inductance L_m between the common-emitter
and common-base devices of the output stage resonates the middle node, and a
cap_cmim decap beside each common-base base holds that base at RF ground. A
50 ohm single-ended input drives the driver cascode through a balun, an
interstage transformer couples it to the output cascode, and an output
transformer drives a 100 ohm differential load.

```
          +-------+     +---------+     +------------+     +-------------------------+     +--------+
 rfin --->| balun |====>| driver  |====>| interstage |====>| core: output cascode,   |====>| output |===> outp/outn
  50 ohm  +---+---+     | cascode |     | transformer|     | its mirror, CB decaps   |     | match  |     100 ohm diff
              | ctap    +----+----+     +-----+------+     +--+---+---+---+---+------+     +---+----+
              |              | vcb        pct | sct ctap    |   |   |   |   |               | pct
              |              |                |    +--------+   |   |   |   +== L_m coils ==+
              |              |              vcc   (ctap)     vcb ib enb gnd
   +----------+--+      +----+----+                              |   |
   | drive_bias  |<-ibd-|   ref   |-ibo-------------------------------+      decap: vcc bank
   +-------------+      |  (en,   |-enb--> drive_bias, cbdiv, core          vcc via bond-wire model (bench)
   iref, en ----------->|   enb)  |
                        +---------+      cbdiv: regulated 2 VBE -> vcb, pulled to gnd when off
```

## Results

The table below is the specification's part of `signoff run signoff/karvo.toml`
in the CI run recorded in `doc/records/ci_run.txt`, with the project's row on
peak PAE with the drive held beside the ramp's. The output stage (the
core) is simulated from its extracted layout and every other block from its
schematic, so each transistor figure is marked extracted. The model's
figures come from the behavioural model fitted at the same corner. A figure
is the worst over the five corners unless the row names one corner. Rows not
met are listed in `signoff/pending` with their reasons, and
`doc/datasheet.rst` gives every figure at every corner.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| S21, 165 to 175 GHz | 11 dB min | 0.78 dB (12.33 dB at tt) | slow_hot | extracted | missed, out of reach by the gain bound; also below 11 dB with typical devices at 85 C, at both supply ends |
| S11, 165 to 175 GHz | -7 dB max | -14.35 dB | fast_hot | extracted | met |
| Rollet K, 1 to 300 GHz | 1 min | 72.5 | fast_cold | extracted | met |
| \|delta\|, 1 to 300 GHz | 1 max | 0.989 | every corner | extracted | met |
| S21 over 10 mismatch samples | 11 dB min | 11.23 dB | tt | extracted | met |
| OP1dB at 170 GHz | 5 dBm min | 0.66 dBm (7.53 dBm at tt) | slow_hot | extracted | missed, out of reach by the gain bound |
| OP1dB at 170 GHz, typical | 5 dBm min | 7.53 dBm | tt | extracted | met |
| Peak PAE, typical | 5 % min | 5.11 % | tt | extracted | met |
| Peak PAE with the drive held, typical (project row) | 5 % min | 5.21 % | tt | extracted | met |
| Gain step from L_m, typical | 1.5 dB min | 1.65 dB | tt | extracted | met |
| L_m against the formula | 10 % max | 9.74 % | tt | extracted, L_m fitted to EM | met |
| DC power, typical | 200 mW max | 125.4 mW | tt | extracted | met |
| DC power over 10 mismatch samples | 200 mW max | 135.6 mW | tt | extracted | met |
| Start-up settling | 1000 ns max | 288 ns | slow_cold | extracted | met |
| vcb loop phase margin | 45 deg min | 72.8 deg | slow_hot | extracted | met |
| Model against transistors on OP1dB | 1 dB max | 0.41 dB | fast_cold | model and extracted | met |
| Stretch: OP1dB, typical | 9 dBm | 7.53 dBm | tt | extracted | missed (gates nothing) |
| Stretch: Psat, typical | 11 dBm | 10.70 dBm | tt | extracted | missed (gates nothing) |

L_m and the output transformer are drawn and fitted to EM (`make em`,
`doc/records/em_lm_coil.txt` and `em_out_xfmr.txt`); the balun and the
interstage are still lumped models with an assumed Q of 12. The gain bound
(`make gmax-bound`, `doc/records/gmax_bound.csv`) adds the driver's Gmax and
the output stage's Gmax in its networks and subtracts the balun's least
loss. On the fitted design it stays below 11 dB at slow_cold (8.34 dB) and
slow_hot (3.13 dB), which is why S21 and OP1dB can't be met there with two
stages.

The absolute maximum continuous input is 8 dBm available at rfin, where tt
reaches its saturated output. At that input the fast corners draw about
2.8 mA a unit in the output stage, and tt about 2.1 mA, over the process
specification's current density in the drawn core's CB emitter join (and at
the fast corners its collector exits). This is listed in `signoff/pending`
with three recorded attempts, as is the common-mode K of each stage. The CE
collector now peaks at 1.44 V (fast_cold), within the 1.5 V swing budget.

In the same CI run the model's own OP1dB at 170 GHz is 7.91 dBm at tt
(model), and its quiescent supply current 50.1 mA (model), which the
project's row model_quiescent bands so that a halved output mirror fails it. A fitted
model is used from Python with the run folder of the model bench:

```python
from karvo.model import Model
model = Model.from_run("build/signoff/karvo/spec/model/tt")
print(model.op1db_dbm(170e9), model.sweep([-20, 0], 165e9)["pout_dbm"])
```

## Tools

The project needs the `signoff` command, which is the project's sign-off and
is installed on the chip image with ngspice 45 and the IHP SG13G2 PDK under
`$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. The
Python code needs numpy, scipy, scikit-rf, matplotlib (with pillow, which
the plots use directly) and pytest, which `make` installs into `build/venv`.

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs the typical benches (`signoff sim ... --corner tt`) side by side, one core each and no more at once than the machine has cores, and prints the results table in the order of `BENCHES` in the Makefile. It exits 1 while a row is missed at tt. A whole run took 5 min 22 s of wall time (12 min 49 s of CPU) on 2026-12-21 on a machine of 8 cores that other jobs shared, at commit 6261334 |
| `make test` | pytest, then the core's layout and extraction, the kit's DRC deck and the project's reading of rules M1.e and TV1.d on the drawn output stage (the check of `make passives-drc`, on the layout just drawn), then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core into `build/layout/karvo_core.gds`, then the L_m joins and the output transformer from its pads, and the three together into `build/layout/karvo_output_stage.gds` |
| `make passives-drc` | runs the kit's KLayout DRC deck on one thread on `karvo_output_stage` (core, L_m joins and output transformer), then reads rules M1.e and TV1.d in full on it (`karvo/drc.py`: the deck passes a space under 0.22 um between two Metal1 lines that are both wider than 0.3 um, and a TopVia1 that crosses the edge of its TopMetal1), and fails on any violation of either |
| `make extracted` | extracts the core and names its arrays as the schematic does (`build/layout/karvo_core.spice`), which `signoff/karvo.toml` simulates |
| `make layout-png` | redraws `doc/karvo_core_layout.png` from the GDS |
| `make lm-sweep` | records the L_m sweep of the output stage at tt in `doc/records/`: S21 in its networks and the maximum available gain at its own terminals, with L_m and tied |
| `make gmax-bound` | records the chain's gain bound at 170 GHz over the corners in `doc/records/gmax_bound.csv` |
| `make crossings` | runs the block benches at the corner crossings, outside CI, into `doc/records/crossings.txt` |
| `make core-current-density` | measures every DC path of the drawn core against the process specification's current-density limits at the currents of the compress and vcbhold benches at the five corners, at the rated input of 8 dBm, and each HBT's distance to a substrate tie, into `doc/records/core_current_density.txt` |
| `make held` | holds the 170 GHz drive at tt at the ramp's peak-PAE level and 1 dB either side until the junctions settle (65 ns each, three runs side by side), records PAE at the chip's vcc and at the supply source in `doc/records/held_pae.txt`, and writes the preset junction temperatures of the CI bench held into `benches/held_preset.sp` |
| `make step-study` | runs the compress deck at tt at its step, twice it and half of it, into `doc/records/step_study.txt` |
| `make am-pm` | fits the model at tt, slow_hot and fast_cold and records AM-AM and AM-PM from 160 to 180 GHz in `doc/records/am_pm.csv` and `am_pm.png` |
| `make im3` | records two-tone IM3 at 170 GHz, tones 100 MHz and 1 GHz apart, from the model in `doc/records/im3.csv` and `im3.png` |
| `make touchstone` | runs the sp bench at every corner and writes `build/touchstone/karvo_CORNER.s2p` |
| `make plots` | redraws the datasheet's S-parameter and compression plots in `doc/plots/` |
| `make em-venv` | builds the EM venv `build/em-venv` (EMerge, about 2.3 GB) from `em/requirements.txt` when it is missing or older than that file |
| `make em` | sweeps every EM structure from 10 to 300 GHz under the machine's EM lock on two threads and fits it (`karvo.em_fit`): the L_m coil (`make em-lm`: `build/em/lm_coil.s24p`, `doc/records/em_lm_coil.txt`) and the output transformer (`make em-out-xfmr`: `build/em/out_xfmr.s8p`, `doc/records/em_out_xfmr.txt`); it fails when a frequency or a fit fails. Never in CI |
| `make em-mesh-check` | solves the L_m structure on the sweep's mesh and a finer one at 60, 170 and 280 GHz into `doc/records/em_mesh_check.txt` |
| `signoff sim signoff/karvo.toml model --corner tt` | fits the behavioural model at one corner and compares its OP1dB with the transistors' |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block; `karvo_pa.sp` is the top level |
| `passives/` | lumped coil and transformer models (with the form that the EM fit fills in), balun, interstage and output match |
| `benches/` | ngspice decks that the sign-off runs; `benches/model/` holds the model bench's block decks |
| `karvo/` | measurement code (K, delta, compression, PAE, L_m sizing), the behavioural model and its bench, the EM fit (`em_fit.py`), the DRC report reader and record scripts |
| `em/` | EM structures of the drawn passives on the kit's stack (EMerge, own venv, never in CI) and the venv's pinned requirements |
| `layout/` | klayout.db generators of the core, the L_m join and the output transformer, their assembly, the extraction's renaming and the layout picture |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurement code, the model, the records and the plots; planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, plots and records |
