import math
import os
import re
import subprocess
import sys
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

from column_bench import BenchError, prepare
from trim_search import TrimError, read_constants, target_current, trim_die

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
CONSTANTS = ROOT / "trim" / "constants.toml"

BITS = 7
MID_CODE = 64
TCLK = 250e-9
ROW_CLOCKS = 256
HOLD_OHMS = 1e3
OPEN_OHMS = 1e12
# The switch edges are breakpoints, so a step of one clock only spans the slow integration: half the
# time points of a 50 ns step, and the dark level moves by less than 0.1 mV.
MAX_STEP = 250e-9

# The dark level is read in the second row's output window, clocks 258 to 262 after its start, with
# out holding since the sample switch opened at clock 254.
READ_START = ROW_CLOCKS + 258
READ_END = ROW_CLOCKS + 262
INTEGRATION_END = ROW_CLOCKS + 253

FIGURE = re.compile(r"^(\w+) = (\S+)$")
# A transient op stands in for a failed operating point without an error, so it counts as one.
PROBLEM = re.compile(r"(?i)\berror\b|failed!|no such command|aborted|timestep too small|singular matrix"
                     r"|transient op started|not found|cannot|can't")


# ANSWER PARSING

def problems(lines):
    return [line.strip() for line in lines if PROBLEM.search(line)]


def answer_figures(lines):
    """The 'name = number' lines of one answer, as floats; any error line or garbled number fails."""
    bad = problems(lines)
    if bad:
        raise BenchError(f"ngspice: {bad[0]}")
    values = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise BenchError(f"garbled number in ngspice answer: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"ngspice answered a number that is not finite: {line.strip()}")
        values[found[1]] = value
    return values


def answer_value(lines, name):
    values = answer_figures(lines)
    if name not in values:
        raise BenchError(f"ngspice answered no {name}")
    return values[name]


# DARK LEVEL ARITHMETIC

def dark_mv(out_v, vref_v):
    """Dark level in mV: out against vref."""
    return (out_v - vref_v) * 1e3


def predicted_dark_mv(current_na, constants):
    return constants["pedestal_mv"] + constants["gain_mv_per_na"] * current_na


def figure_lines(figures):
    """Figures as 'name = number' lines, rounded so that an exact zero does not print as 1e-13."""
    return "\n".join(f"{name} = {value}" if isinstance(value, int) else f"{name} = {round(value, 4):.10g}"
                     for name, value in figures.items())


def is_nominal(seed):
    return seed.strip() in ("", "0")


def read_target(path):
    """The trim constants with the dark target, all floats."""
    constants = read_constants(path)
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    target = table.get("target_mv")
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target):
        raise TrimError(f"{path}: target_mv = {target!r} is not a finite number")
    return {**constants, "target_mv": float(target)}


def code_bits(code):
    """The trim word's bits, bit 0 first."""
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"trim code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(BITS)]


def code_commands(code):
    return [f"alter etrim{bit} gain={level}" for bit, level in enumerate(code_bits(code))]


# NGSPICE SESSION

