import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RIG = ROOT / "benches" / "column_rig.inc"
TCLK = 250e-9
EDGE = 1.05e-9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def clock_lines():
    """The rig's clock source, its model and its edge marker, continuation lines included."""
    lines, keep = [], False
    for line in RIG.read_text().splitlines():
        if line.startswith("+"):
            if keep:
                lines.append(line)
            continue
        keep = re.match(r"(?i)(vclk_rate|aclk|\.model bench_clock|vclk_edge|rclk_edge)\b", line) is not None
        if keep:
            lines.append(line)
    return lines


def run_clock(tmp_path):
    deck = tmp_path / "clock.sp"
    deck.write_text("\n".join(["rig clock", f".param tclk={TCLK:g}", *clock_lines(), ".control",
                               "set numdgt=12", "tran 5n 2u 0 50n", "eprint clk", "let points = time", "print points",
                               ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    edges = [(float(time), state) for time, state in re.findall(r"(?m)^(\d\.\d+e[-+]\d+)\s+([01])s\s*$", done.stdout)]
    points = [float(value) for value in re.findall(r"(?m)^\d+\t\S+\t(\S+)\t?$", done.stdout)]
    return edges, points


def test_rig_has_the_clock_and_its_edge_marker():
    names = [line.split()[0].lower() for line in clock_lines() if not line.startswith("+")]
    assert names == ["vclk_rate", "aclk", ".model", "vclk_edge", "rclk_edge"]


def test_clock_edges_keep_the_bench_phase(tmp_path):
    edges, _ = run_clock(tmp_path)
    rising = [time for time, state in edges if state == "1" and time > 0]
    falling = [time for time, state in edges if state == "0" and time > 0]
    assert rising[:3] == pytest.approx([TCLK + EDGE, 2 * TCLK + EDGE, 3 * TCLK + EDGE], abs=2e-12)
    assert falling[:3] == pytest.approx([TCLK / 2 + EDGE, 1.5 * TCLK + EDGE, 2.5 * TCLK + EDGE], abs=2e-12)


def test_every_rising_edge_is_a_time_point(tmp_path):
    edges, points = run_clock(tmp_path)
    rising = [time for time, state in edges if state == "1" and time > 0]
    assert len(rising) == 7 and len(points) > 40
    for edge in rising:
        assert min(abs(point - edge) for point in points) < 1e-15
