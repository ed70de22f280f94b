import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
from column_bench import BenchError  # noqa: E402
from trim_bench import (CONSTANTS, BenchDie, Column, answer_figures, answer_value, code_commands, dark_mv,  # noqa: E402
                        figure_lines, predicted_dark_mv, read_target, trim_figures)
from trim_constants import line_fit  # noqa: E402
from trim_search import TrimError  # noqa: E402

# FAKE NGSPICE
# Plays the pipe protocol: echoes echo commands, answers one DC reading, and can stop like a failed
# VB search.
FAKE_NGSPICE = """
import sys
mode = sys.argv[1]
print("vb_v = 2.14586")
print("blind_current_ua = 160")
print("blind_voltage_v = 1", flush=True)
if mode == "no_crossing":
    print("vb search: no crossing in the bracket", flush=True)
    sys.exit(1)
for line in sys.stdin:
    command = line.strip()
    print("ngspice 1 -> " + command)
    if command.startswith("echo "):
        print(command[5:])
    elif command == "print net_na":
        print("net_na = " + ("3.1443535996e+01" if mode == "ok" else "3.14435q+01"))
    elif command == "quit":
        break
    sys.stdout.flush()
"""


def case_lines(name):
    return (CASES / name).read_text().splitlines()


@pytest.fixture
def fake_program(tmp_path):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    return lambda mode: (sys.executable, str(script), mode)


# ANSWER PARSING

def test_dc_answer_gives_its_reading():
    assert answer_value(case_lines("trim_bench_dc_answer.log"), "net_na") == pytest.approx(31.443535996)


def test_tran_answer_gives_its_measures():
    values = answer_figures(case_lines("trim_bench_tran_answer.log"))
    assert values["out_read"] == pytest.approx(2.188683)
    assert values["vref_read"] == pytest.approx(1.5)
    assert values["b_end"] == pytest.approx(1.017335)


def test_vb_search_answer_gives_the_bias():
    values = answer_figures(case_lines("trim_bench_search_answer.log"))
    assert values["vb_v"] == pytest.approx(2.14586)
    assert values["blind_current_ua"] == pytest.approx(160)


def test_failed_measure_fails():
    lines = case_lines("trim_bench_tran_answer.log")
    at = next(number for number, line in enumerate(lines) if line.startswith("out_read "))
    # the print below still shows a value, as a failed measure keeps its old one
    lines[at] = " meas tran out_read avg v(out) from=0.0001285 to=0.0001295 failed!"
    with pytest.raises(BenchError, match="out_read .* failed"):
        answer_figures(lines)


@pytest.mark.parametrize("line", ["Error: no such vector net_na",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "op simulation(s) aborted",
                                  "foo: no such command available in ngspice"])
def test_error_line_fails(line):
    lines = case_lines("trim_bench_dc_answer.log")
    lines.insert(len(lines) - 3, line)
    with pytest.raises(BenchError):
        answer_value(lines, "net_na")


def test_missing_figure_fails():
    lines = [line for line in case_lines("trim_bench_dc_answer.log") if not line.startswith("net_na =")]
    with pytest.raises(BenchError, match="no net_na"):
        answer_value(lines, "net_na")


@pytest.mark.parametrize("text", ["3.14435q+01", "nan", "inf", "--"])
def test_garbled_number_fails(text):
    lines = [f"net_na = {text}" if line.startswith("net_na =") else line
             for line in case_lines("trim_bench_dc_answer.log")]
    with pytest.raises(BenchError):
        answer_value(lines, "net_na")


# DARK LEVEL ARITHMETIC

def test_dark_level_is_out_against_vref_in_mv():
    assert dark_mv(2.188683, 1.5) == pytest.approx(688.683)
    assert dark_mv(1.2, 1.5) == pytest.approx(-300.0)


def test_prediction_follows_gain_and_pedestal():
    constants = {"gain_mv_per_na": -15.0, "pedestal_mv": 1200.0}
    assert predicted_dark_mv(32.5, constants) == pytest.approx(712.5)
    assert predicted_dark_mv(-10.0, constants) == pytest.approx(1350.0)


class FakeColumn:
    """An ideal DAC of 2.5 nA steps with 5 nA of offset, and a chain 3 mV above its prediction."""

    constants = {"gain_mv_per_na": -15.0, "pedestal_mv": 1200.0, "target_mv": 700.0}

    def current_na(self, code):
        self.currents[code] = 35.0 if self.flat else 35.0 + 2.5 * (code - 64)
        return self.currents[code]

    def __init__(self, flat=False, chain_mv=3.0):
        self.currents = {}
        self.flat = flat
        self.chain_mv = chain_mv
        self.integrated = []

    def integrate(self, code):
        self.integrated.append(code)
        return {"dark_mv": predicted_dark_mv(self.current_na(code), self.constants) + self.chain_mv}


