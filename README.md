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
              |              |              vcc   (ctap)     vcb ib enb cbgnd--strap coil--gnd
   +----------+--+      +----+----+                              |   |
   | drive_bias  |<-ibd-|   ref   |-ibo-------------------------------+      decap: vcc bank
   +-------------+      |  (en,   |-enb--> drive_bias, cbdiv, core          vcc via bond-wire model (bench)
   iref, en ----------->|   enb)  |
                        +---------+      cbdiv: regulated 2 VBE -> vcb, pulled to gnd when off
```

## Results

The table below is the specification's part of `signoff run signoff/karvo.toml`
in the CI run recorded in `doc/records/ci_run.txt`. Every figure is from the
schematic (no block is extracted yet) and is the worst over the four corners
unless the row names one corner. Rows not met are listed in `signoff/pending`
with their reasons.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21, 165 to 175 GHz | 11 dB min | -0.08 dB (12.30 dB at tt) | slow_hot | missed |
| S11, 165 to 175 GHz | -7 dB max | -15.9 dB | slow_hot | met |
| Rollet K, 1 to 300 GHz | 1 min | 124 | fast_cold | met |
| \|delta\|, 1 to 300 GHz | 1 max | 0.988 | tt | met |
| S21 over 10 mismatch samples | 11 dB min | 11.42 dB | tt | met |
| OP1dB at 170 GHz | 5 dBm min | 0.94 dBm (8.24 dBm at tt) | slow_hot | missed |
| OP1dB at 170 GHz, typical | 5 dBm min | 8.24 dBm | tt | met |
| Peak PAE, typical | 5 % min | 4.75 % | tt | missed |
| Gain step from L_m, typical | 1.5 dB min | -6.63 dB | tt | missed |
| DC power, typical | 200 mW max | 127.0 mW | tt | met |
| DC power over 10 mismatch samples | 200 mW max | 142.2 mW | tt | met |
| Start-up settling | 1000 ns max | 135 ns | slow_cold | met |
| Model agreement on OP1dB | 1 dB max | not built | | pending |
| Stretch: OP1dB, typical | 9 dBm | 8.24 dBm | tt | missed (gates nothing) |
| Stretch: Psat, typical | 11 dBm | 10.15 dBm | tt | missed (gates nothing) |

## Tools

The project needs the `signoff` command, which is the project's sign-off and
is installed on the chip image with ngspice 45 and the IHP SG13G2 PDK under
`$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. The
Python code needs numpy, scipy, scikit-rf, matplotlib and pytest, which
`make` installs into `build/venv`.

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs the typical benches (`signoff sim ... --corner tt`) and prints the results table; it exits 1 while a row is missed at tt |
| `make test` | pytest, then the core's layout and extraction, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core into `build/layout/karvo_core.gds` |
| `make extracted` | extracts the core and names its arrays as the schematic does (`build/layout/karvo_core.spice`), which `signoff/karvo.toml` simulates |
| `make layout-png` | redraws `doc/karvo_core_layout.png` from the GDS |
| `make lm-sweep` | records the L_m sweep of the output stage in `doc/records/` |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block; `karvo_pa.sp` is the top level |
| `passives/` | lumped coil and transformer models, balun, interstage and output match |
| `benches/` | ngspice decks that the sign-off runs |
| `karvo/` | measurement code (K, delta, compression, PAE, L_m sizing) and record scripts |
| `layout/` | klayout.db generator of the core, the extraction's renaming and the layout picture |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurement code |
| `doc/` | design review, design notes and records |
