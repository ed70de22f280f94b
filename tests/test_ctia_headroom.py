import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import ctia_headroom  # noqa: E402
from column_bench import BenchError  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "ctia_netlist_small.spice")


def small():
    with open(CASE) as handle:
        return handle.read()


def test_known_lists():
    lists = ctia_headroom.checked(ctia_headroom.mosfets(ctia_headroom.subckt_lines(small(), "ctia")))
    assert lists == {"nmos": ["x1", "x10"], "pmos": ["x9", "x13"]}


def test_continuation_and_swapped_pins_are_read():
    devices = ctia_headroom.mosfets(ctia_headroom.subckt_lines(small(), "ctia"))
    assert ("x10", "nmos", "vss", "ib", "f2") in devices
    assert all(name != "x2" and name != "x14" for name, *_ in devices)


def test_other_subcircuit_is_not_read():
    lines = ctia_headroom.subckt_lines(small(), "other")
    assert len(lines) == 1 and lines[0].startswith("X0 a a b b")


def test_missing_cell_fails():
    with pytest.raises(BenchError):
        ctia_headroom.subckt_lines(small(), "ctia_missing")


def test_unterminated_cell_fails():
    with pytest.raises(BenchError):
        ctia_headroom.subckt_lines(small().replace(".ends\n", "", 2), "ctia")


def test_missing_switches_fail():
    text = small().replace("X11 int rst ", "X11 int vss ")
    with pytest.raises(BenchError, match="reset switches"):
        ctia_headroom.checked(ctia_headroom.mosfets(ctia_headroom.subckt_lines(text, "ctia")))


def test_renamed_triode_nets_fail():
    text = small().replace("pr3", "net_9")
    with pytest.raises(BenchError, match="triode"):
        ctia_headroom.checked(ctia_headroom.mosfets(ctia_headroom.subckt_lines(text, "ctia")))


def test_garbled_transistor_fails():
    text = small().replace("X13 f1 int tail tail", "X13 f1 int tail")
    with pytest.raises(BenchError, match="four pins"):
        ctia_headroom.mosfets(ctia_headroom.subckt_lines(text, "ctia"))


def test_lists_replace_the_deck_lines():
    deck = "t\n.control\nset nmos = ( xm3 xm4 )\nset pmos = ( xm0 )\n.endc\n"
    out = ctia_headroom.with_lists(deck, {"nmos": ["x1"], "pmos": ["x9", "x13"]})
    assert "set nmos = ( x1 )" in out and "set pmos = ( x9 x13 )" in out and "xm3" not in out


def test_deck_without_a_list_fails():
    with pytest.raises(BenchError):
        ctia_headroom.with_lists("t\nset nmos = ( xm3 )\n", {"nmos": ["x1"], "pmos": ["x9"]})
