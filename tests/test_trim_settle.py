import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from column_bench import BenchError  # noqa: E402
from settle import SettleError, settle_time  # noqa: E402
from trim_bench import code_bits  # noqa: E402
from trim_settle import EDGE, SettleBench, pwl, settle_after  # noqa: E402

TAU = 100e-6
LOAD_AT = 5e-6


def load_record(start_na, final_na, stop=2e-3, step=1e-6):
    time = np.arange(0.0, stop + step / 2, step)
    current = np.where(time < LOAD_AT, start_na,
                       final_na + (start_na - final_na) * np.exp(-(time - LOAD_AT) / TAU))
    return {"time": time, "inet": current}


def bench(vdd=5.0, vdig=1.8):
    # the command builders only, without an ngspice session
    instance = object.__new__(SettleBench)
    instance.vdd, instance.vdig = vdd, vdig
    return instance


# SETTLING WITHIN AN ABSOLUTE WINDOW

@pytest.mark.parametrize("start_na, final_na", [(-37.4, 83.9), (83.9, -37.4)])
def test_settle_after_a_load_known_answer(start_na, final_na):
    # 121.3 nA to within 1.25 nA takes tau ln(121.3 / 1.25) = 457.5 us, rising or falling
    record = load_record(start_na, final_na)
    seconds = settle_after(record, final_na, LOAD_AT, 1.25)
    assert seconds == pytest.approx(TAU * math.log(121.3 / 1.25), rel=2e-3)


def test_half_the_window_takes_one_tau_ln2_longer():
    record = load_record(0.0, 40.0)
    wide = settle_after(record, 40.0, LOAD_AT, 1.0)
    narrow = settle_after(record, 40.0, LOAD_AT, 0.5)
    assert narrow - wide == pytest.approx(TAU * math.log(2), rel=5e-3)


def test_window_default_stays_relative():
    time = np.arange(0.0, 100e-6, 0.1e-6)
    current = 1.0 - np.exp(-time / 10e-6)
    assert settle_time(time, current, 1.0, 0.0) == pytest.approx(10e-6 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("window", [0.0, -1.0, float("nan")])
def test_window_that_is_not_positive_fails(window):
    with pytest.raises(SettleError, match="window"):
        settle_time(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 1.0]), 1.0, 0.0, window)


def test_record_still_outside_at_its_end_fails():
    record = load_record(0.0, 40.0, stop=300e-6)
    with pytest.raises(BenchError, match="outside the window at the end"):
        settle_after(record, 40.0, LOAD_AT, 0.5)


def test_record_without_its_current_fails():
    record = load_record(0.0, 40.0)
    with pytest.raises(BenchError, match="inet"):
        settle_after({"time": record["time"], "i": record["inet"]}, 40.0, LOAD_AT, 1.0)


# CODES AND SOURCES

def test_bits_of_a_code():
    assert code_bits(88) == [0, 0, 0, 1, 1, 0, 1]
    assert code_bits(0) == [0] * 7 and code_bits(127) == [1] * 7


@pytest.mark.parametrize("code", [-1, 128])
def test_code_out_of_range_fails(code):
    with pytest.raises(BenchError, match="out of range"):
        code_bits(code)


def test_load_steps_each_bit_from_its_old_level_at_the_load():
    commands = bench().code_commands(40, 88, LOAD_AT)
    # 40 is 0101000, 88 is 1011000: bit 3 holds, bits 4 and 5 swap, bit 6 rises
    assert "alter vcode6 dc = 0" in commands
    assert f"alter @vcode6[pwl] = {pwl([(0, 0), (LOAD_AT, 0), (LOAD_AT + EDGE, 1)])}" in commands
    assert f"alter @vcode5[pwl] = {pwl([(0, 1), (LOAD_AT, 1), (LOAD_AT + EDGE, 0)])}" in commands
    assert f"alter @vcode3[pwl] = {pwl([(0, 1), (LOAD_AT, 1), (LOAD_AT + EDGE, 1)])}" in commands


def test_held_code_is_flat():
    commands = bench().code_commands(64)
    assert "alter vcode6 dc = 1" in commands
    assert "alter @vcode6[pwl] = [ 0 1 1 1 ]" in commands
    assert "alter @vcode0[pwl] = [ 0 0 1 0 ]" in commands


def test_power_up_ramps_vref_and_the_hold_to_1v5_with_the_supply():
    commands = bench(vdd=4.5, vdig=1.62).supply_commands(1e-6)
    assert "alter @vvdd[pwl] = [ 0 0 1e-06 4.5 ]" in commands
    assert "alter @vvdig[pwl] = [ 0 0 1e-06 1.62 ]" in commands
    assert "alter @vvref[pwl] = [ 0 0 3.33333333e-07 1.5 ]" in commands
    assert "alter @vhold[pwl] = [ 0 0 3.33333333e-07 1.5 ]" in commands
