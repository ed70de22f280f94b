import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mim_coupling  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UNIT_W = 20.98

UNIT_CONFIG = """kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 4.5
temp = -20
[[corner]]
name = "fast_hot"
process = "ff"
vdd = 5.5
temp = 85
[library]
cells = ["mim_unit"]
schematic = "cells/{cell}.spice"
layout = "build/{cell}.gds"
"""

UNIT_SCHEMATIC = f""".subckt mim_unit top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
.ends
"""


def fF(value):
    return value * 1e15


# ONE UNIT DRAWN ALONE
@pytest.fixture(scope="module")
def unit_netlist(tmp_path_factory):
    """Magic's netlist of one kit-drawn unit, extracted by signoff as the drawn cells are."""
    project = tmp_path_factory.mktemp("mim_unit")
    for folder in ("build", "cells", "signoff"):
        (project / folder).mkdir()
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(CASES / "mim_unit.tcl")],
                           cwd=project / "build", stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert drawn.returncode == 0 and (project / "build" / "mim_unit.gds").is_file(), drawn.stdout + drawn.stderr
    (project / "cells" / "mim_unit.spice").write_text(UNIT_SCHEMATIC)
    (project / "signoff" / "unit.toml").write_text(UNIT_CONFIG)
    done = subprocess.run(["signoff", "extract", "signoff/unit.toml", "mim_unit", "--to", "extracted"],
                          cwd=project, capture_output=True, text=True)
    netlist = project / "extracted" / "mim_unit.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist


def test_unit_known_answer(unit_netlist, tmp_path):
    corrected = tmp_path / "mim_unit.spice"
    mim_coupling.main(["mim_coupling.py", str(unit_netlist), str(corrected)])
    _, summary = mim_coupling.correct(unit_netlist.read_text())
    (before, removed, area), = summary.values()
    assert area == pytest.approx(UNIT_W ** 2, rel=1e-6)
    assert fF(removed) == pytest.approx(36.99, abs=0.01)
    assert fF(before) == pytest.approx(39.32, abs=0.05)
    assert fF(before - removed) == pytest.approx(2.34, abs=0.05)
    lines = [line.split() for line in corrected.read_text().splitlines() if line.startswith("C")]
    kept = [float(f[3]) for f in lines if set(f[1:3]) == {"top", "bottom"}]
    assert len(kept) == 1 and fF(kept[0]) == pytest.approx(2.34, abs=0.05)


# PARSING AND FAILURES
ARRAY = """* cell, extracted by Magic
.subckt cell p q vss
X0 p q sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 q p sky130_fd_pr__cap_mim_m3_1 l=20 w=5
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 q vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1
Cw0 q p 3.0e-14
Cw1 p vss 1.5e-15
Rsubstrate untied_substrate 0 1m
.ends cell
"""


def test_pairs_summed_in_either_order():
    text, summary = mim_coupling.correct(ARRAY)
    before, removed, area = summary[("cell", ("p", "q"))]
    assert area == pytest.approx(200.0)
    assert fF(removed) == pytest.approx(16.806, abs=1e-3)
    assert "Cw0 q p 1.3194e-14" in text
    assert "Cw1 p vss 1.5e-15" in text
    assert len(summary) == 1


def test_no_mim_passes_through_unchanged(tmp_path):
    source = CASES / "no_mim_netlist.spice"
    assert "cap_mim" not in source.read_text()
    target = tmp_path / "out.spice"
    mim_coupling.main(["mim_coupling.py", str(source), str(target)])
    assert target.read_text() == source.read_text()


def test_missing_file_fails(tmp_path):
    with pytest.raises(mim_coupling.NetlistError, match="no netlist"):
        mim_coupling.main(["mim_coupling.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_coupling_smaller_than_removal_fails():
    with pytest.raises(mim_coupling.NetlistError, match="less than"):
        mim_coupling.correct(ARRAY.replace("Cw0 q p 3.0e-14", "Cw0 q p 1.0e-14"))


def test_mim_without_coupling_line_fails():
    with pytest.raises(mim_coupling.NetlistError, match="0 coupling lines"):
        mim_coupling.correct(ARRAY.replace("Cw0 q p 3.0e-14\n", ""))


@pytest.mark.parametrize("line", [
    "X0 p q sky130_fd_pr__cap_mim_m3_1 l=10",
    "X0 p q sky130_fd_pr__cap_mim_m3_1 l=10 w=1o",
    "X0 p q sky130_fd_pr__cap_mim_m3_2 l=10 w=10",
    "Cw0 q p",
    "Cw0 q p 3.0e-1x",
    "L1 p q 1n",
])
def test_unparsed_lines_fail(line):
    with pytest.raises(mim_coupling.NetlistError):
        mim_coupling.correct(ARRAY.replace("X0 p q sky130_fd_pr__cap_mim_m3_1 l=10 w=10", line))


def test_script_exits_non_zero_on_failure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "mim_coupling.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no netlist" in done.stderr


def test_second_coupling_line_on_a_mim_pair_fails():
    with pytest.raises(mim_coupling.NetlistError, match="2 coupling lines"):
        mim_coupling.correct(ARRAY.replace("Cw1 p vss", "Cw9 p q 1e-15\nCw1 p vss"))