def test_trim_figures_known_answer():
    # target 33.33 nA: code 63 reads 32.5 nA (0.83 away) and code 64 35 nA (1.67 away)
    figures = trim_figures(FakeColumn(), FakeColumn.constants, nominal=True)
    assert figures["trim_code"] == 63
    assert figures["target_na"] == pytest.approx(100.0 / 3.0)
    assert figures["dark_predicted_mv"] == pytest.approx(712.5)
    assert figures["dark_integrated_mv"] == pytest.approx(715.5)
    assert figures["dark_error_mv"] == pytest.approx(15.5)
    assert figures["dark_untrimmed_mv"] == pytest.approx(-22.0)
    assert figures["dark_untrimmed_predicted_mv"] == pytest.approx(-25.0)


def test_dark_error_keeps_its_sign():
    # the chain 40 mV below its prediction puts code 63 at 672.5 mV, 27.5 mV under the target
    column = FakeColumn(chain_mv=-40.0)
    figures = trim_figures(column, FakeColumn.constants, nominal=False)
    assert figures["trim_code"] == 63
    assert figures["dark_error_mv"] == pytest.approx(-27.5)
    assert figures["dark_untrimmed_mv"] == pytest.approx(-65.0)


def test_untrimmed_level_is_integrated_at_mid_code():
    column = FakeColumn()
    trim_figures(column, FakeColumn.constants, nominal=False)
    assert sorted(column.integrated) == [63, 64]


def test_mismatch_sample_prints_no_nominal_figures():
    figures = trim_figures(FakeColumn(), FakeColumn.constants, nominal=False)
    assert "dark_predicted_mv" not in figures and "dark_integrated_mv" not in figures


def test_search_error_fails():
    with pytest.raises(TrimError, match="no direction"):
        trim_figures(FakeColumn(flat=True), FakeColumn.constants, nominal=False)


def test_bench_die_reads_the_loaded_code():
    column = FakeColumn()
    die = BenchDie(column)
    die.load(70)
    die.wait(1e-3)
    assert die.read_current() == pytest.approx(50.0)
    die.load(60)
    assert die.read_dark() == pytest.approx(1200.0 - 15.0 * 25.0 + 3.0)
    assert column.integrated == [60]
    assert die.waited_s == pytest.approx(1e-3)


def test_bench_die_reading_before_a_load_fails():
    with pytest.raises(BenchError, match="before any trim load"):
        BenchDie(FakeColumn()).read_current()


@pytest.mark.parametrize("seconds", [None, -1e-3, float("nan"), "1e-3"])
def test_bench_die_bad_wait_fails(seconds):
    with pytest.raises(BenchError, match="a wait of"):
        BenchDie(FakeColumn()).wait(seconds)


def test_figures_print_rounded():
    assert figure_lines({"dark_error_mv": 2.2737e-13, "trim_code": 64}) == "dark_error_mv = 0\ntrim_code = 64"


# TRIM WORD AND CONSTANTS

def test_code_sets_one_gain_a_bit():
    assert code_commands(64) == [f"alter etrim{bit} gain={int(bit == 6)}" for bit in range(7)]
    assert code_commands(5) == [f"alter etrim{bit} gain={int(bit in (0, 2))}" for bit in range(7)]
    with pytest.raises(BenchError):
        code_commands(128)


def test_committed_constants_read():
    constants = read_target(CONSTANTS)
    assert constants["gain_mv_per_na"] < 0
    assert CONSTANTS.read_text().startswith("# Generated by scripts/trim_constants.py")


def test_constants_without_target_fail(tmp_path):
    path = tmp_path / "constants.toml"
    path.write_text("gain_mv_per_na = -15.4\npedestal_mv = 1170.0\n")
    with pytest.raises(TrimError, match="target_mv"):
        read_target(path)


def test_line_fit_known_answer():
    gain, pedestal, worst = line_fit([(-10.0, 1350.0), (0.0, 1200.0), (10.0, 1050.0), (20.0, 900.0)])
    assert (gain, pedestal, worst) == pytest.approx((-15.0, 1200.0, 0.0))
    _, _, worst = line_fit([(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (3.0, 1.0)])
    assert worst == pytest.approx(0.6)


# SESSION

def test_session_reads_bias_and_current(tmp_path, fake_program):
    column = Column(tmp_path, "header.spice", "cells.spice", program=fake_program("ok"))
    try:
        assert column.bias["vb_v"] == pytest.approx(2.14586)
        assert column.current_na(64) == pytest.approx(31.443535996)
    finally:
        column.close()


def test_failed_vb_search_fails(tmp_path, fake_program):
    with pytest.raises(BenchError, match="exit code 1.*no crossing"):
        Column(tmp_path, "header.spice", "cells.spice", program=fake_program("no_crossing"))


def test_garbled_session_answer_fails(tmp_path, fake_program):
    column = Column(tmp_path, "header.spice", "cells.spice", program=fake_program("garbled"))
    try:
        with pytest.raises(BenchError, match="garbled"):
            column.current_na(64)
    finally:
        column.close()


def test_bench_outside_signoff_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr
