import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import column_bench  # noqa: E402
import noise  # noqa: E402
from column_bench import check_log, figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FRONT = ROOT / "benches" / "noise_front.sp"
INTEGRATOR = ROOT / "benches" / "noise_integrator.sp"
CHAIN = ROOT / "benches" / "noise_chain.sp"
CAPACITANCE = ROOT / "benches" / "noise_capacitance.sp"
MN1 = ROOT / "benches" / "noise_mn1.sp"
SEARCH_INCLUDE = "vb_search.inc"


class BenchError(Exception):
    pass


# DECKS

def defined_cells(netlist):
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def include_line(path, line, supplied, search):
    """The deck's include as an absolute path; a cell that signoff supplies or a left-out search is dropped."""
    target = (path.parent / line.split()[1]).resolve()
    if target.name == SEARCH_INCLUDE and not search:
        return None
    if not target.is_file():
        raise BenchError(f"{path}: no file {target}")
    if target.parent == ROOT / "cells":
        cells = defined_cells(target)
        if not cells:
            raise BenchError(f"{target} defines no subcircuit")
        if cells <= supplied:
            return None
    return f".include {target}"


def prepare(path, header, netlist, params, search=False, own_control=True):
    """The deck on signoff's header and netlist, with the given parameters set in its own .param lines."""
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    supplied = defined_cells(netlist)
    out = [lines[0], f".include {header}", f".include {netlist}"]
    found = set()
    for line in lines[1:]:
        if re.match(r"(?i)^\.include\s", line):
            kept = include_line(path, line, supplied, search)
            if kept:
                out.append(kept)
            continue
        setting = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if setting and setting[1] in params:
            line = f".param {setting[1]}={params[setting[1]]:.9g}"
            found.add(setting[1])
        out.append(line)
    missing = set(params) - found
    if missing:
        raise BenchError(f"{path.name} has no .param line for {', '.join(sorted(missing))}")
    text = "\n".join(out) + "\n"
    if not own_control:
        blocks = list(re.finditer(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", text))
        if not blocks:
            raise BenchError(f"{path.name} has no control block")
        text = text[:blocks[-1].start()] + text[blocks[-1].end():]
    return text


# SESSIONS

def run_session(name, text, folder):
    """Run one ngspice session in its own folder; its wall time and peak resident memory come from wait4."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - start
    peak_mb = usage.ru_maxrss / 1024
    print(f"noise_bench: session {name}: {seconds:.1f} s, peak {peak_mb:.0f} MB", file=sys.stderr)
    log_text = log_path.read_text()
    if process.returncode != 0:
        raise BenchError(f"session {name}: ngspice exited with {process.returncode}; see {log_path}")
    check_log(log_text, name)
    return log_text, seconds, peak_mb


def signoff_paths():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff")


def main():
    folder, header, netlist = signoff_paths()
    temperature = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    if temperature is None:
        raise BenchError("SIGNOFF_TEMP is not set; run this through signoff")
    costs = {}

    def session(name, path, params, **options):
        text = prepare(path, header, netlist, params, **options)
        log, seconds, peak_mb = run_session(name, text, folder / name)
        costs[name] = (seconds, peak_mb)
        return log

    # VB SEARCH
    found = figures(session("search", FRONT, {}, search=True, own_control=False))
    for name in ("vb_v", "blind_voltage_v", "blind_current_ua"):
        if name not in found:
            raise BenchError(f"the VB search printed no {name}")
    if not (found["blind_voltage_v"] > 0 and found["blind_current_ua"] > 0):
        raise BenchError("the VB search found no current in the blind bolometers")
    vb = found["vb_v"]
    rblind = found["blind_voltage_v"] / (found["blind_current_ua"] * 1e-6)

    # FRONT END AT EACH CODE
    for code in noise.CODES:
        session(f"front_{code}", FRONT, {"code": code, "vb_found": vb, "rblind": rblind})

    # MN1, INTEGRATOR, OUTPUT CHAIN, CAPACITANCES
    col_v = noise.read_values(folder / f"front_{noise.MID_CODE}" / "op.txt").get("col_v")
    if col_v is None:
        raise BenchError("the front end at the mid code printed no col_v")
    session("mn1", MN1, {"vb_found": vb, "col_v": col_v})
    session("integrator", INTEGRATOR, {"vb_found": vb})
    session("chain", CHAIN, {})
    session("capacitance", CAPACITANCE, {})

    values = noise.evaluate(folder, temperature)
    values.update(found)
    for name, (seconds, peak_mb) in costs.items():
        values[f"session_{name}_s"] = seconds
        values[f"session_{name}_mb"] = peak_mb
    values["session_total_s"] = sum(seconds for seconds, _ in costs.values())
    values["session_peak_mb"] = max(peak_mb for _, peak_mb in costs.values())
    noise.check_finite(values)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, noise.BenchError, column_bench.BenchError, KeyError, ValueError, OSError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
