import sys

from benches import typical_table

CONFIG = """
[[spec]]
name = "pout"
figure = "power.pout_dbm"
min = 8
about = "output power at 2 dBm available input, every corner"

[[spec]]
name = "dist"
figure = "power.h2_dbc"
max = -20
about = "second harmonic | third harmonic, the larger"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power at 2 dBm available input, every corner | at least 8 | 9.1548 | dBm | ss_hot | 9.1548 | 12.348 | met on the schematic |
| second harmonic \\| third harmonic, the larger | at most -20 | -31.5 | dBc | tt | -31.5 | -31.5 | met |
"""


def run(tmp_path, table):
    config = tmp_path / "pa.toml"
    config.write_text(CONFIG)
    path = tmp_path / "table.md"
    path.write_text(table)
    return typical_table.main([str(config), str(path)])


def test_one_line_a_row(tmp_path, capsys):
    assert run(tmp_path, TABLE) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[1].split()[:3] == ["pout", "at", "least"]
    assert lines[1].endswith("met on the schematic")
    assert lines[2].split()[0] == "dist"
    assert max(len(line) for line in lines) <= typical_table.WIDTH


def test_unknown_row_refused(tmp_path, capsys):
    table = TABLE.replace("every corner |", "some corners |")
    assert run(tmp_path, table) == 1
    assert "no row" in capsys.readouterr().err
