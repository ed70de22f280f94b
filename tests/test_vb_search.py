import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "vb_search.inc"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_search(tmp_path, gain, load_ohm):
    """A blind branch whose voltage is gain * vb across load_ohm, so both crossings are known."""
    deck = tmp_path / "search.sp"
    deck.write_text(f"""vb search known answer
vvb vb 0 dc 1.5
eblind blind 0 vb 0 {gain}
vblind blind blindr 0
rload blindr 0 {load_ohm}
.include {SEARCH}
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stdout


def test_voltage_limit_known_answer(tmp_path):
    code, figures, _ = run_search(tmp_path, 0.5, 10e3)
    assert code == 0
    assert figures["vb_v"] == pytest.approx(2.0, abs=2e-3)
    assert figures["blind_voltage_v"] == pytest.approx(1.0, abs=2e-3)
    assert figures["blind_current_ua"] == pytest.approx(100.0, abs=0.3)


def test_current_limit_known_answer(tmp_path):
    code, figures, _ = run_search(tmp_path, 0.5, 5e3)
    assert code == 0
    assert figures["vb_v"] == pytest.approx(1.6, abs=2e-3)
    assert figures["blind_current_ua"] == pytest.approx(160.0, abs=0.3)


def test_no_crossing_in_bracket_fails(tmp_path):
    code, figures, log = run_search(tmp_path, 0.2, 10e3)
    assert code == 1 and "vb_v" not in figures
    assert "no crossing" in log


def test_target_below_bracket_fails(tmp_path):
    code, figures, log = run_search(tmp_path, 1.2, 5e3)
    assert code == 1 and "vb_v" not in figures
    assert "already past" in log


def test_crossing_on_bracket_top_edge_fails(tmp_path):
    code, figures, log = run_search(tmp_path, 1.0 / 2.285, 10e3)
    assert code == 1 and "vb_v" not in figures
    assert "edge" in log


def test_crossing_on_bracket_bottom_edge_fails(tmp_path):
    code, figures, log = run_search(tmp_path, 1.0 / 1.115, 10e3)
    assert code == 1 and "vb_v" not in figures
    assert "edge" in log


def test_crossings_inside_the_edges_pass(tmp_path):
    # the lowest and highest VB that the corners and crossings give, with their limits
    code, figures, _ = run_search(tmp_path, 1.0 / 2.178, 10e3)
    assert code == 0 and figures["vb_v"] == pytest.approx(2.178, abs=2e-3)
    code, figures, _ = run_search(tmp_path, 0.378 / 1.227, 0.378 / 160e-6)
    assert code == 0 and figures["vb_v"] == pytest.approx(1.227, abs=2e-3)
