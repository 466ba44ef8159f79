from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "pa28.sp"

# Independent and controlled sources, behavioural sources and switches
IDEAL = set("VIEFGHBSW")


def elements(text):
    """The element lines of a netlist, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line for line in lines if not line.startswith(".")]


def ideal_elements(text):
    return [line for line in elements(text) if line[0].upper() in IDEAL]


def test_top_level_holds_no_ideal_element():
    found = ideal_elements(TOP.read_text())
    assert not found, f"ideal elements in {TOP.name}: {found}"


@pytest.mark.parametrize("line", ["Vmeter a b 0", "vsense rfout sense 0", "Iq a 0 1m",
                                  "Ebuf o 0 i 0 1", "Bsrc x 0 v = 1", "S1 a b c d sw",
                                  "Gm a 0 b 0 1m", "Wsw a b vctl sw"])
def test_each_kind_is_found(line):
    assert ideal_elements(f"* a deck\n{line}\nR1 a b 1k\n") == [line]


def test_comments_continuations_and_dot_lines_are_not_elements():
    text = "* Vsense in a comment\n.param v=1\nXdet a b c\n+ pa_det\nR1 a b 1k $ V in a note\n"
    assert elements(text) == ["Xdet a b c pa_det", "R1 a b 1k"]
    assert ideal_elements(text) == []

