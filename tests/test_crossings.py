import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from crossings import CROSSINGS, CrossingError, parse, read_report, report  # noqa: E402

OUTPUT = """skim_dc fast_hot temp=-20.0: vb_v=2.3, offset_na=-75.6, skim_ua=3.3
row skim_offset, missed on the schematic: -75.6 nA (at least -20, at most 20) at fast_hot temp=-20.0
Not a sign-off. Schematic of bias, injection, skim; runs in build/signoff/crossings.sim.skim_dc/spec
"""


def test_parse_keeps_figures_and_rows():
    summary, rows, netlists = parse("skim_dc", OUTPUT)
    assert summary == "vb_v=2.3, offset_na=-75.6, skim_ua=3.3"
    assert rows == ["skim_offset, missed: -75.6 nA (at least -20, at most 20) at fast_hot temp=-20.0"]
    assert netlists == "Schematic of bias, injection, skim"


def test_parse_labels_a_row_from_the_run_note_not_the_row():
    output = OUTPUT.replace("skim_offset, missed", "ctia_phase_margin, met").replace("skim_dc", "ctia_loop", 1)
    output = output.replace("bias, injection, skim", "bias, cds, sf_buffer")
    summary, rows, netlists = parse("ctia_loop", output)
    assert rows[0].startswith("ctia_phase_margin, met: ")
    assert "schematic" not in rows[0]
    assert netlists == "Schematic of bias, cds, sf_buffer"


def test_parse_without_the_run_note_fails():
    with pytest.raises(CrossingError):
        parse("skim_dc", "\n".join(OUTPUT.splitlines()[:2]))


def test_parse_reads_only_its_own_bench():
    with pytest.raises(CrossingError):
        parse("trimdac", OUTPUT)


@pytest.mark.parametrize("text", ["", "Error: the deck failed\n", OUTPUT.splitlines()[0] + "\n"])
def test_parse_of_a_failed_run_fails(text):
    with pytest.raises(CrossingError):
        parse("skim_dc", text)


def test_report_lists_a_failed_run():
    results = {"skim_dc": [{"command": "c", "summary": "offset_na=1", "rows": ["skim_offset, met"]}]
               + [{"command": "c", "failed": "no rows"}] * (len(CROSSINGS) - 1)}
    text = report(results, CROSSINGS)
    assert "| ss, 4.5 V, -20 C, res and cap high | skim_offset, met | offset_na=1 |" in text
    assert text.count("did not run: no rows") == len(CROSSINGS) - 1


def some_results():
    outcomes = [{"command": "c", "summary": f"take_ua={20 + k}", "rows": [f"ctia_reset_take, met {k}", "a0, met"]}
                for k in range(len(CROSSINGS))]
    outcomes[3] = {"command": "c", "failed": "no rows"}
    return {"ctia_loop": outcomes, "runs": {"ctia_loop": "2026-12-23 at abc123+"}}


def test_report_names_the_netlists_of_its_runs():
    results = some_results()
    for outcome in results["ctia_loop"]:
        outcome.setdefault("netlists", "Schematic of bias, cds")
    text = report(results, CROSSINGS)
    assert "Netlists: Schematic of bias, cds; ctia and cds_cap extracted where the bench uses them." in text
    assert all(outcome.get("netlists") == "Schematic of bias, cds"
               for outcome in read_report(text, CROSSINGS)["ctia_loop"] if "failed" not in outcome)


def test_report_reads_back():
    results = read_report(report(some_results(), CROSSINGS), CROSSINGS)
    assert results["runs"] == {"ctia_loop": "2026-12-23 at abc123+"}
    outcomes = results["ctia_loop"]
    assert [outcome.get("summary") for outcome in outcomes][:3] == ["take_ua=20", "take_ua=21", "take_ua=22"]
    assert outcomes[3]["failed"] == "no rows"
    assert outcomes[7]["rows"] == ["ctia_reset_take, met 7", "a0, met"]
    assert outcomes[7]["command"].endswith("ctia_loop --corner fast_res_high --samples 0")
    assert outcomes[0]["command"].endswith("--corner slow_cold --samples 0")


def test_report_with_crossings_out_of_order_fails():
    lines = report(some_results(), CROSSINGS).splitlines()
    rows = [k for k, line in enumerate(lines) if line.startswith("| ss, 4.5 V, -20 C, res and cap high | ctia")]
    lines[rows[0]], lines[rows[0] + 1] = lines[rows[0] + 1], lines[rows[0]]
    with pytest.raises(CrossingError):
        read_report("\n".join(lines), CROSSINGS)


def test_report_missing_a_crossing_fails():
    lines = [line for line in report(some_results(), CROSSINGS).splitlines() if "res and cap high | ctia" not in line
             or "85 C" not in line or "ff" not in line]
    with pytest.raises(CrossingError):
        read_report("\n".join(lines), CROSSINGS)


def test_report_with_an_unknown_bench_fails():
    with pytest.raises(CrossingError):
        read_report("## nobench (block)\n", CROSSINGS)
