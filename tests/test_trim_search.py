import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "trim_search.py")
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from trim_search import (LOAD_WAIT_S, OUTPUT_LINEAR_MV, POWER_UP_WAIT_S, MonotonicityError,  # noqa: E402
                         ReadingError, SaturationError, TrimError, after_load, read_constants, search_code,
                         search_dark_level, search_die_dark_level, target_current, trim_die)

LSB_NA = 2.5
NOMINAL_GAIN_MV_PER_NA = 38.7 / LSB_NA
CHAIN_GAIN_MV_PER_NA = 0.98 * NOMINAL_GAIN_MV_PER_NA
PEDESTAL_MV = 10.0
DARK_TARGET_MV = 775.0
TOP = 127


def linear_dac(offset_na, rising=True, lsb_na=LSB_NA):
    """Net integration current of an ideal DAC, offset_na at mid code."""
    sign = 1 if rising else -1
    return lambda code: offset_na + sign * lsb_na * (code - 64)


def nearest_code(read_current, target_na, bits=7):
    """Brute force over every code, the lower code on a tie."""
    distances = [abs(read_current(code) - target_na) for code in range(2 ** bits)]
    return distances.index(min(distances))


def dark_level_mv(current_na):
    return PEDESTAL_MV + CHAIN_GAIN_MV_PER_NA * current_na


def dark_errors(gain_mv_per_na, pedestal_mv, rising):
    """Trimmed dark level against its target over a sweep of column offsets, in mV."""
    target_na = target_current(DARK_TARGET_MV, gain_mv_per_na, pedestal_mv)
    errors = []
    for offset_na in np.arange(-20.0, 20.0, 0.05):
        dac = linear_dac(50.0 + offset_na, rising)
        code, _ = search_code(dac, target_na)
        errors.append(dark_level_mv(dac(code)) - DARK_TARGET_MV)
    return np.array(errors)


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# DARK LEVEL WITH THE CHAIN CONSTANTS

@pytest.mark.parametrize("rising", [True, False])
def test_gain_error_and_pedestal_stay_within_half_a_step(rising):
    errors = dark_errors(CHAIN_GAIN_MV_PER_NA, PEDESTAL_MV, rising)
    half_step_mv = 0.5 * CHAIN_GAIN_MV_PER_NA * LSB_NA
    assert np.max(np.abs(errors)) <= half_step_mv + 1e-9
    assert np.max(np.abs(errors)) > 0.9 * half_step_mv


@pytest.mark.parametrize("rising", [True, False])
def test_nominal_constants_miss_half_a_step(rising):
    # the same sweep with the design gain and no pedestal must show the DR3 error
    errors = dark_errors(NOMINAL_GAIN_MV_PER_NA, 0.0, rising)
    assert np.max(np.abs(errors)) > 0.5 * CHAIN_GAIN_MV_PER_NA * LSB_NA + 1.0


@pytest.mark.parametrize("rising", [True, False])
def test_search_agrees_with_brute_force(rising):
    generator = np.random.default_rng(7)
    for offset_na, target_na in zip(generator.normal(30.0, 9.0, 40), generator.uniform(-100, 150, 40)):
        dac = linear_dac(offset_na, rising, lsb_na=2.5 * (1 + generator.normal(0.0, 0.05)))
        code, _ = search_code(dac, target_na)
        assert code == nearest_code(dac, target_na)


def test_known_answer():
    # 472.685 mV is 30.5 nA through 15.17 mV/nA and 10 mV, which is code 72.2 of the DAC
    assert target_current(472.685, 15.17, 10.0) == pytest.approx(30.5, rel=1e-12)
    dac = linear_dac(10.0)
    assert search_code(dac, target_current(472.685, 15.17, 10.0))[0] == 72

    # a doubled or halved gain, or a pedestal of the wrong sign, lands elsewhere
    assert search_code(dac, target_current(472.685, 30.34, 10.0))[0] == 66
    assert search_code(dac, target_current(472.685, 7.585, 10.0))[0] == 84
    assert search_code(dac, target_current(472.685, 15.17, -10.0))[0] == 73


