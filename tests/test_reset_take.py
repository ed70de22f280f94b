import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TAKE = ROOT / "benches" / "reset_take.inc"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_take(tmp_path, load, null_a=-2e-8):
    """inull into int, which LOAD ties to a 1.5 V reference, with the sweep starting on null_a."""
    deck = tmp_path / "take.sp"
    deck.write_text(f"""reset take known answer
vref ref 0 1.5
inull 0 feed 0
vfeed feed int 0
{load}
aidle [idle] [idle_d] idle_bridge
ridle idle 0 1k
.model idle_bridge adc_bridge in_low=0.5 in_high=1.0
.control
set nullv = "{null_a}"
alter inull dc = $nullv
.endc
.include {TAKE}
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stdout


def test_linear_load_known_answer(tmp_path):
    code, figures, _ = run_take(tmp_path, "rload int ref 25k")
    assert code == 0
    assert figures["reset_take_ua"] == pytest.approx(20.0, abs=0.05)


def test_take_counts_from_the_null(tmp_path):
    code, figures, _ = run_take(tmp_path, "rload int ref 50k", null_a=3e-6)
    assert code == 0
    assert figures["reset_take_ua"] == pytest.approx(10.0, abs=0.05)


def test_int_that_never_moves_fails(tmp_path):
    code, figures, log = run_take(tmp_path, "vhold int ref 0")
    assert code == 1 and "reset_take_ua" not in figures
    assert "never rose" in log


def test_int_that_falls_fails(tmp_path):
    code, figures, log = run_take(tmp_path, "rload int ref 25k\nfpull int 0 vfeed 2")
    assert code == 1 and "reset_take_ua" not in figures
