import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "settle.py")

LIVE = {"ib_ctia": 5e-6, "ib_cds": 2e-6, "ib_sf": 2e-6, "iplace": 28e-9}
TAU = 10e-6


def exponential(time, ramp_end, tau, start=0.0):
    """Rises (start 0) or falls (start above 1) to 1 with time constant tau after ramp_end."""
    shape = np.where(time < ramp_end, start, 1.0 + (start - 1.0) * np.exp(-(time - ramp_end) / tau))
    return shape


def write_case(folder, ramps, live=LIVE):
    """ramps: list of (name, ramp_end, time, shape); every output follows shape times its live value."""
    with open(os.path.join(folder, "startup.txt"), "w") as index:
        for name, value in live.items():
            index.write(f"dc {name} {value:.6E}\n")
        for name, ramp_end, time, shape in ramps:
            file_name = f"startup_{name}.txt"
            index.write(f"ramp {name} {ramp_end:g} {file_name}\n")
            columns = [time] + [shape * LIVE[output] for output in LIVE]
            with open(os.path.join(folder, file_name), "w") as waveform:
                waveform.write(" time              " + " ".join(f"{n:17s}" for n in LIVE) + "\n")
                for row in zip(*columns):
                    waveform.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def grid(stop, step=0.1e-6):
    return np.arange(0.0, stop + step / 2, step)


# KNOWN ANSWERS

def test_rising_exponential_known_answer(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))])
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * math.log(100), abs=0.2)


def test_falling_edge_has_its_own_answer(tmp_path):
    # From three times the live value, the error 2 exp(-t/tau) reaches 1% at tau ln 200.
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU, start=3.0))])
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * math.log(200), abs=0.2)


def test_settled_before_ramp_end_reads_zero(tmp_path):
    time = grid(1.3e-3, 0.5e-6)
    write_case(tmp_path, [("slow", 1e-3, time, exponential(time, 0.2e-3, TAU))])
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == 0.0


def test_later_entry_counts(tmp_path):
    time = grid(501e-6)
    shape = exponential(time, 1e-6, TAU)
    shape[(time > 100e-6) & (time < 120e-6)] = 1.05
    write_case(tmp_path, [("fast", 1e-6, time, shape)])
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(119.0, abs=0.2)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_of_two_ramps_in_either_order(tmp_path, order):
    fast_time = grid(301e-6)
    slow_time = grid(1.3e-3, 0.5e-6)
    cases = {
        "fast": ("fast", 1e-6, fast_time, exponential(fast_time, 1e-6, TAU)),
        "slow": ("slow", 1e-3, slow_time, exponential(slow_time, 1e-3, TAU / 2)),
    }
    write_case(tmp_path, [cases[name] for name in order])
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["settle_fast_us"] == pytest.approx(1e6 * TAU * math.log(100), abs=0.2)
    assert figures["settle_slow_us"] == pytest.approx(0.5e6 * TAU * math.log(100), abs=0.2)
    assert figures["settle_us"] == figures["settle_fast_us"]


# RUNS THAT MUST FAIL

def test_zero_current_fails(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, np.zeros_like(time))])
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "settle_us" not in figures
    assert "outside the window at the end" in error


def test_swapped_sign_fails(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, -exponential(time, 1e-6, TAU))])
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert "settle_us" not in figures


def test_negative_dc_reference_fails(tmp_path):
    time = grid(301e-6)
    live = dict(LIVE, ib_ctia=-LIVE["ib_ctia"])
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))], live=live)
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "settle_us" not in figures
    assert "live band" in error


def test_dead_dc_reference_fails(tmp_path):
    time = grid(301e-6)
    live = dict(LIVE, ib_ctia=3e-12)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))], live=live)
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "live band" in error


@pytest.mark.parametrize("value", [0.5e-9, 100e-9])
def test_placement_outside_its_band_fails(tmp_path, value):
    # The core is live, but the placement loop sits dead or far off its resistor-defined value.
    time = grid(301e-6)
    live = dict(LIVE, iplace=value)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))], live=live)
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "settle_us" not in figures
    assert "DC reference iplace" in error


def test_one_good_ramp_does_not_hide_a_dead_one(tmp_path):
    fast_time = grid(301e-6)
    slow_time = grid(1.3e-3, 0.5e-6)
    write_case(tmp_path, [("fast", 1e-6, fast_time, exponential(fast_time, 1e-6, TAU)),
                          ("slow", 1e-3, slow_time, np.zeros_like(slow_time))])
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "settle_us" not in figures
    assert "ramp slow" in error


def test_entry_too_late_in_the_record_fails(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, 60e-6))])
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "too late" in error


