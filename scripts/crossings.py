"""Runs each block's shortest bench at the crossings of process, supply, temperature and passives
that the specification's ranges allow, and writes doc/crossings.md from what signoff sim printed."""
import argparse
import datetime
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "crossings/crossings.toml"
REPORT = "doc/crossings.md"
RESULTS = "build/crossings/results.json"  # every bench's last outcomes, so that --bench updates one
DRAWN = "ctia and cds_cap"  # the cells that signoff/column.toml simulates from their layouts

# label, corner, --at
CROSSINGS = [
    ("ss, 4.5 V, -20 C, res and cap high", "slow_cold", None),
    ("ss, 4.5 V, 85 C, res and cap high", "slow_cold", "temp=85"),
    ("ff, 4.5 V, 85 C, res and cap low", "fast_hot", "vdd=4.5"),
    ("ff, 5.5 V, -20 C, res and cap low", "fast_hot", "temp=-20"),
    ("ss, 4.5 V, -20 C, res and cap low", "slow_res_low", None),
    ("ss, 4.5 V, 85 C, res and cap low", "slow_res_low", "temp=85"),
    ("ff, 5.5 V, -20 C, res and cap high", "fast_res_high", "temp=-20"),
    ("ff, 5.5 V, 85 C, res and cap high", "fast_res_high", None),
]

# block, shortest bench
BENCHES = [
    ("skim and injection", "skim_dc"),
    ("skim replica loop", "replica_loop"),
    ("skim replica start-up", "replica_startup"),
    ("trim DAC", "trimdac"),
    ("bias", "startup"),
    ("bias", "placement_loop"),
    ("CTIA", "ctia_loop"),
    ("CTIA headroom", "ctia_headroom"),
    ("CDS amplifier", "cds_loop"),
    ("CDS sample and hold", "cds_hold"),
    ("CDS reset rejection", "cds_reject"),
    ("whole column", "step"),
    ("whole column", "swing"),
]


class CrossingError(Exception):
    pass


def parse(bench, output):
    """The bench's figure line, its row lines and the netlists it ran from signoff sim's output; a run
    without them failed. signoff sim words every row 'on the schematic', also where a drawn cell ran
    extracted, so the rows lose that word and the run's own note says which cells were schematic."""
    summary = None
    rows = []
    netlists = None
    for line in output.splitlines():
        text = line.strip()
        if text.startswith(f"{bench} ") and ":" in text and summary is None:
            summary = text.split(":", 1)[1].strip()
        elif text.startswith("row "):
            rows.append(re.sub(r"^(\w+), (met|missed) on the schematic:", r"\1, \2:", text[4:]))
        elif text.startswith("Not a sign-off. "):
            found = re.match(r"Not a sign-off\. (.+?); runs in ", text)
            netlists = found[1] if found else None
    if summary is None or not rows:
        raise CrossingError(f"{bench}: signoff sim printed no figures or no rows")
    if netlists is None:
        raise CrossingError(f"{bench}: signoff sim did not say which netlists it ran")
    return summary, rows, netlists


def run_one(bench, corner, at):
    # one run a crossing: mismatch rows run at their own corners in CI, not here
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if at:
        command += ["--at", at]
    folder = os.path.join(os.path.dirname(RESULTS), bench, corner + ("_" + at.replace("=", "_") if at else ""))
    result = subprocess.run(command + ["--out", folder], capture_output=True, text=True)
    try:
        summary, rows, netlists = parse(bench, result.stdout)
    except CrossingError as error:
        tail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        return {"command": " ".join(command), "failed": f"{error} (exit {result.returncode}: {tail})"}
    if result.returncode != 0:
        rows.append(f"signoff sim exited {result.returncode}")
    return {"command": " ".join(command), "summary": summary, "rows": rows, "netlists": netlists}


def run_stamp():
    """The day and the commit of a run, marked + when the working tree differed from it."""
    described = subprocess.run(["git", "describe", "--always", "--dirty=+"], capture_output=True, text=True)
    commit = described.stdout.strip() if described.returncode == 0 else "no commit"
    return f"{datetime.date.today().isoformat()} at {commit}"


