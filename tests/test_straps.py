import pytest

from layout import straps

GOOD = [
    straps.HEADER,
    "rfb\tpair bar\tMetal3\t1.000\t8.700\t8",
    "rfb\tlead\tMetal3+Metal4\t4.400\t50.000\t1",
    "emit\tlead\tTopMetal2\t6.000\t3.000\t1",
    "coll\tfirst level\tTopMetal2\t3.000\t37.700\t2",
    "coll\tlead\tTopMetal2\t6.000\t98.620\t1",
    "vcas\tfirst level\tMetal2\t0.500\t40.600\t2",
]


def write(tmp_path, lines):
    path = tmp_path / "straps.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# STRIP FORMULA
def test_strip_by_hand():
    # 1 mm with w + t = 10 um: 0.2 (ln 200 + 0.5 + 0.2235 x 0.01) nH
    assert straps.strip(9.51, 1000, 0.49) == pytest.approx(1160.1, abs=0.1)


def test_branches_in_parallel(tmp_path):
    rows, totals = straps.figures(straps.read_parts(write(tmp_path, GOOD)))
    first, lead = (row[5] for row in rows["coll"])
    assert totals["coll"][0] == pytest.approx(first / 2 + lead)
    assert totals["coll"][1] == pytest.approx(0.011 * (37.7 / 3 / 2 + 98.62 / 6))


# A MISSING OR GARBLED FILE FAILS
@pytest.mark.parametrize("lines", [
    [],
    GOOD[1:],
    GOOD[:-1],
    GOOD + ["coll\tlead\tTopMetal2\t6.000\t98.620"],
    GOOD + ["coll\tlead\tTopMetal3\t6.000\t98.620\t1"],
    GOOD + ["coll\tlead\tTopMetal2\tsix\t98.620\t1"],
    GOOD + ["coll\tlead\tTopMetal2\t6.000\t0\t1"],
    GOOD + ["coll\tlead\tTopMetal2\t6.000\tinf\t1"],
])
def test_garbled(tmp_path, lines):
    with pytest.raises(SystemExit):
        straps.read_parts(write(tmp_path, lines))


def test_missing(tmp_path):
    with pytest.raises(SystemExit):
        straps.read_parts(tmp_path / "none.txt")


# DECK BETWEEN ITS MARKERS
def test_write_params(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("* title\n* BEGIN STRAPS\n.param l_coll_strap=1p\n* END STRAPS\n.end\n")
    _, totals = straps.figures(straps.read_parts(write(tmp_path, GOOD)))
    straps.write_params(deck, totals)
    lines = deck.read_text().splitlines()
    assert lines[0] == "* title" and lines[-1] == ".end"
    assert sum(line.startswith(".param l_") for line in lines) == 3
    assert "l_coll_strap=1p" not in deck.read_text()


def test_write_params_needs_markers(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("* title\n.end\n")
    with pytest.raises(SystemExit):
        straps.write_params(deck, {"rfb": (1, 1), "emit": (1, 1), "coll": (1, 1)})
