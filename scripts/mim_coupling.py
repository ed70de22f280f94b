"""Magic's netlist less the metal4 over metal3 that its SKY130 rules count between the plates of each MIM.

Magic's plane order puts the MIM after metal5, so the top plate shields nothing. On silicon the top plate lies
between the two at metal4's potential, and that coupling is part of the kit model's own area capacitance.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

AREA_F_PER_UM2 = 84.03e-18
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_NO_CORRECTION = ("sky130_fd_pr__cap_mim_m3_2",)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def value_of(text, where):
    found = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnua]?)$", text, re.I)
    if not found:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(found[1]) * SUFFIX.get(found[2].lower(), 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined, each with the number of its first physical line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line.rstrip()])
    return lines


def mim_of(fields, where):
    """Top net, bottom net and top-plate area in um2 of a MIM instance line."""
    params = {}
    for field in fields[4:]:
        if "=" not in field:
            raise NetlistError(f"{where}: unexpected field {field!r} on a MIM line")
        key, value = field.split("=", 1)
        params[key.lower()] = value_of(value, where)
    if len(fields) < 4 or "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: a MIM line without its two nets, w and l")
    if params["w"] <= 0 or params["l"] <= 0:
        raise NetlistError(f"{where}: a MIM of no area")
    multiplier = params.get("m", 1.0)
    return fields[1], fields[2], params["w"] * params["l"] * multiplier


def correct(text):
    """The corrected netlist text and, for each net pair, (coupling before, amount removed, MIM area)."""
    lines = logical_lines(text)
    removals = defaultdict(float)
    areas = defaultdict(float)
    couplings = defaultdict(list)
    subckt = None

    # READ
    for number, line in lines:
        where = f"line {number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            subckt = fields[1] if len(fields) > 1 else ""
            continue
        if head == ".ends":
            subckt = None
            continue
        if head == ".end":
            continue
        kind = head[0]
        if kind == "x":
            if len(fields) < 3:
                raise NetlistError(f"{where}: unparsed instance {line!r}")
            models = [f for f in fields[1:] if "=" not in f]
            model = models[-1].lower() if models else ""
            if model in MIM_NO_CORRECTION:
                raise NetlistError(f"{where}: {model} has no correction here")
            if model == MIM_MODEL:
                top, bottom, area = mim_of(fields, where)
                if top != bottom:
                    pair = (subckt, frozenset((top, bottom)))
                    removals[pair] += AREA_F_PER_UM2 * area
                    areas[pair] += area
            continue
        if kind == "c":
            if len(fields) != 4:
                raise NetlistError(f"{where}: unparsed capacitor {line!r}")
            couplings[(subckt, frozenset(fields[1:3]))].append((number, value_of(fields[3], where)))
            continue
        if kind in "rmd":
            continue
        raise NetlistError(f"{where}: unparsed line {line!r}")

    # REMOVE
    replaced = {}
    summary = {}
    for pair, amount in removals.items():
        nets = " and ".join(sorted(pair[1]))
        if len(couplings[pair]) != 1:
            raise NetlistError(f"{len(couplings[pair])} coupling lines between {nets}, from which "
                               f"{amount * 1e15:.3f} fF must be removed, where Magic writes one")
        (number, before), = couplings[pair]
        if before < amount:
            raise NetlistError(
                f"line {number}: the coupling between {nets} is {before * 1e15:.3f} fF, "
                f"less than the {amount * 1e15:.3f} fF counted across their MIM top plates")
        replaced[number] = before - amount
        summary[(pair[0], tuple(sorted(pair[1])))] = (before, amount, areas[pair])

    # WRITE
    if not replaced:
        return text, summary
    out = []
    for number, line in lines:
        if number in replaced:
            fields = line.split()
            line = f"{fields[0]} {fields[1]} {fields[2]} {replaced[number]:.6g}"
        out.append(line)
    return "\n".join(out) + "\n", summary


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: mim_coupling.py EXTRACTED.spice CORRECTED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise NetlistError(f"no netlist {source}")
    text, summary = correct(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    for (subckt, nets), (before, amount, area) in sorted(summary.items()):
        print(f"{subckt} {nets[0]}-{nets[1]}: top plates {area:.2f} um2, "
              f"coupling {before * 1e15:.3f} fF less {amount * 1e15:.3f} fF = {(before - amount) * 1e15:.3f} fF")
    if not summary:
        print(f"{source}: no MIM between two nets, copied unchanged")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        print(f"mim_coupling: {error}", file=sys.stderr)
        sys.exit(1)
