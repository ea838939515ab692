# ------------------------------------------------------------------------------
# crossings.py
# Block benches at the corner crossings, outside CI
# ------------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/crossings")

# the crossings that the specification's ranges allow beside the sign-off's
# own corners: fast and hot at low supply, slow and cold at high supply, and
# the passives against the transistors
CROSSINGS = '''
[[corner]]
name    = "fast_hot_low"
process = "ff"
vdd     = 2.375
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "slow_cold_high"
process = "ss"
vdd     = 2.625
temp    = 0
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "hbt_slow_rc_fast"
process = "tt"
vdd     = 2.5
temp    = 27
res     = "bcs"
cap     = "bcs"
hbt     = "wcs"

[[corner]]
name    = "hbt_fast_rc_slow"
process = "tt"
vdd     = 2.5
temp    = 27
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"
'''
CORNERS = re.findall(r'name    = "(\w+)"', CROSSINGS)

# the shortest bench of each block, and the whole amplifier's main figures
BENCHES = ("bias", "cbdiv", "driver", "lm", "sp", "dcpower", "startup", "compress")


def scratch_config(config):
    """A copy of the configuration whose limits carry the crossings too.

    The copy lives under build/ and is never committed, because the lock
    check compares the project's limits with the lock.
    """
    WORK.mkdir(parents=True, exist_ok=True)
    text = Path(config).read_text()
    match = re.search(r'^include\s*=\s*"([^"]+)"', text, flags=re.M)
    if not match:
        raise SystemExit(f"crossings: {config} includes no limits file")
    limits = WORK / Path(match[1]).name
    limits.write_text(Path(match[1]).read_text() + CROSSINGS)
    copy = WORK / Path(config).name
    copy.write_text(text.replace(match[0], f'include = "{limits}"'))
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.crossings")
    parser.add_argument("--config", default="signoff/karvo.toml")
    parser.add_argument("--record", default="doc/records/crossings.txt")
    parser.add_argument("--cores", type=int, default=6)
    args = parser.parse_args(argv)

    copy = scratch_config(args.config)
    command = ["signoff", "sim", str(copy), *BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(args.cores), "--out", str(WORK / "out")]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)

    # every bench must have printed its figures at every crossing
    lines = done.stdout.splitlines()
    figures = [line for line in lines if re.match(rf"({'|'.join(BENCHES)}) \w+: ", line)]
    rows = [line for line in lines if line.startswith("row ")]
    missing = [f"{bench} {corner}" for bench in BENCHES for corner in CORNERS
               if not any(line.startswith(f"{bench} {corner}: ") and "=" in line
                          for line in figures)]

    record = [
        "Block benches at the corner crossings",
        "=====================================",
        "",
        f"Made by `make crossings` (karvo/crossings.py) on {datetime.date.today()}, outside CI.",
        "The command below ran on a copy of signoff/karvo.toml whose limits carry",
        "the four crossings as extra corners; every figure is from the extracted",
        "core and the schematic of the other blocks.",
        "",
        "    " + " ".join(command),
        "",
        "| Crossing | Process | Supply | Temperature | hbt | res, cap |",
        "|---|---|---|---|---|---|",
    ]
    for block in re.findall(r'\[\[corner\]\]\n(.*?)(?=\n\n|\Z)', CROSSINGS, flags=re.S):
        keys = dict(re.findall(r'(\w+)\s*=\s*"?([\w.]+)"?', block))
        record.append(f"| {keys['name']} | {keys['process']} | {keys['vdd']} V | {keys['temp']} C "
                      f"| {keys['hbt']} | {keys['res']}, {keys['cap']} |")
    record += ["", "Figures, as the benches printed them:", ""]
    record += ["    " + line for line in figures]
    record += ["", "Rows of the sign-off configuration at the crossings:", ""]
    record += ["    " + line for line in rows]
    if missing:
        record += ["", "Benches that printed no figures (failed runs):", ""]
        record += ["    " + item for item in missing]
    Path(args.record).write_text("\n".join(record) + "\n")
    return 1 if missing or done.returncode not in (0, 1) else 0


if __name__ == "__main__":
    sys.exit(main())
