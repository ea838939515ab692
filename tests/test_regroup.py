# ------------------------------------------------------------------------------
# test_regroup.py
# Extracted core renamed as its schematic
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """.subckt core a b e c gnd
XQ1 c b gnd gnd npn13G2 Nx=1 m=3
XQ5 a b e gnd npn13G2 Nx=1 m=1
XC4 c gnd cap_cmim w=5.1e-6 l=5.1e-6
XM1 a b gnd gnd sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2
+ as=3.4e-12 ad=1.9e-12
.ends core
"""

EXTRACTED = """* core, extracted by Magic
.subckt core a b e c gnd
X0 c gnd cap_cmim l=5.1u w=5.1u
X1 gnd b a gnd sg13_hv_nmos w=5u l=0.45u
X2 a b gnd gnd sg13_hv_nmos w=5u l=0.45u
X3 c b gnd gnd npn13g2 nx=1
X4 c b gnd gnd npn13g2 nx=1
XQ5 a b e gnd npn13g2 nx=1
X6 c b gnd gnd npn13g2 nx=1
Cw0 a c 1.5e-16
.ends core
"""


def regroup(tmp_path):
    (tmp_path / "schematic.sp").write_text(SCHEMATIC)
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    output = tmp_path / "core.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "regroup.py"), str(tmp_path / "extracted.spice"),
                    str(tmp_path / "schematic.sp"), str(output)], check=True, capture_output=True)
    return output.read_text().splitlines()


def test_units_become_one_array(tmp_path):
    lines = regroup(tmp_path)
    assert "XQ1 c b gnd gnd npn13g2 nx=1 m=3" in lines
    assert not any(line.startswith(("X3 ", "X4 ", "X6 ")) for line in lines)


def test_mim_takes_its_name(tmp_path):
    assert "XC4 c gnd cap_cmim l=5.1u w=5.1u" in regroup(tmp_path)


def test_rest_is_unchanged(tmp_path):
    lines = regroup(tmp_path)
    for line in ("X1 gnd b a gnd sg13_hv_nmos w=5u l=0.45u", "X2 a b gnd gnd sg13_hv_nmos w=5u l=0.45u",
                 "XQ5 a b e gnd npn13g2 nx=1", "Cw0 a c 1.5e-16", ".ends core"):
        assert line in lines
