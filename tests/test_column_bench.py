import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import column_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_figures_reads_echo_lines_only():
    log = "ipix1               =  9.97e-06 from=  7e-05 to=  1e-04\nstep_mv = 230.43\nvb_v = 2.1433\n"
    assert column_bench.figures(log) == {"step_mv": 230.43, "vb_v": 2.1433}


def test_figures_garbled_number_fails():
    with pytest.raises(column_bench.BenchError):
        column_bench.figures("step_mv = 23o.4\n")


def test_check_log_error_line_fails():
    log = "Doing analysis at TEMP = 27\nError: &step_mv: no such variable.\n"
    with pytest.raises(column_bench.BenchError, match="no such variable"):
        column_bench.check_log(log, "bench")


def test_check_log_lost_cosim_ports_fails():
    log = "Doing analysis at TEMP = 27\nMessage: Warning: mismatched XSPICE/co-simulator input counts: 18/0.\n"
    with pytest.raises(column_bench.BenchError, match="mismatched"):
        column_bench.check_log(log, "bench")


def test_check_log_time_reversal_fails():
    # Icarus ran an edge that the analog side then stepped back from
    log = "Doing analysis at TEMP = 27\nError: time reversal (6.751049e-06->6.717102054e-06) in Icarus Shim VPI!\n"
    with pytest.raises(column_bench.BenchError, match="time reversal"):
        column_bench.check_log(log, "bench")


def test_check_log_failed_measure_fails_unless_allowed():
    log = "Doing analysis at TEMP = 27\n meas tran out1 avg v(out) from=1 to=2 failed!\n"
    with pytest.raises(column_bench.BenchError):
        column_bench.check_log(log, "bench")
    column_bench.check_log(log, "bench", allowed_failures=("out1",))


def test_check_log_without_analysis_fails():
    with pytest.raises(column_bench.BenchError, match="no analysis"):
        column_bench.check_log("Circuit: step\n", "bench")


def test_prepare_swaps_cells_for_netlist_and_marks_search(tmp_path):
    text = column_bench.prepare(ROOT / "benches" / "step.sp", "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /n/cells.spice"
    assert ".subckt column " in text and "$ROOT" not in text
    assert str(ROOT / "build" / "rtl" / "column_ctrl.vvp") in text
    assert column_bench.SEARCH_BEGIN in text and column_bench.SEARCH_END in text
    assert ".subckt injection" not in text


def test_prepare_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothing_here.inc\n.end\n")
    with pytest.raises(column_bench.BenchError, match="no file"):
        column_bench.prepare(deck, "h", "n")


def test_main_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(column_bench.BenchError, match="SIGNOFF_DIR"):
        column_bench.main(["column_bench.py", "benches/step.sp"])


def test_cosim_image_is_linked_in_lower_case(tmp_path):
    image = tmp_path / "Mixed" / "Column_Ctrl.vvp"
    image.parent.mkdir()
    image.write_text("image")
    run = tmp_path / "run"
    text = column_bench.link_cosim_images(f'.model x d_cosim simulation="ivlng" sim_args=["{image}"]', run)
    assert 'sim_args=["./column_ctrl.vvp"]' in text
    assert (run / "column_ctrl.vvp").resolve() == image


def test_missing_cosim_image_fails(tmp_path):
    with pytest.raises(column_bench.BenchError, match="make rtl"):
        column_bench.link_cosim_images('sim_args=["/no/such/image.vvp"]', tmp_path)


# CINT COPY
CINT_CASE = ROOT / "tests" / "cases" / "cint_netlist.spice"


def step_text():
    return column_bench.prepare(ROOT / "benches" / "step.sp", "/h/header.spice", str(CINT_CASE))


def test_cint_strap_sums_int_to_ctia_out_only():
    strap = column_bench.cint_strap(CINT_CASE, step_text())
    assert strap == pytest.approx(21.67e-15, rel=1e-6)


def test_cint_strap_through_include(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(f"* run netlist\n.include {CINT_CASE}\n")
    assert column_bench.cint_strap(top, step_text()) == pytest.approx(21.67e-15, rel=1e-6)


def test_cint_strap_without_coupling_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(line for line in CINT_CASE.read_text().splitlines(True)
                               if not line.startswith(("Cw21", "Cw90"))))
    with pytest.raises(column_bench.BenchError, match="no coupling between int and ctia_out"):
        column_bench.cint_strap(netlist, step_text())


def test_cint_strap_without_ctia_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CINT_CASE.read_text().replace(".subckt ctia ", ".subckt ctia_other "))
    with pytest.raises(column_bench.BenchError, match="no ctia"):
        column_bench.cint_strap(netlist, step_text())


def test_cint_strap_missing_netlist_fails(tmp_path):
    with pytest.raises(column_bench.BenchError, match="no netlist"):
        column_bench.cint_strap(tmp_path / "none.spice", step_text())


def test_cint_copy_of_other_units_fails():
    stale = step_text().replace("w=21.44 l=21.44", "w=20.98 l=20.98")
    with pytest.raises(column_bench.BenchError, match="Cint copy"):
        column_bench.cint_strap(CINT_CASE, stale)


def test_step_deck_takes_strap_from_runner():
    text = (ROOT / "benches" / "step.sp").read_text()
    assert "{cint_strap}" in text and not re.search(r"(?im)^cstrap\s+\S+\s+\S+\s+[\d.]", text)


def test_cint_strap_reads_a_suffixed_value(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = CINT_CASE.read_text()
    for line in text.splitlines():
        if line.startswith(("Cw21", "Cw90")):
            name, a, b, value = line.split()
            text = text.replace(line, f"{name} {a} {b} {float(value) * 1e15:.6g}f")
    netlist.write_text(text)
    assert column_bench.cint_strap(netlist, step_text()) == pytest.approx(21.67e-15, rel=1e-6)


def test_cint_strap_with_a_garbled_value_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = CINT_CASE.read_text()
    line = next(line for line in text.splitlines() if line.startswith("Cw21"))
    netlist.write_text(text.replace(line, " ".join(line.split()[:3] + ["2x1f"])))
    with pytest.raises(column_bench.BenchError, match="garbled coupling line"):
        column_bench.cint_strap(netlist, step_text())