class Session:
    """One ngspice process in pipe mode, so every reading comes from the same mismatch sample."""

    def __init__(self, deck, folder, program=("ngspice", "-p")):
        self.folder = Path(folder)
        self.transcript = open(self.folder / "session.log", "w")
        self.count = 0
        self.process = subprocess.Popen([*program, str(deck)], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def ask(self, commands):
        """Send the commands and return the lines ngspice printed for them."""
        self.count += 1
        begin, end = f"@@begin {self.count}", f"@@end {self.count}"
        try:
            self.process.stdin.write("\n".join([f"echo {begin}", *commands, f"echo {end}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        lines, inside = [], False
        for line in self.process.stdout:
            self.transcript.write(line)
            text = line.rstrip("\n")
            if text.strip() == end:
                return lines
            if text.strip() == begin:
                inside = True
            elif inside or self.count == 1:
                lines.append(text)
        self.transcript.flush()
        code = self.process.wait()
        tail = [line for line in lines if line.strip()][-3:]
        raise BenchError(f"ngspice ended with exit code {code} during a reading"
                         + (f": {' / '.join(tail)}" if tail else "")
                         + f"; see {self.folder / 'session.log'}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.transcript.close()


def search_bias(session):
    """The figures of the deck's own control block, the VB search, which ends the session on failure."""
    found = answer_figures(session.ask([]))
    for name in ("vb_v", "blind_current_ua", "blind_voltage_v"):
        if name not in found:
            raise BenchError(f"the VB search printed no {name}")
    return found


class Column:
    """The trim deck of one sample: VB search on load, then DC readings and integrations by trim code."""

    def __init__(self, folder, header, netlist, program=("ngspice", "-p")):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "trim.sp"
        deck.write_text(prepare(DECK, header, netlist))
        self.session = Session(deck, self.folder, program)
        self.currents = {}
        self.darks = {}

        self.bias = search_bias(self.session)

        # one save list for both kinds of analysis, since a save lasts for the session
        answer_figures(self.session.ask(["save i(vhold) v(out) v(vref) v(xcore.ctia_out) v(xcore.b)",
                                         "option noinit"]))

    def close(self):
        self.session.close()

    def current_na(self, code):
        """Net DC current into int at this code, in nA."""
        if code not in self.currents:
            lines = self.session.ask([
                *code_commands(code),
                f"alter rhold resistance={HOLD_OHMS:g}",
                "destroy all",
                "op",
                "let net_na = i(vhold) * 1e9",
                "print net_na",
            ])
            self.currents[code] = answer_value(lines, "net_na")
        return self.currents[code]

    def integrate(self, code):
        """Integrated dark level at this code in mV, and the CTIA output and B at the end of Tint."""
        if code not in self.darks:
            read_start, read_end = READ_START * TCLK, READ_END * TCLK
            lines = self.session.ask([
                *code_commands(code),
                f"alter rhold resistance={OPEN_OHMS:g}",
                "destroy all",
                f"tran 5n {read_end + 0.5e-6:.6g} 0 {MAX_STEP:g}",
                f"meas tran out_read avg v(out) from={read_start:.6g} to={read_end:.6g}",
                f"meas tran vref_read avg v(vref) from={read_start:.6g} to={read_end:.6g}",
                f"meas tran ctia_end find v(xcore.ctia_out) at={INTEGRATION_END * TCLK:.6g}",
                f"meas tran b_end find v(xcore.b) at={INTEGRATION_END * TCLK:.6g}",
                "print out_read vref_read ctia_end b_end",
                f"alter rhold resistance={HOLD_OHMS:g}",
            ])
            values = answer_figures(lines)
            for name in ("out_read", "vref_read", "ctia_end", "b_end"):
                if name not in values:
                    raise BenchError(f"the integration at code {code} gave no {name}")
            self.darks[code] = {"dark_mv": dark_mv(values["out_read"], values["vref_read"]),
                                "ctia_end_v": values["ctia_end"], "b_end_v": values["b_end"]}
        return self.darks[code]

    def record(self, seconds):
        with open(self.folder / "trim_readings.txt", "w") as handle:
            handle.write(f"* session of {seconds:.1f} s\n* code net_current_na\n")
            for code, current in sorted(self.currents.items()):
                handle.write(f"{code} {current:.9g}\n")
        with open(self.folder / "trim_integrations.txt", "w") as handle:
            handle.write("* code dark_mv ctia_end_v b_end_v\n")
            for code, dark in sorted(self.darks.items()):
                handle.write(f"{code} {dark['dark_mv']:.9g} {dark['ctia_end_v']:.9g} {dark['b_end_v']:.9g}\n")


class BenchDie:
    """The trim deck as the procedure's die. Every reading starts from the operating point solved at the
    loaded code, the state that a wait of any length reaches, so a wait only adds up the time asked for."""

    def __init__(self, column):
        self.column = column
        self.code = None
        self.waited_s = 0.0

    def load(self, code):
        self.code = code

    def wait(self, seconds):
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds >= 0:
            raise BenchError(f"a wait of {seconds!r} s")
        self.waited_s += seconds

    def loaded(self):
        if self.code is None:
            raise BenchError("a reading before any trim load")
        return self.code

    def read_current(self):
        return self.column.current_na(self.loaded())

    def read_dark(self):
        return self.column.integrate(self.loaded())["dark_mv"]


@contextmanager
def recorded_column(folder, header, netlist):
    """The trim deck's session, closed and its readings recorded however the run ends."""
    start = time.monotonic()
    column = Column(folder, header, netlist)
    try:
        yield column
    finally:
        column.close()
        column.record(time.monotonic() - start)


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ.get("SIGNOFF_SEED", ""))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None


# TRIM OF ONE SAMPLE

def trim_figures(column, constants, nominal):
    target_na = target_current(constants["target_mv"], constants["gain_mv_per_na"], constants["pedestal_mv"])
    code, dark, readings = trim_die(BenchDie(column), constants, bits=BITS)

    untrimmed = column.integrate(MID_CODE)["dark_mv"]
    figures = {
        "dark_error_mv": dark - constants["target_mv"],
        "dark_untrimmed_mv": untrimmed - constants["target_mv"],
        "trim_code": code,
        "trim_current_na": column.currents[code],
        "target_na": target_na,
        "trim_readings": len(readings),
    }
    if nominal:
        figures["dark_untrimmed_predicted_mv"] = predicted_dark_mv(column.current_na(MID_CODE), constants) \
            - constants["target_mv"]
        figures["dark_predicted_mv"] = predicted_dark_mv(column.currents[code], constants)
        figures["dark_integrated_mv"] = dark
    return figures


def main():
    folder, header, netlist, seed = environment()
    constants = read_target(CONSTANTS)
    with recorded_column(folder, header, netlist) as column:
        figures = trim_figures(column, constants, is_nominal(seed))
    print(figure_lines({**column.bias, **figures}))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        sys.exit(1)
