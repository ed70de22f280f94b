"""Run a whole-column deck, which holds the logic's d_cosim, as two ngspice sessions.

Icarus under d_cosim serves only the first analysis of a session, so the VB search (a dc sweep) and the
transient can't share one. The first session runs the deck's circuit with only the shared VB search, the
second runs the deck's own control block with the found bias passed in as parameters. Both sessions load
the same header and netlist, so they see the same corner and the same mismatch sample.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from mim_coupling import NetlistError, value_of

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEARCH_INCLUDE = "vb_search.inc"
SEARCH_BEGIN = "* vb search begins"
SEARCH_END = "* vb search ends"


class BenchError(Exception):
    pass


def control_blocks(text):
    return list(re.finditer(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", text))


def inlined(path, lines):
    """The project file's lines with its own includes read in, less the leaf cells, which signoff supplies."""
    out = []
    for line in lines:
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if not found:
            out.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (path.parent / found[1]).resolve()
        if target.parent == ROOT / "cells" and target.stem != "column":
            continue
        if not target.is_file():
            raise BenchError(f"{path}: no file {target}")
        text = inlined(target, target.read_text().splitlines())
        out += [SEARCH_BEGIN, *text, SEARCH_END] if target.name == SEARCH_INCLUDE else text
    return out


def prepare(deck_path, header, netlist):
    """The deck with its cells replaced by signoff's header and netlist, and the project's files read in."""
    deck_path = Path(deck_path).resolve()
    lines = deck_path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck_path} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    return "\n".join(out + inlined(deck_path, lines[1:])) + "\n"


def link_cosim_images(text, folder):
    """Point each d_cosim image at a link in the run folder, since ngspice lower-cases model strings."""
    folder.mkdir(parents=True, exist_ok=True)

    def link(found):
        image = Path(found[1])
        if not image.is_file():
            raise BenchError(f"no co-simulation image {image}; run make rtl")
        name = image.name.lower()
        local = folder / name
        if local.is_symlink() or local.exists():
            local.unlink()
        local.symlink_to(image)
        return f'sim_args=["./{name}"]'

    return re.sub(r'sim_args=\["([^"]+)"\]', link, text)


def figures(text):
    values = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise BenchError(f"garbled figure line: {line.strip()}")
    return values


def check_log(log, name, allowed_failures=()):
    """Raise on an ngspice error, a co-simulation that lost its ports, a failed measure or no analysis."""
    for line in log.splitlines():
        failed = re.match(r"\s*meas\w*\s+\w+\s+(\w+)\b.*failed!", line)
        if re.search(r"(?i)\berror\b|mismatched XSPICE", line) or failed and failed[1].lower() not in allowed_failures:
            raise BenchError(f"{name}: {line.strip()}")
    if "Doing analysis at TEMP" not in log:
        raise BenchError(f"{name}: ngspice ran no analysis")


def run_session(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    check_log(log, name)
    return log


def netlist_lines(path, seen=()):
    """The netlist's lines with its own .include files read in."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if found:
            lines += netlist_lines(path.parent / found[1], (*seen, path))
        else:
            lines.append(line)
    return lines


def mim_size(fields):
    params = dict(f.lower().split("=", 1) for f in fields if "=" in f)
    try:
        return round(float(params["w"]), 3), round(float(params["l"]), 3)
    except (KeyError, ValueError):
        raise BenchError(f"a Cint unit without a readable w and l: {' '.join(fields)}")


def cint_strap(netlist, deck_text):
    """Coupling between int and ctia_out in the run's ctia netlist, which the deck's Cint copy adds to its units.

    The copy's units must be the cell's, so a resized Cint can't leave a stale copy behind.
    """
    body = None
    for line in netlist_lines(netlist):
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1:2] == ["ctia"]:
            body = []
        elif body is not None and fields and fields[0].lower().startswith(".ends"):
            break
        elif body is not None and fields:
            body.append(fields)
    if body is None:
        raise BenchError(f"{netlist} holds no ctia subcircuit")
    strap = 0.0
    found = False
    units = []
    for fields in body:
        if fields[0][0] in "Cc" and len(fields) == 4 and set(fields[1:3]) == {"int", "ctia_out"}:
            try:
                strap += value_of(fields[3], "ctia coupling")
            except NetlistError:
                raise BenchError(f"garbled coupling line in ctia: {' '.join(fields)}")
            found = True
        if fields[0][0] in "Xx" and fields[1:4] == ["int", "ctia_out", "sky130_fd_pr__cap_mim_m3_1"]:
            units.append(mim_size(fields))
    if not found:
        raise BenchError(f"no coupling between int and ctia_out in the ctia of {netlist}; the Cint copy needs an extracted CTIA")
    copy = [mim_size(line.split()) for line in deck_text.splitlines() if re.match(r"(?i)^XCI\d*\s+cint_top\s", line)]
    if sorted(copy) != sorted(units):
        raise BenchError(f"the deck's Cint copy has units {sorted(copy)}, the ctia netlist {sorted(units)}")
    return strap


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.9g}")


def signoff_paths():
    """The run folder, header and netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff")


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: column_bench.py DECK")
    folder, header, netlist = signoff_paths()
    text = link_cosim_images(prepare(argv[1], header, netlist), folder)
    if "{cint_strap}" in text:
        strap = cint_strap(netlist, text)
        text = re.sub(r"(?im)^\.end\s*$", f".param cint_strap={strap:.6g}\n.end", text)
    blocks = control_blocks(text)
    if not blocks or SEARCH_BEGIN not in text:
        raise BenchError(f"{argv[1]} needs its own control block and the shared VB search")

    # VB SEARCH
    own = blocks[-1]
    search_text = text[:own.start()] + text[own.end():]
    found = figures(run_session(search_text, folder, "search"))
    for name in ("vb_v", "blind_voltage_v", "blind_current_ua"):
        if name not in found:
            raise BenchError(f"the VB search printed no {name}")

    # TRANSIENT
    body = text[:text.index(SEARCH_BEGIN)] + text[text.index(SEARCH_END):]
    params = "".join(f".param {name}={value:.9g}\n" for name, value in found.items())
    body = re.sub(r"(?im)^\.end\s*$", params + ".end", body)
    values = figures(run_session(body, folder, "bench"))
    if not values:
        raise BenchError("the bench printed no figure")
    print_figures({**found, **values})


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"column_bench: {error}", file=sys.stderr)
        sys.exit(1)
