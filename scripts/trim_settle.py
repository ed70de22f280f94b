import os
import sys
import time
from pathlib import Path

from column_bench import BenchError, prepare
from settle import SettleError, read_waveform, settle_time
from trim_bench import (ROOT, Session, answer_figures, answer_value, code_bits, environment, figure_lines,
                        search_bias)

DECK = ROOT / "benches" / "trim_settle.sp"

# LOADS
# Across mid code both ways, and the search's own first steps, from code 0 to 127 and back to 63.
LOADS = ((64, 56), (64, 72), (40, 88), (88, 40), (0, 127), (127, 63))
LOAD_AT = 5e-6
LOAD_RECORD = 5e-3
EDGE = 2e-9

# POWER-UP
# Supplies from zero in 1 us, vref and the hold following up to 1.5 V, at the codes that run the
# DAC's sink and source mirrors at full current.
RAMP = 1e-6
POWER_UP_CODES = (0, 127)
POWER_UP_RECORD = 6e-3

# A reading is valid once the net current stays within half an LSB of its DC value at the new code.
WINDOW_LSB = 0.5


def pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def flat(level):
    return pwl([(0, level), (1, level)])


class SettleBench:
    """One ngspice session of the settle deck: VB search on load, then ops and transients."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "trim_settle.sp"
        deck.write_text(prepare(DECK, header, netlist))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vdig = float(os.environ["SIGNOFF_VDIG"])
        self.session = Session(deck, self.folder)
        self.currents = {}

        self.bias = search_bias(self.session)
        answer_figures(self.session.ask(["set wr_vecnames", "set wr_singlescale", "save i(vhold)",
                                         "option noinit"]))

    def close(self):
        self.session.close()

    def code_commands(self, start, end=None, at=None):
        """The code sources at start for the op and the transient's start, stepping to end at time at."""
        end = start if end is None else end
        commands = []
        for bit, (before, after) in enumerate(zip(code_bits(start), code_bits(end))):
            steps = flat(before) if at is None else pwl([(0, before), (at, before), (at + EDGE, after)])
            commands += [f"alter vcode{bit} dc = {before}", f"alter @vcode{bit}[pwl] = {steps}"]
        return commands

    def supply_commands(self, ramp=None):
        """Supplies, vref and the hold at their levels, or rising from zero, the supplies in ramp."""
        supplies = (("vvdd", self.vdd), ("vvskim", self.vdd), ("vvdig", self.vdig))
        references = (("vvref", 1.5), ("vhold", 1.5))
        if ramp is None:
            return [f"alter @{name}[pwl] = {flat(level)}" for name, level in supplies + references]

        # vref and the hold follow vdd up to 1.5 V, so int never forward-biases a drain into an unpowered well
        return [f"alter @{name}[pwl] = {pwl([(0, 0), (ramp, level)])}" for name, level in supplies] + \
            [f"alter @{name}[pwl] = {pwl([(0, 0), (ramp * level / self.vdd, level)])}" for name, level in references]

    def current_na(self, code):
        """Net DC current into int at this code, in nA."""
        if code not in self.currents:
            lines = self.session.ask([*self.code_commands(code), *self.supply_commands(),
                                      "destroy all", "op", "let net_na = i(vhold) * 1e9", "print net_na"])
            self.currents[code] = answer_value(lines, "net_na")
        return self.currents[code]

    def record(self, name, commands, stop, step):
        path = f"{name}.txt"
        answer_figures(self.session.ask([*commands, "destroy all", f"tran {step / 10:.6g} {stop:.6g} 0 {step:.6g}",
                                         "let inet = i(vhold) * 1e9", f"wrdata {path} inet"]))
        return read_waveform(self.folder / path)


def settle_after(waveform, final_na, start, window_na):
    try:
        return settle_time(waveform["time"], waveform["inet"], final_na, start, window_na)
    except (SettleError, KeyError) as error:
        raise BenchError(f"net current: {error}") from None


def main():
    folder, header, netlist, _ = environment()
    start = time.monotonic()
    bench = SettleBench(folder, header, netlist)
    figures = {}
    try:
        # LSB OF THIS CORNER
        steps = [abs(bench.current_na(end) - bench.current_na(begin)) / abs(end - begin) for begin, end in LOADS]
        lsb_na = min(steps)
        window_na = WINDOW_LSB * lsb_na
        figures["lsb_na"] = lsb_na

        # LOADS
        worst = 0.0
        for begin, end in LOADS:
            waveform = bench.record(f"load_{begin}_{end}", [*bench.code_commands(begin, end, LOAD_AT),
                                                           *bench.supply_commands()], LOAD_AT + LOAD_RECORD, 2e-6)
            seconds = settle_after(waveform, bench.current_na(end), LOAD_AT, window_na)
            figures[f"settle_load_{begin}_{end}_us"] = seconds * 1e6
            worst = max(worst, seconds)
        figures["settle_load_us"] = worst * 1e6

        # POWER-UP
        worst = 0.0
        for code in POWER_UP_CODES:
            waveform = bench.record(f"power_up_{code}", [*bench.code_commands(code), *bench.supply_commands(RAMP)],
                                    POWER_UP_RECORD, 4e-6)
            seconds = settle_after(waveform, bench.current_na(code), RAMP, window_na)
            figures[f"settle_power_up_{code}_us"] = seconds * 1e6
            worst = max(worst, seconds)
        figures["settle_power_up_us"] = worst * 1e6
    finally:
        bench.close()
        (Path(folder) / "trim_settle_time.txt").write_text(f"session of {time.monotonic() - start:.1f} s\n")
    print(figure_lines({**bench.bias, **figures}))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_settle: {error}", file=sys.stderr)
        sys.exit(1)
