import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "noise_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import noise_bench  # noqa: E402


def netlist(tmp_path, cells):
    path = tmp_path / "netlist.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    return str(path)


def fake_ngspice(tmp_path, body):
    """An 'ngspice' on PATH that runs the given shell lines in place of a simulation."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(folder)


# DECKS

def test_prepare_sets_parameters_and_drops_supplied_cells(tmp_path):
    supplied = netlist(tmp_path, ["injection", "skim", "bias"])
    text = noise_bench.prepare(noise_bench.FRONT, "/h.spice", supplied, {"code": 127, "vb_found": 2.1465})
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", f".include {supplied}"]
    assert ".param code=127" in lines and ".param vb_found=2.1465" in lines
    assert ".param code=64" not in lines
    assert not any("cells/" in line for line in lines if line.startswith(".include"))
    assert f".include {ROOT / 'benches' / 'bolometer.spice'}" in lines
    assert not any("vb_search.inc" in line for line in lines)
    assert text.count(".control") == 1


def test_prepare_keeps_cells_the_netlist_lacks(tmp_path):
    supplied = netlist(tmp_path, ["ctia", "cds_cap"])
    text = noise_bench.prepare(noise_bench.INTEGRATOR, "/h.spice", supplied, {"vb_found": 2.0})
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert f".include {ROOT / 'cells' / 'skim.spice'}" in includes
    assert f".include {ROOT / 'cells' / 'cds.spice'}" in includes
    assert f".include {ROOT / 'cells' / 'ctia.spice'}" not in includes
    assert f".include {ROOT / 'cells' / 'cds_cap.spice'}" not in includes


def test_search_session_has_only_the_search(tmp_path):
    supplied = netlist(tmp_path, ["injection", "skim", "bias"])
    text = noise_bench.prepare(noise_bench.FRONT, "/h.spice", supplied, {}, search=True, own_control=False)
    assert f".include {ROOT / 'benches' / 'vb_search.inc'}" in text
    assert ".control" not in text and "noise v(int)" not in text


def test_missing_parameter_fails(tmp_path):
    supplied = netlist(tmp_path, ["injection"])
    with pytest.raises(noise_bench.BenchError, match="col_v"):
        noise_bench.prepare(noise_bench.CHAIN, "/h.spice", supplied, {"col_v": 1.0})


# SESSIONS

def test_session_reports_time_and_memory(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Doing analysis at TEMP = 27.0'") + os.pathsep
                       + os.environ["PATH"])
    log, seconds, peak_mb = noise_bench.run_session("front_0", "title\n.end\n", tmp_path / "front_0")
    assert "Doing analysis" in log
    assert seconds >= 0 and peak_mb > 0
    assert (tmp_path / "front_0" / "front_0.sp").read_text() == "title\n.end\n"


@pytest.mark.parametrize("body, words", [
    ("echo 'Doing analysis at TEMP = 27.0'; exit 1", "exited with 1"),
    ("echo 'Doing analysis at TEMP = 27.0'; echo 'Error: no such vector'", "no such vector"),
    ("echo 'Circuit: nothing'", "no analysis"),
])
def test_failed_session_fails_the_bench(tmp_path, body, words):
    environment = dict(os.environ, PATH=fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"],
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER="/h.spice",
                       SIGNOFF_NETLIST=netlist(tmp_path, ["injection", "skim", "bias"]), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "search" in result.stderr and words in result.stderr


def test_bench_needs_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0 and "SIGNOFF_" in result.stderr