def test_inverting_chain():
    assert target_current(-472.685, -15.17, -10.0) == pytest.approx(30.5, rel=1e-12)


# TIES, EXACT HITS AND ORDER

@pytest.mark.parametrize("lower", [0, 1, 37, 63, 64, 100, 125, 126])
def test_tie_goes_to_the_lower_code_rising(lower):
    dac = lambda code: LSB_NA * code  # noqa: E731
    assert search_code(dac, LSB_NA * lower + LSB_NA / 2)[0] == lower


@pytest.mark.parametrize("lower", [0, 1, 37, 63, 64, 100, 125, 126])
def test_tie_goes_to_the_lower_code_falling(lower):
    dac = lambda code: LSB_NA * (TOP - code)  # noqa: E731
    target_na = LSB_NA * (TOP - lower) - LSB_NA / 2
    assert search_code(dac, target_na)[0] == lower


@pytest.mark.parametrize("rising", [True, False])
def test_exact_hit_at_every_code(rising):
    dac = linear_dac(12.5, rising)
    for code in range(TOP + 1):
        assert search_code(dac, dac(code))[0] == code


def test_exact_hit_on_a_flat_step_takes_the_lower_code():
    readings = [LSB_NA * code for code in range(TOP + 1)]
    readings[41] = readings[40]
    assert search_code(readings.__getitem__, readings[40])[0] == 40
    falling = readings[::-1]
    assert search_code(falling.__getitem__, readings[40])[0] == TOP - 41


def test_reversed_code_order_mirrors_the_code():
    rising = linear_dac(3.0, lsb_na=2.47)
    falling = lambda code: rising(TOP - code)  # noqa: E731
    for target_na in np.random.default_rng(11).uniform(rising(0), rising(TOP), 200):
        assert search_code(falling, target_na)[0] == TOP - search_code(rising, target_na)[0]


def test_readings_are_returned_in_order_taken():
    dac = linear_dac(0.0)
    code, readings = search_code(dac, 1.0)
    assert [entry[0] for entry in readings[:3]] == [0, TOP, 63]
    assert all(value == dac(number) for number, value in readings)
    assert code in (number for number, _ in readings)


@pytest.mark.parametrize("bits", [1, 2, 3, 5, 7, 8])
@pytest.mark.parametrize("rising", [True, False])
def test_at_most_bits_plus_two_readings(bits, rising):
    top = 2 ** bits - 1
    dac = linear_dac(0.0, rising)
    low, high = sorted((dac(0), dac(top)))
    targets = np.concatenate([np.linspace(low, high, 4 * top + 3),
                              [dac(code) for code in range(top + 1)]])
    for target_na in targets:
        code, readings = search_code(dac, target_na, bits)
        codes = [number for number, _ in readings]
        assert len(readings) <= bits + 2
        assert len(set(codes)) == len(codes)
        assert code == nearest_code(dac, target_na, bits)


# SEARCHES THAT MUST FAIL

@pytest.mark.parametrize("rising", [True, False])
def test_targets_beyond_both_ends_fail(rising):
    dac = linear_dac(0.0, rising)
    low_code, high_code = (0, TOP) if rising else (TOP, 0)
    with pytest.raises(SaturationError, match=f"below the reading at code {low_code}") as below:
        search_code(dac, -161.0)
    assert below.value.end == low_code
    with pytest.raises(SaturationError, match=f"above the reading at code {high_code}") as above:
        search_code(dac, 161.0)
    assert above.value.end == high_code


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "12.5", "garbled", b"1", True])
@pytest.mark.parametrize("bad_code", [0, TOP, 63, 79])
def test_bad_reading_fails(bad, bad_code):
    dac = linear_dac(0.0)
    reader = lambda code: bad if code == bad_code else dac(code)  # noqa: E731
    with pytest.raises(ReadingError, match=f"code {bad_code}"):
        search_code(reader, 20.0)


def test_numpy_readings_are_accepted():
    dac = linear_dac(0.0)
    assert search_code(lambda code: np.float64(dac(code)), 20.0)[0] == 72


