"""Run benches/ctia_headroom.sp on the CTIA that signoff supplies, schematic or extracted.

An extracted netlist renumbers the devices, so the deck's lists of OTA devices are rebuilt here from
the ctia subcircuit in $SIGNOFF_NETLIST. The reset switches and their dummy, the triode stack that
biases the PMOS cascodes, and the layout's dummies (drain on source) are left out.
"""

import re
import sys
from pathlib import Path

from column_bench import BenchError, figures, prepare, print_figures, run_session, signoff_paths

CELL = "ctia"
SWITCH_GATES = {"rst", "rst_b"}
TRIODE_GATE = "vbpc"
TRIODE_NETS = {"pr0", "pr1", "pr2", "pr3", "pr4", "pr5", "vdd"}
TRIODE_UNITS = 6  # XMBP0 to XMBP5
LIST_LINE = re.compile(r"(?im)^set (nmos|pmos) = \(.*\)$")


def subckt_lines(text, name):
    """The cell's instance lines, continuations joined, from .subckt NAME to its .ends."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    inside = False
    body = []
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside:
                raise BenchError(f"subcircuit {name} opens again before its .ends")
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise BenchError(f"no complete subcircuit {name} in the netlist")


def mosfets(lines):
    """(instance, kind, drain, gate, source) of each thick-oxide transistor instance."""
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [w for w in words[1:] if w.startswith("sky130_fd_pr__")]
        if not models:
            raise BenchError(f"instance without a kit model: {line}")
        model = models[0]
        if model not in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"):
            continue
        pins = words[1:words.index(model)]
        if len(pins) != 4:
            raise BenchError(f"transistor without four pins: {line}")
        kind = "nmos" if "nfet" in model else "pmos"
        devices.append((words[0].lower(), kind, *[p.lower() for p in pins[:3]]))
    return devices


def checked(devices):
    """The devices that must stay saturated, by kind; fails when the expected exclusions are not found."""
    lists = {"nmos": [], "pmos": []}
    switches = triode = 0
    for name, kind, drain, gate, source in devices:
        if gate in SWITCH_GATES:
            switches += 1
        elif drain == source:
            continue
        elif kind == "pmos" and gate == TRIODE_GATE and {drain, source} <= TRIODE_NETS:
            triode += 1
        else:
            lists[kind].append(name)
    if switches < 2:
        raise BenchError(f"found {switches} reset switches, not the switch and its dummy")
    if triode < TRIODE_UNITS:
        raise BenchError(f"found {triode} triode-stack devices, fewer than {TRIODE_UNITS}")
    if not lists["nmos"] or not lists["pmos"]:
        raise BenchError("no NMOS or no PMOS left to check")
    return lists


def with_lists(text, lists):
    """The deck with its device lists replaced; each list line must be there exactly once."""
    found = [m[1].lower() for m in LIST_LINE.finditer(text)]
    if sorted(found) != ["nmos", "pmos"]:
        raise BenchError(f"the deck must hold one nmos and one pmos list line, found {found}")
    return LIST_LINE.sub(lambda m: f"set {m[1].lower()} = ( {' '.join(lists[m[1].lower()])} )", text)


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: ctia_headroom.py DECK")
    folder, header, netlist = signoff_paths()
    lists = checked(mosfets(subckt_lines(Path(netlist).read_text(), CELL)))
    text = with_lists(prepare(argv[1], header, netlist), lists)
    values = figures(run_session(text, folder, "headroom"))
    if "margin_v" not in values:
        raise BenchError("the deck printed no margin_v")
    print_figures({"devices_checked": len(lists["nmos"]) + len(lists["pmos"]), **values})


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"ctia_headroom: {error}", file=sys.stderr)
        sys.exit(1)