def report(results, crossings):
    lines = [
        "# Crossings",
        "",
        "This file is written by scripts/crossings.py (`make crossings`), which runs each block's shortest "
        "bench with `signoff sim` at the crossings below, outside CI. The CTIA and the CDS capacitor are "
        f"simulated extracted from their layouts (capacitance only), as signoff/column.toml names them ({DRAWN}), "
        "and every other cell from its schematic with its estimated wire loads; each bench's section repeats the "
        "note of its run, which names the cells it took from their schematics. The crossings with res and cap against the "
        "process come from the extra corners of crossings/crossings.toml. Each bench prints every row that "
        "reads its figures, so a row that the configuration holds only at tt (step_typical, chain_current, "
        "ctia_supply_current, ctia_reset_take) or only at slow_cold (sf_gain_top) shows here as met or "
        "missed against a limit that does not apply at that crossing. A bench's section names the day and the "
        "commit of its run where they were recorded; a + marks a working tree that differed from that commit.",
        "",
        "| crossing | corner and --at |",
        "|---|---|",
    ]
    for label, corner, at in crossings:
        lines.append(f"| {label} | {corner}{' ' + at if at else ''} |")
    for block, bench in BENCHES:
        if bench not in results:
            continue
        lines += ["", f"## {bench} ({block})", ""]
        if bench in results.get("runs", {}):
            lines += [f"Run {results['runs'][bench]}.", ""]
        notes = {outcome["netlists"] for outcome in results[bench] if "netlists" in outcome}
        if notes:
            lines += [f"Netlists: {'; '.join(sorted(notes))}; {DRAWN} extracted where the bench uses them.", ""]
        lines += ["| crossing | rows | figures |", "|---|---|---|"]
        for (label, _, _), outcome in zip(crossings, results[bench]):
            if "failed" in outcome:
                lines.append(f"| {label} | did not run: {outcome['failed']} | |")
                continue
            rows = "<br>".join(outcome["rows"])
            lines.append(f"| {label} | {rows} | {outcome['summary']} |")
    return "\n".join(lines) + "\n"


def read_results():
    with open(RESULTS) as handle:
        return json.load(handle)


def read_report(text, crossings):
    """The results that a written report holds, so that --bench can renew some benches without the others'
    stored results; a table that does not list every crossing in order fails."""
    known = {bench for _, bench in BENCHES}
    results = {"runs": {}}
    bench = None
    for line in text.splitlines():
        heading = re.match(r"^## (\w+) \(", line)
        if heading:
            bench = heading[1]
            if bench not in known:
                raise CrossingError(f"{REPORT}: unknown bench {bench}")
            results[bench] = []
            netlists = None
            continue
        if bench is None:
            continue
        stamp = re.match(r"^Run (.+)\.$", line)
        if stamp:
            results["runs"][bench] = stamp[1]
            continue
        note = re.match(r"^Netlists: (.+); \S.* extracted where the bench uses them\.$", line)
        if note:
            netlists = note[1]
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")] if line.startswith("| ") else []
        if len(cells) != 3 or cells[0] == "crossing":
            continue
        label, corner, at = crossings[len(results[bench])] if len(results[bench]) < len(crossings) else (None,) * 3
        if cells[0] != label:
            raise CrossingError(f"{REPORT}: {bench} lists '{cells[0]}' where '{label}' belongs")
        command = " ".join(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
                           + (["--at", at] if at else []))
        if cells[1].startswith("did not run: "):
            results[bench].append({"command": command, "failed": cells[1][len("did not run: "):]})
        else:
            outcome = {"command": command, "summary": cells[2], "rows": cells[1].split("<br>")}
            if netlists:
                outcome["netlists"] = netlists
            results[bench].append(outcome)
    for name, outcomes in results.items():
        if name != "runs" and len(outcomes) != len(crossings):
            raise CrossingError(f"{REPORT}: {name} lists {len(outcomes)} crossings, not {len(crossings)}")
    return results


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--rewrite", action="store_true", help="write the report again from the last results")
    arguments = parser.parse_args(argv)
    if arguments.rewrite:
        results = read_results()
        with open(REPORT, "w") as handle:
            handle.write(report(results, CROSSINGS))
        return 0
    benches = [bench for _, bench in BENCHES if not arguments.bench or bench in arguments.bench]
    unknown = set(arguments.bench or []) - {bench for _, bench in BENCHES}
    if unknown:
        print(f"crossings.py: unknown bench {sorted(unknown)}", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {bench: [pool.submit(run_one, bench, corner, at) for _, corner, at in CROSSINGS]
                   for bench in benches}
        fresh = {bench: [future.result() for future in runs] for bench, runs in futures.items()}
    results = {}
    if arguments.bench and os.path.isfile(RESULTS):
        results = read_results()
    elif arguments.bench and os.path.isfile(REPORT):
        with open(REPORT) as handle:
            results = read_report(handle.read(), CROSSINGS)
    results.update(fresh)
    stamp = run_stamp()
    results.setdefault("runs", {}).update({bench: stamp for bench in fresh})
    os.makedirs(os.path.dirname(RESULTS), exist_ok=True)
    with open(RESULTS, "w") as handle:
        json.dump(results, handle, indent=1)
    with open(REPORT, "w") as handle:
        handle.write(report(results, CROSSINGS))
    failed = sum("failed" in outcome for outcomes in fresh.values() for outcome in outcomes)
    print(f"crossings.py: {len(benches)} benches at {len(CROSSINGS)} crossings, {failed} runs failed; "
          f"written to {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