@pytest.mark.parametrize("rising", [True, False])
def test_non_monotonic_reading_fails(rising):
    dac = linear_dac(0.0, rising)
    glitch = lambda code: dac(TOP) + (dac(TOP) - dac(0)) if code == 63 else dac(code)  # noqa: E731
    with pytest.raises(MonotonicityError, match="code 63 reads .* outside the bracket"):
        search_code(glitch, 20.0 if rising else -20.0)


def test_reading_past_a_narrowed_bracket_fails():
    dac = linear_dac(0.0)
    glitch = lambda code: dac(10) if code == 95 else dac(code)  # noqa: E731
    with pytest.raises(MonotonicityError, match="code 63"):
        search_code(glitch, 80.0)


def test_flat_dac_fails():
    with pytest.raises(TrimError, match="no direction"):
        search_code(lambda code: 5.0, 5.0)


@pytest.mark.parametrize("target_na", [float("nan"), float("inf"), None, "20"])
def test_bad_target_fails(target_na):
    with pytest.raises(TrimError, match="not a finite number"):
        search_code(linear_dac(0.0), target_na)


@pytest.mark.parametrize("arguments", [(500.0, 0.0, 10.0), (500.0, float("nan"), 10.0),
                                       (500.0, 15.17, "10"), (float("inf"), 15.17, 10.0)])
def test_bad_target_constants_fail(arguments):
    with pytest.raises(TrimError):
        target_current(*arguments)


# INTEGRATED DARK LEVELS WITH A CLIPPED OUTPUT
# Whole rows on transistors at tt read these levels (out - vref, mV) at codes 0, 63, 64, 95 and 127.
# One LSB moves the output by about 40 mV, so codes far from the trimmed one drive it into a clip,
# where the level moves by a few mV with the code, out of code order. The other codes here lie on a
# line of 41.4 mV a code through codes 63 and 64, held at the same clip levels.
DARK_SLOPE_MV = -41.4
CLIP_HIGH_MV = 3239.7
CLIP_LOW_MV = -250.0
NOMINAL_DARK_MV = {0: 3239.7, 63: 814.7, 64: 773.3, 95: -252.7, 127: -248.9}
SAMPLE_1_DARK_MV = {95: -253.4, 127: -251.5}
COMMITTED_TARGET_MV = 773.543


def clipped_dark(measured, code_64_mv):
    """Dark level in mV by code: measured levels where given, else the line, clipped with a few mV of
    wander that is not monotonic in the code."""
    def level(code):
        if code in measured:
            return measured[code]
        linear = code_64_mv + DARK_SLOPE_MV * (code - 64)
        wander = 2.0 * math.sin(1.7 * code)
        if linear >= CLIP_HIGH_MV:
            return CLIP_HIGH_MV + wander
        if linear <= CLIP_LOW_MV:
            return CLIP_LOW_MV + wander
        return linear
    return level


@pytest.mark.parametrize("target_mv", [773.3, COMMITTED_TARGET_MV])
def test_integrated_search_with_clipped_ends_nominal(target_mv):
    dark = clipped_dark(NOMINAL_DARK_MV, 773.3)
    assert dark(95) < dark(127)  # clipped levels out of code order, as measured
    code, readings = search_dark_level(dark, target_mv)
    assert code == 64
    assert [number for number, _ in readings[:4]] == [0, 127, 63, 95]


def test_integrated_search_with_clipped_ends_sample_1():
    # sample 1 sits 0.7 LSB below the nominal's line, where its DC search ends on code 65
    dark = clipped_dark(SAMPLE_1_DARK_MV, 773.3 + 0.7 * 41.4)
    assert dark(95) < dark(127)
    assert search_dark_level(dark, COMMITTED_TARGET_MV)[0] == 65


@pytest.mark.parametrize("swap", [False, True])
def test_integrated_search_ignores_the_order_of_clipped_levels(swap):
    low, high = sorted((NOMINAL_DARK_MV[95], NOMINAL_DARK_MV[127]))
    measured = {**NOMINAL_DARK_MV, 95: high if swap else low, 127: low if swap else high}
    assert search_dark_level(clipped_dark(measured, 773.3), 773.3)[0] == 64