def test_record_ending_before_the_ramp_fails(tmp_path):
    time = grid(0.5e-3, 0.5e-6)
    write_case(tmp_path, [("slow", 1e-3, time, np.ones_like(time))])
    code, _, error = run(tmp_path)
    assert code != 0
    assert "ends before the ramp" in error


# MISSING AND GARBLED INPUTS

def test_missing_index_fails(tmp_path):
    code, figures, error = run(tmp_path)
    assert code != 0
    assert figures == {}
    assert "startup.txt is missing" in error


def test_missing_waveform_fails(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))])
    os.remove(os.path.join(tmp_path, "startup_fast.txt"))
    code, _, error = run(tmp_path)
    assert code != 0
    assert "startup_fast.txt is missing" in error


def test_garbled_waveform_fails(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))])
    path = os.path.join(tmp_path, "startup_fast.txt")
    lines = open(path).read().splitlines()
    lines[50] = lines[50].replace("e-06", "e-O6", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    code, _, error = run(tmp_path)
    assert code != 0
    assert "not a number" in error


def test_truncated_waveform_row_fails(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))])
    path = os.path.join(tmp_path, "startup_fast.txt")
    with open(path, "a") as handle:
        handle.write(" 3.02e-04 5.0e-06\n")
    code, _, error = run(tmp_path)
    assert code != 0
    assert "wrong length" in error


def test_garbled_index_fails(tmp_path):
    with open(os.path.join(tmp_path, "startup.txt"), "w") as index:
        index.write("dc ib_ctia five\n")
    code, _, error = run(tmp_path)
    assert code != 0
    assert "garbled" in error


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# SKIM REPLICA RECORD

REPLICA_LIVE = 10e-6


def write_replica_case(folder, ramps, live=REPLICA_LIVE):
    """ramps: list of (name, ramp_end, time, shape); the skim current follows shape times the live value."""
    with open(os.path.join(folder, "replica_startup.txt"), "w") as index:
        index.write(f"dc iskim {live:.6E}\n")
        for name, ramp_end, time, shape in ramps:
            file_name = f"replica_startup_{name}.txt"
            index.write(f"ramp {name} {ramp_end:g} {file_name}\n")
            with open(os.path.join(folder, file_name), "w") as waveform:
                waveform.write(" time              iskim\n")
                for row in zip(time, shape * REPLICA_LIVE):
                    waveform.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def run_record(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_replica_overshoot_known_answer(tmp_path):
    # From twice the live current the error exp(-t/tau) reaches 1% at tau ln 100.
    time = grid(301e-6)
    write_replica_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU, start=2.0))])
    code, figures, _ = run_record(tmp_path, "replica")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * math.log(100), abs=0.2)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_replica_worst_of_two_ramps_in_either_order(tmp_path, order):
    fast_time = grid(301e-6)
    slow_time = grid(1.3e-3, 0.5e-6)
    cases = {
        "fast": ("fast", 1e-6, fast_time, exponential(fast_time, 1e-6, TAU / 4)),
        "slow": ("slow", 1e-3, slow_time, exponential(slow_time, 1e-3, TAU)),
    }
    write_replica_case(tmp_path, [cases[name] for name in order])
    code, figures, _ = run_record(tmp_path, "replica")
    assert code == 0
    assert figures["settle_fast_us"] == pytest.approx(0.25e6 * TAU * math.log(100), abs=0.2)
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * math.log(100), abs=0.2)


@pytest.mark.parametrize("value", [0.0, 1e-9, 20e-6])
def test_replica_dead_or_runaway_reference_fails(tmp_path, value):
    # A dead replica returns nothing; pg at ground returns about twice the pixel current.
    time = grid(301e-6)
    shape = np.full_like(time, value / REPLICA_LIVE)
    write_replica_case(tmp_path, [("fast", 1e-6, time, shape)], live=value)
    code, figures, error = run_record(tmp_path, "replica")
    assert code != 0
    assert "settle_us" not in figures
    assert "live band" in error


def test_replica_record_does_not_read_the_bias_index(tmp_path):
    time = grid(301e-6)
    write_case(tmp_path, [("fast", 1e-6, time, exponential(time, 1e-6, TAU))])
    code, figures, error = run_record(tmp_path, "replica")
    assert code != 0
    assert figures == {}
    assert "replica_startup.txt is missing" in error


def test_replica_index_without_its_output_fails(tmp_path):
    with open(os.path.join(tmp_path, "replica_startup.txt"), "w") as index:
        index.write("dc ib_ctia 5.0E-06\nramp fast 1e-06 replica_startup_fast.txt\n")
    code, _, error = run_record(tmp_path, "replica")
    assert code != 0
    assert "iskim is missing" in error


def test_unknown_record_fails(tmp_path):
    code, figures, error = run_record(tmp_path, "skim")
    assert code == 2
    assert figures == {}
    assert "usage" in error