def test_clipped_levels_read_as_clipped():
    dark = clipped_dark(NOMINAL_DARK_MV, 773.3)
    low, high = OUTPUT_LINEAR_MV
    assert dark(0) > high and dark(95) < low and dark(127) < low
    assert low < dark(63) < high and low < dark(71) < high


@pytest.mark.parametrize("code, level", [(79, 900.0), (71, 2000.0), (67, 400.0)])
def test_integrated_reading_out_of_order_inside_the_linear_range_fails(code, level):
    dark = clipped_dark({**NOMINAL_DARK_MV, code: level}, 773.3)
    with pytest.raises(MonotonicityError, match=f"code {code} reads {level:g} mV, outside the bracket"):
        search_dark_level(dark, 773.3)


def test_integrated_reading_clipped_at_the_wrong_end_fails():
    # code 63 clipped low while code 95 and 127 are clipped low too and code 0 high: the bracket from
    # code 0 to 63 then holds a linear code 31, which reads above 0's clip only if it is out of order
    dark = clipped_dark({**NOMINAL_DARK_MV, 31: -300.0}, 773.3)
    with pytest.raises(MonotonicityError, match="code 31 reads -300 mV, clipped"):
        search_dark_level(dark, 2000.0)


@pytest.mark.parametrize("bad", [None, float("nan"), "garbled"])
@pytest.mark.parametrize("bad_code", [0, 127, 95, 64])
def test_bad_integrated_reading_fails(bad, bad_code):
    dark = clipped_dark(NOMINAL_DARK_MV, 773.3)
    reader = lambda code: bad if code == bad_code else dark(code)  # noqa: E731
    with pytest.raises(ReadingError, match=f"code {bad_code}"):
        search_dark_level(reader, 773.3)


@pytest.mark.parametrize("target_mv", [150.0, 2500.0, -250.0])
def test_target_outside_the_linear_range_fails(target_mv):
    with pytest.raises(TrimError, match="outside the linear range"):
        search_dark_level(clipped_dark(NOMINAL_DARK_MV, 773.3), target_mv)


@pytest.mark.parametrize("linear", [(1.0,), (float("nan"), 10.0), (10.0, 1.0), "ab", (True, 10.0)])
def test_bad_linear_range_fails(linear):
    with pytest.raises(TrimError, match="linear range"):
        search_code(linear_dac(0.0), 5.0, linear=linear)


@pytest.mark.parametrize("level", [3300.0, -300.0])
def test_both_ends_clipped_at_one_end_fails(level):
    reader = lambda code: level + 0.1 * code  # noqa: E731
    with pytest.raises(TrimError, match="no direction"):
        search_dark_level(reader, 773.3)


@pytest.mark.parametrize("rising", [True, False])
def test_clipped_search_agrees_with_brute_force(rising):
    low, high = -40.0, 60.0
    generator = np.random.default_rng(5)
    for offset_na in generator.normal(10.0, 20.0, 30):
        dac = linear_dac(offset_na, rising, lsb_na=2.5)
        wander = lambda code: 0.3 * math.sin(3.1 * code)  # noqa: E731
        clipped = lambda code: min(max(dac(code), low - 1), high + 1) + wander(code)  # noqa: E731
        for target_na in generator.uniform(low + 2.5, high - 2.5, 10):
            if not min(dac(0), dac(TOP)) < target_na < max(dac(0), dac(TOP)):
                continue
            code, _ = search_code(clipped, target_na, linear=(low, high))
            assert code == nearest_code(dac, target_na)


def test_clipped_neighbour_beside_the_target():
    # code 10 reads 2 nA, 2 nA above the range's low end, and code 9 is clipped below it, so code 9
    # lies at least as far from the target as the end of the range
    below = lambda code: 2.0 + 2.5 * (code - 10) if code >= 10 else -5.0 - 0.1 * code  # noqa: E731
    assert search_code(below, 1.5, linear=(0.0, 100.0))[0] == 10
    assert search_code(below, 1.1, linear=(0.0, 100.0))[0] == 10
    # at 1.0 nA code 9 may tie, and a tie goes to the lower code
    for target_na in (0.5, 0.9, 1.0):
        with pytest.raises(TrimError, match="nearer of code 9 .* and code 10 .* is not known"):
            search_code(below, target_na, linear=(0.0, 100.0))

    # code 20 reads 98 nA, 2 nA under the high end, and code 21 is clipped above it
    above = lambda code: 98.0 - 2.5 * (20 - code) if code <= 20 else 105.0 + 0.1 * code  # noqa: E731
    assert search_code(above, 98.5, linear=(0.0, 100.0))[0] == 20
    # at 99 nA code 21 ties at best, and a tie goes to the lower code
    assert search_code(above, 99.0, linear=(0.0, 100.0))[0] == 20
    with pytest.raises(TrimError, match="nearer of code 20 .* and code 21 .* is not known"):
        search_code(above, 99.5, linear=(0.0, 100.0))


# WAITS OF THE PROCEDURE

class SettlingDie:
    """A die whose net current moves from its old level to the new code's level with time constant tau
    after each load, and whose dark level follows the chain of the constants below."""

    constants = {"gain_mv_per_na": -15.0, "pedestal_mv": 1200.0, "target_mv": 700.0}

    def __init__(self, tau_s, offset_na=5.0):
        self.tau_s = tau_s
        self.offset_na = offset_na
        self.code = None
        self.start_na = None
        self.since_load_s = 0.0
        self.powered_s = 0.0
        self.log = []

    def level_na(self, code):
        return self.offset_na + 2.5 * (code - 64)

    def now_na(self):
        final = self.level_na(self.code)
        return final + (self.start_na - final) * math.exp(-self.since_load_s / self.tau_s)

    def load(self, code):
        self.log.append(("load", code))
        # the register holds mid code after reset
        self.start_na = self.level_na(64) if self.code is None else self.now_na()
        self.code = code
        self.since_load_s = 0.0

    def wait(self, seconds):
        self.log.append(("wait", seconds))
        self.since_load_s += seconds
        self.powered_s += seconds

    def read_current(self):
        self.log.append(("read", self.since_load_s, self.powered_s))
        return self.now_na()

    def read_dark(self):
        self.log.append(("read", self.since_load_s, self.powered_s))
        return self.constants["pedestal_mv"] + self.constants["gain_mv_per_na"] * self.now_na()


def test_trim_die_known_answer():
    # the target is 500 / 15 = 33.33 nA, code 75.33 of the DAC; code 75 reads 32.5 nA, or 712.5 mV
    die = SettlingDie(tau_s=LOAD_WAIT_S / 20)
    code, dark_mv, readings = trim_die(die, SettlingDie.constants)
    assert code == 75
    assert dark_mv == pytest.approx(712.5, abs=1e-6)
    assert [number for number, _ in readings[:3]] == [0, 127, 63]


def test_trim_die_waits_after_power_up_and_after_every_load():
    die = SettlingDie(tau_s=LOAD_WAIT_S / 20)
    trim_die(die, SettlingDie.constants)
    assert die.log[0] == ("wait", POWER_UP_WAIT_S)
    reads = [entry for entry in die.log if entry[0] == "read"]
    assert len(reads) == 10  # nine DC readings and the confirming integration
    assert all(since >= LOAD_WAIT_S for _, since, _ in reads)
    assert all(powered >= POWER_UP_WAIT_S for _, _, powered in reads)
    for before, after in zip(die.log, die.log[1:]):
        if after[0] == "read":
            assert before[0] == "wait"


def test_search_without_the_wait_misses_on_a_slow_die():
    # a reading taken 1% of the wait after the load is still near the previous code's level
    die = SettlingDie(tau_s=LOAD_WAIT_S / 20)
    assert search_code(after_load(die, die.read_current), 33.33)[0] == 75
    hurried = SettlingDie(tau_s=LOAD_WAIT_S / 20)
    try:
        code = search_code(after_load(hurried, hurried.read_current, wait_s=LOAD_WAIT_S / 100), 33.33)[0]
    except TrimError:
        code = None
    assert code != 75


def test_die_search_on_dark_levels_waits_after_every_load():
    die = SettlingDie(tau_s=LOAD_WAIT_S / 20)
    code, readings = search_die_dark_level(die, 700.0)
    assert code == 75
    assert all(entry[1] >= LOAD_WAIT_S for entry in die.log if entry[0] == "read")


@pytest.mark.parametrize("bad", [None, float("nan"), "700"])
def test_trim_die_bad_confirming_reading_fails(bad):
    die = SettlingDie(tau_s=LOAD_WAIT_S / 20)
    die.read_dark = lambda: bad
    with pytest.raises(ReadingError, match="code 75"):
        trim_die(die, SettlingDie.constants)


# CONSTANTS FILE

def test_constants_file_is_read():
    constants = read_constants(os.path.join(CASES, "trim_constants.toml"))
    assert constants == {"gain_mv_per_na": 15.17, "pedestal_mv": 10.0}


def test_integer_constants_and_extra_keys_are_accepted(tmp_path):
    path = tmp_path / "trim_constants.toml"
    path.write_text("# measured\ngain_mv_per_na = 15\npedestal_mv = -8.5\ncorner = \"tt\"\n")
    assert read_constants(path) == {"gain_mv_per_na": 15.0, "pedestal_mv": -8.5}


@pytest.mark.parametrize("text, message", [
    ("pedestal_mv = 10.0\n", "has no gain_mv_per_na"),
    ("gain_mv_per_na = 15.17\n", "has no pedestal_mv"),
    ("gain_mv_per_na = 15.1x\npedestal_mv = 10.0\n", "garbled"),
    ("gain_mv_per_na = \"15.17\"\npedestal_mv = 10.0\n", "not a finite number"),
    ("gain_mv_per_na = 15.17\npedestal_mv = nan\n", "not a finite number"),
    ("gain_mv_per_na = true\npedestal_mv = 10.0\n", "not a finite number"),
    ("gain_mv_per_na = 0.0\npedestal_mv = 10.0\n", "zero"),
    ("gain_mv_per_na 15.17\npedestal_mv = 10.0\n", "garbled"),
])
def test_bad_constants_file_fails(tmp_path, text, message):
    path = tmp_path / "trim_constants.toml"
    path.write_text(text)
    with pytest.raises(TrimError, match=message):
        read_constants(path)


def test_missing_constants_file_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot be read"):
        read_constants(tmp_path / "trim_constants.toml")


# COMMAND LINE

def test_command_line_known_answer():
    code, figures, _ = run(os.path.join(CASES, "trim_constants.toml"), 500,
                           os.path.join(CASES, "trim_readings.txt"))
    assert code == 0
    assert figures["target_na"] == pytest.approx(490 / 15.17, rel=1e-5)
    assert figures["trim_code"] == 67
    assert figures["trim_current_na"] == pytest.approx(31.95)
    assert figures["trim_readings"] == 9


def test_command_line_target_only():
    code, figures, _ = run(os.path.join(CASES, "trim_constants.toml"), 472.685)
    assert code == 0
    assert figures == {"target_na": pytest.approx(30.5, rel=1e-5)}


def test_command_line_saturation_fails():
    code, figures, error = run(os.path.join(CASES, "trim_constants.toml"), 5000,
                               os.path.join(CASES, "trim_readings.txt"))
    assert code != 0
    assert figures == {}
    assert "saturates at code 0" in error


def test_command_line_missing_reading_fails(tmp_path):
    lines = open(os.path.join(CASES, "trim_readings.txt")).read().splitlines()
    path = tmp_path / "trim_readings.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith(" 63 ")) + "\n")
    code, figures, error = run(os.path.join(CASES, "trim_constants.toml"), 500, path)
    assert code != 0
    assert figures == {}
    assert "code 63 gave no reading" in error


def test_command_line_garbled_reading_fails(tmp_path):
    path = tmp_path / "trim_readings.txt"
    path.write_text("0 196.1\n127 -114.85\n63 41.7S\n")
    code, figures, error = run(os.path.join(CASES, "trim_constants.toml"), 500, path)
    assert code != 0
    assert figures == {}
    assert "line 3" in error


def test_command_line_usage():
    code, figures, error = run()
    assert code != 0
    assert figures == {}
    assert "usage" in error
